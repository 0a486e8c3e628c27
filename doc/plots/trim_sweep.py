"""Trim transfer sweep"""
import csv
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)

from clearhold.ngsession import Session, SessionError  # noqa: E402
from clearhold.trim import FULL_SCALE, SETTLE_MV, SETTLE_READS, TrimError  # noqa: E402
from clearhold.trim_bench import DECK, NWARM, TCLK, Part  # noqa: E402

# Up to four readings a code on average; a code that needs more than
# SETTLE_READS readings stops the sweep.
MAX_PERIODS = NWARM + 4 * (2 * FULL_SCALE + 1)


def reading(part, code):
    value = part.read(code)
    if not math.isfinite(value):
        raise TrimError(f"garbled reading at code {code:+d}: {value!r}")
    return value


def settled(part, code):
    """(reading, readings taken) once two successive readings agree within SETTLE_MV."""
    last = reading(part, code)
    for count in range(2, SETTLE_READS + 1):
        value = reading(part, code)
        if abs(value - last) <= SETTLE_MV:
            return value, count
        last = value
    raise TrimError(f"code {code:+d} does not settle within {SETTLE_MV} mV "
                    f"in {SETTLE_READS} readings")


def main():
    need = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [n for n in need if not os.environ.get(n)]
    if missing:
        print("trim sweep: missing environment " + " ".join(missing), file=sys.stderr)
        return 2
    run = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # write the trim bench's deck with the sweep's stop time
    deck = os.path.join(run, "trim_sweep.sp")
    with open(deck, "w") as f:
        f.write(DECK.format(header=os.environ["SIGNOFF_HEADER"],
                            netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
                            tstop=f"{MAX_PERIODS * TCLK:.6e}"))

    # read every signed code settled, from the low end up
    rows = []
    session = Session(deck, cwd=run, log=os.path.join(run, "trim_sweep.ngspice.log"))
    try:
        session.cmd("save v(outp) v(outn)")
        part = Part(session, vdd, budget=MAX_PERIODS, reserve=0, purpose="sweep")
        for code in range(-FULL_SCALE, FULL_SCALE + 1):
            value, reads = settled(part, code)
            rows.append((code, value, reads))
    except (SessionError, TrimError) as err:
        print(f"trim sweep: error: {err}", file=sys.stderr)
        return 1
    finally:
        session.close()

    # write the table and print the figures
    with open(os.path.join(run, "trim_sweep.csv"), "w", newline="") as f:
        out = csv.writer(f)
        out.writerow(["code", "offset_mv", "reads"])
        for code, value, reads in rows:
            out.writerow([code, f"{value:.5f}", reads])
    offsets = [value for _, value, _ in rows]
    steps = [b - a for a, b in zip(offsets, offsets[1:])]
    print(f"code0_mv = {offsets[FULL_SCALE]:.5g}")
    print(f"step_mean_mv = {(offsets[-1] - offsets[0]) / (2 * FULL_SCALE):.5g}")
    print(f"step_min_mv = {min(steps):.5g}")
    print(f"step_max_mv = {max(steps):.5g}")
    print(f"periods = {part.period + 1}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
