"""sfdr bench on th_core's schematic"""
import os
import subprocess
import sys

from clearhold import model_fit, spectrum

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "sfdr.sp")
MACRO_INCLUDE = model_fit.MACRO_INCLUDE
STIMULUS_INCLUDE = model_fit.STIMULUS_INCLUDE
SCHEMATIC = ["blocks/bootsw.spice", "blocks/sampcap.spice", "blocks/ota.spice",
             "blocks/cmfb.spice", "blocks/th_core.spice",
             "top/wireloads.spice", "top/clear_hold.spice"]
RELTOL = 3e-5


def deck_text(header, netlist):
    """The sfdr deck with th_core's schematic files in place of its extraction."""
    text = open(DECK).read()
    for line in (MACRO_INCLUDE, STIMULUS_INCLUDE):
        if line not in text:
            raise ValueError(f"{DECK}: no line '{line}'")
    text = model_fit.deck_text(os.path.relpath(DECK, ROOT), header, netlist, above=SCHEMATIC)
    return model_fit.with_reltol(text, RELTOL)


def main():
    need = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [n for n in need if not os.environ.get(n)]
    if missing:
        print("sfdr_schematic: missing environment " + " ".join(missing), file=sys.stderr)
        return 2
    run = os.environ["SIGNOFF_DIR"]
    deck = os.path.join(run, "sfdr_schematic.sp")
    with open(deck, "w") as f:
        f.write(deck_text(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
    print(f"sfdr_schematic: ngspice on {deck}", flush=True)
    with open(os.path.join(run, "sfdr_schematic.log"), "w") as log:
        rc = subprocess.run(["ngspice", "-b", deck], cwd=run, stdout=log,
                            stderr=subprocess.STDOUT).returncode
    held = os.path.join(run, "held.txt")
    if rc != 0 or not os.path.exists(held):
        print(f"sfdr_schematic: ngspice exited {rc}; see sfdr_schematic.log", file=sys.stderr)
        return 1
    return spectrum.main([held, "--points", "64", "--bin", "31"])


if __name__ == "__main__":
    sys.exit(main())
