"""The architecture's budgets on the unlocked block benches, at every corner.

signoff runs the benches of the specification's rows; the block benches that no
row names (clkgen, dac, bootsw, bias) are run by `make blocks` with
`signoff sim` at the five corners, and this module holds their printed figures
to the budgets of the architecture and of the design review:

    clkgen  delay_ns <= 8, 1 <= gap_ns <= 3, 0.5 <= lead_ns <= 1.5,
            gap2_ns >= 0.5                                   (R9, section Clock)
    dac     worst_step_lsb <= 0.5, mono = 1                  (R4)
    bootsw  stress_over_vdd_v <= 0.1                         (section Signal path)
    bias    kick_vcmi_mv <= 5, kick_vcmo_mv <= 5             (budget "references
            at sampling"); bias_mw <= 0.2 at tt              (budget "power")

A figure that is missing or not a number fails, as does a missing run.

    python3 -m clearhold.budgets build/blocks     # the folder of `make blocks`
"""
import math
import os
import re
import sys

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
# bench -> [(figure, low, high, corners or None for all)]
BUDGETS = {
    "clkgen": [("delay_ns", None, 8.0, None), ("gap_ns", 1.0, 3.0, None),
               ("lead_ns", 0.5, 1.5, None), ("gap2_ns", 0.5, None, None)],
    "dac": [("worst_step_lsb", None, 0.5, None), ("mono", 1.0, 1.0, None)],
    "bootsw": [("stress_over_vdd_v", None, 0.1, None)],
    "bias": [("kick_vcmi_mv", None, 5.0, None), ("kick_vcmo_mv", None, 5.0, None),
             ("bias_mw", None, 0.2, ("tt",))],
}
_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def figures(log):
    """The last value printed under each name in an ngspice log."""
    out = {}
    with open(log, errors="replace") as f:
        for line in f:
            m = _LINE.match(line.strip())
            if m:
                try:
                    out[m.group(1)] = float(m.group(2))
                except ValueError:
                    out[m.group(1)] = math.nan
    return out


def check(folder):
    rows, failed = [], 0
    for bench, budgets in BUDGETS.items():
        for corner in CORNERS:
            log = os.path.join(folder, bench, "spec", bench, corner, "run.log")
            figs = figures(log) if os.path.exists(log) else None
            for name, low, high, corners in budgets:
                if corners and corner not in corners:
                    continue
                if figs is None:
                    rows.append((bench, corner, name, "no run", "FAIL"))
                    failed += 1
                    continue
                v = figs.get(name)
                ok = v is not None and math.isfinite(v) and \
                    (low is None or v >= low) and (high is None or v <= high)
                bound = f"{'' if low is None else low} .. {'' if high is None else high}"
                rows.append((bench, corner, f"{name} [{bound}]",
                             "missing" if v is None else f"{v:.4g}", "ok" if ok else "FAIL"))
                failed += 0 if ok else 1
    return rows, failed


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    rows, failed = check(argv[0])
    for r in rows:
        print("  ".join(f"{c:<28}" if i == 2 else f"{c:<8}" for i, c in enumerate(r)))
    print(f"budgets: {len(rows) - failed} of {len(rows)} met")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
