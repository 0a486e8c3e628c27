"""Trim bench on the whole macro"""
import os
import sys

from clearhold.ngsession import Session, SessionError
from clearhold.trim import TrimError, pins, trim

TCLK = 200e-9          # 5 MS/s
T_READ = 190.5e-9      # read point in a period: 90 ns after the hold edge
NWARM = 7              # periods before the first reading
PER_CODE = 1           # periods from a code change to its reading
NTEMP = 6              # periods of each temperature transient
MAX_PERIODS = 50       # budget a sample, the two temperature runs included
RELTOL = 1e-3
KLU = True

DECK = """* trim bench: the macro with its inputs shorted to the common mode

.param tclkstop=1 tramp=0
.include {header}
.include {netlist}
.include {root}/top/wireloads.spice
.include {root}/top/clear_hold.spice
.include {root}/benches/common/stimulus.spice

* both inputs at the common mode
Esp sp 0 vdd 0 0.5
Esn sn 0 vdd 0 0.5

XDUT vinp vinn outp outn clk iref t4 t3 t2 t1 t0 vdd 0 clear_hold

.options reltol={reltol:g}
{klu}.tran 0.2n {tstop} 0 0.5n
.end
"""


class Part:
    """The macro in one ngspice session, read as a tester reads it."""

    def __init__(self, session, vdd, budget=MAX_PERIODS, reserve=2 * NTEMP, purpose="search"):
        self.s = session
        self.vdd = vdd
        self.budget = budget
        self.reserve = reserve
        self.purpose = purpose
        self.period = NWARM - PER_CODE     # the next read is PER_CODE periods on
        self.code = None
        self.started = False

    def set_code(self, code):
        for name, bit in zip(("vt4", "vt3", "vt2", "vt1", "vt0"), pins(code)):
            self.s.cmd(f"alter {name} dc={bit * self.vdd:.4f}")
        self.code = code

    def read(self, code):
        if code != self.code:
            self.set_code(code)
        self.period += PER_CODE
        if self.period + 1 > self.budget - self.reserve:
            raise TrimError(f"the {self.purpose} needs more than {self.budget} periods")
        self.s.run_to(self.period * TCLK + T_READ, first=not self.started)
        self.started = True
        value = 1e3 * (self.s.last("v(outp)") - self.s.last("v(outn)"))
        print(f"read period {self.period:2d} code {code:+3d} {value:+.4f} mV", flush=True)
        return value

    def read_at_temp(self, temp):
        """A short transient at another temperature with the present code."""
        self.s.cmd(f"option temp={temp}")
        self.s.cmd(f"tran 0.2n {NTEMP * TCLK:.6e} 0 0.5n")
        t = (NTEMP - 1) * TCLK + T_READ
        self.s.cmd(f"meas tran hvp find v(outp) at={t:.6e}")
        self.s.cmd(f"meas tran hvn find v(outn) at={t:.6e}")
        return 1e3 * (self.s.value("hvp") - self.s.value("hvn"))


def main():
    need = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [n for n in need if not os.environ.get(n)]
    if missing:
        print("trim bench: missing environment " + " ".join(missing), file=sys.stderr)
        return 2
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    run = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))

    # write the deck, then search the code and read it cold and hot
    deck = os.path.join(run, "trim.sp")
    with open(deck, "w") as f:
        f.write(DECK.format(header=os.environ["SIGNOFF_HEADER"],
                            netlist=os.environ["SIGNOFF_NETLIST"], root=root, reltol=RELTOL,
                            klu=".options klu\n" if KLU else "",
                            tstop=f"{MAX_PERIODS * TCLK:.6e}"))
    session = Session(deck, cwd=run, log=os.path.join(run, "trim.ngspice.log"))
    try:
        session.cmd("save v(outp) v(outn)")
        part = Part(session, vdd)
        result = trim(part.read)
        periods = part.period + 1
        part.set_code(result.code)
        cold = part.read_at_temp(-40)
        hot = part.read_at_temp(125)
        session.cmd(f"option temp={temp}")
        periods += 2 * NTEMP
    except (SessionError, TrimError) as err:
        print(f"trim bench: error: {err}", file=sys.stderr)
        return 1
    finally:
        session.close()

    # print the readings and figures
    for s in sorted(result.readings):
        print(f"reading {s:+3d} {result.readings[s]:+.4f} mV")
    print(f"offset_mv = {result.offset_mv:.5g}")
    print(f"step_mv = {result.step_mv:.5g}")
    print(f"untrimmed_mv = {result.untrimmed_mv:.5g}")
    print(f"offset_cold_mv = {cold:.5g}")
    print(f"offset_hot_mv = {hot:.5g}")
    print(f"code = {result.code}")
    print(f"trimmed = {1 if result.trimmed else 0}")
    print(f"reads = {result.reads}")
    print(f"periods = {periods}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
