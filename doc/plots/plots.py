"""Datasheet plots"""
import argparse
import csv
import glob
import os
import re
import subprocess
import sys
import time
import tomllib

import matplotlib
matplotlib.use("Agg")
import matplotlib.ticker  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)

from clearhold import loopgain  # noqa: E402
from clearhold.kit import printed_figures  # noqa: E402

PLOTS = os.path.join(ROOT, "doc", "plots")
DATA = os.path.join(ROOT, "build", "plots")
CONFIG = os.path.join(DATA, "plots.toml")
MAIN_CONFIG = "signoff/clear-hold.toml"
LIMITS = "signoff/clear-hold.limits.toml"
SIGNOFF_RUN = "build/signoff/clear-hold"

# settling bench's timing, checked against its printed final value
HOLD_EDGE = 2.5005e-6
T_CHECK = 80e-9
T_FINAL = 480e-9
SETTLING_DECK = "benches/settling.sp"
SETTLING_WAVE = "settling_wave.txt"

SIZE = (6, 4)
DPI = 100


class PlotError(RuntimeError):
    """A plot's data is missing or cannot be read."""


class Skipped(PlotError):
    """The plot's source is not built yet."""


def rel(path):
    return os.path.relpath(path, ROOT)


def write_csv(name, header, rows):
    path = os.path.join(DATA, name + ".csv")
    with open(path, "w", newline="") as f:
        out = csv.writer(f)
        out.writerow(header)
        out.writerows(rows)
    print(f"  data: {rel(path)} ({len(rows)} rows)")


def save(fig, name):
    path = os.path.join(PLOTS, name + ".png")
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    print(f"  plot: {rel(path)}")


def spec_limit(name, key):
    with open(os.path.join(ROOT, LIMITS), "rb") as f:
        rows = [s for s in tomllib.load(f).get("spec", []) if s["name"] == name]
    if len(rows) != 1 or key not in rows[0]:
        raise PlotError(f"{LIMITS}: no {key} for row {name}")
    return rows[0][key]


def sim(config, bench, out, reuse=False, wanted=None):
    """Run one bench at tt with no mismatch into out; return its run folder."""
    folder = os.path.join(ROOT, out)
    if reuse and wanted and len(glob.glob(os.path.join(folder, "spec", bench, "**", wanted),
                                          recursive=True)) == 1:
        print(f"  reusing {out}")
    else:
        command = ["signoff", "sim", config, bench, "--corner", "tt", "--samples", "0",
                   "--out", out]
        stamp = time.strftime("%Y-%m-%d %H:%M")
        print(f"  {stamp}: {' '.join(command)}", flush=True)
        start = time.monotonic()
        log = folder + ".log"
        with open(log, "w") as f:
            proc = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE,
                                    stderr=subprocess.STDOUT, text=True)
            for line in proc.stdout:
                f.write(line)
                print("    " + line.rstrip(), flush=True)
            code = proc.wait()
        seconds = time.monotonic() - start
        with open(os.path.join(DATA, "runs.log"), "a") as f:
            f.write(f"{stamp}  {seconds:6.0f} s  exit {code}  {' '.join(command)}\n")
        print(f"  {seconds:.0f} s, exit {code}; log {rel(log)}")
        if code != 0:
            raise PlotError(f"signoff sim of {bench} failed; see {rel(log)}")
    runs = glob.glob(os.path.join(folder, "spec", bench, "tt*"))
    if len(runs) != 1:
        raise PlotError(f"{out}: expected one run folder of {bench} at tt, found {len(runs)}")
    return runs[0]


def run_file(run, name):
    path = os.path.join(run, name)
    if not os.path.isfile(path):
        raise PlotError(f"{rel(path)} was not written")
    return path


def write_config():
    """Configuration of the plots' own benches, on top of the macro's."""
    with open(os.path.join(ROOT, MAIN_CONFIG), "rb") as f:
        benches = {b["name"]: b for b in tomllib.load(f).get("bench", [])}
    if "trim" not in benches or "settling" not in benches:
        raise PlotError(f"{MAIN_CONFIG}: no trim or settling bench")
    cells = ", ".join(f'"{c}"' for c in benches["trim"]["cell"])
    printed = ", ".join(f'"{n}"' for n in benches["settling"].get("as_printed", []))
    with open(CONFIG, "w") as f:
        f.write(f'# plots: benches of doc/plots/plots.py\ninclude = "{MAIN_CONFIG}"\n\n'
                f'[[bench]]\nname = "settling_wave"\ndeck = "{rel(DATA)}/settling_wave.sp"\n'
                f'as_printed = [{printed}]\n\n'
                f'[[bench]]\nname = "trim_sweep"\ncommand = "python3 doc/plots/trim_sweep.py"\n'
                f'cell = [{cells}]\n')
    return rel(CONFIG)


# ---- SFDR at every corner ----

def read_sfdr(folder):
    """SFDR rows of a signoff run or sim folder: (corner, sample label, dBc, netlist)."""
    path = os.path.join(folder, "spec", "values.csv")
    if not os.path.isfile(path):
        raise PlotError(f"{rel(path)} is missing: run `signoff run {MAIN_CONFIG}` "
                        f"(or signoff sim ... sfdr --out DIR, given with --sfdr-from DIR)")
    with open(path, newline="") as f:
        rows = [r for r in csv.DictReader(f) if r.get("row") == "sfdr"]
    if not rows:
        raise PlotError(f"{rel(path)} holds no sfdr row (signoff sim --samples 0 "
                        f"leaves the sampled rows out)")
    table = []
    for r in rows:
        try:
            value = float(r["value"])
        except (TypeError, ValueError):
            raise PlotError(f"{rel(path)}: sfdr value {r.get('value')!r} at {r.get('where')!r}")
        corner = re.split(r"[^\w]", r["where"], maxsplit=1)[0]
        table.append((corner, r["where"], value, r.get("netlist", "")))
    report = os.path.join(folder, "report.json")
    if os.path.isfile(report):
        print(f"  report: {rel(report)}, {time.strftime('%Y-%m-%d %H:%M', time.localtime(os.path.getmtime(report)))}")
    return path, table


def plot_sfdr(args):
    path, table = read_sfdr(args.sfdr_from)
    limit = spec_limit("sfdr", "min")
    found = list(dict.fromkeys(c for c, _, _, _ in table))
    listed = spec_limit("sfdr", "corners")
    corners = [c for c in listed if c in found] + [c for c in found if c not in listed]
    for corner in listed:
        if corner not in found:
            print(f"  note: no sfdr value at {corner}")
    netlists = sorted(set(n for _, _, _, n in table))
    print(f"  {rel(path)}: {len(table)} values at {', '.join(corners)}; netlist {', '.join(netlists)}")
    write_csv("sfdr_corners", ["corner", "where", "sfdr_dbc", "netlist"], table)

    fig, ax = plt.subplots(figsize=SIZE)
    for k, corner in enumerate(corners):
        values = [v for c, _, v, _ in table if c == corner]
        offsets = np.linspace(-0.08, 0.08, len(values)) if len(values) > 1 else [0]
        ax.plot(k + np.asarray(offsets), values, "o", color="C0")
        print(f"  {corner}: " + ", ".join(f"{v:.1f}" for v in values) + " dBc")
    ax.axhline(limit, color="C3", linestyle="--", label=f"limit {limit:g} dBc")
    ax.set_xticks(range(len(corners)), corners)
    ax.set_xlim(-0.5, len(corners) - 0.5)
    low = min(limit, min(v for _, _, v, _ in table))
    high = max(v for _, _, v, _ in table)
    ax.set_ylim(low - 5, high + 5)
    ax.set_xlabel("corner")
    ax.set_ylabel("SFDR (dBc)")
    ax.grid(True, alpha=0.3)
    ax.legend(loc="lower right")
    save(fig, "sfdr_corners")


# ---- hold-phase settling ----

def settling_deck():
    """The settling bench with a wrdata line after its transient."""
    with open(os.path.join(ROOT, SETTLING_DECK)) as f:
        lines = f.read().splitlines()
    at = [k for k, line in enumerate(lines) if re.match(r"^\s*tran\s", line)]
    if len(at) != 1:
        raise PlotError(f"{SETTLING_DECK}: expected one tran line, found {len(at)}")
    lines[0] = "* settling_wave: the settling bench, its output written out"
    lines.insert(at[0] + 1, f"wrdata {SETTLING_WAVE} v(outp) v(outn)")
    path = os.path.join(DATA, "settling_wave.sp")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    return path


def plot_settling(args):
    settling_deck()
    run = sim(write_config(), "settling_wave", rel(os.path.join(DATA, "settling")),
              args.reuse, SETTLING_WAVE)
    with open(run_file(run, "run.log")) as f:
        figures = printed_figures(f)
    if "final_v" not in figures or "error_mv" not in figures:
        raise PlotError(f"{rel(run)}/run.log: no final_v or error_mv")
    try:
        t, (vp, vn) = loopgain.read_columns(run_file(run, SETTLING_WAVE), 2)
    except loopgain.LoopError as err:
        raise PlotError(str(err))

    # take the error against the value 480 ns into the hold
    t = t - HOLD_EDGE
    vd = vp - vn
    final = np.interp(T_FINAL, t, vd)
    if abs(final - figures["final_v"]) > 1e-5:
        raise PlotError(f"final value {final:.6f} V from the waveform, "
                        f"{figures['final_v']:.6f} V printed: the hold edge is not at "
                        f"{HOLD_EDGE * 1e6} us")
    error_mv = 1e3 * np.abs(vd - final)
    at_check = 1e3 * abs(np.interp(T_CHECK, t, vd) - final)
    print(f"  final {final:.5f} V; error at 80 ns {at_check:.4f} mV from the waveform, "
          f"{figures['error_mv']:.4g} mV printed")
    if abs(at_check - figures["error_mv"]) > 0.01:
        raise PlotError("the waveform's error at 80 ns differs from the bench's by more "
                        "than 0.01 mV")
    limit = spec_limit("settling", "max")
    crossings = {}
    for level in (limit, 0.1):
        above = np.nonzero((t >= 0) & (t <= T_FINAL) & (error_mv > level))[0]
        crossings[level] = t[above[-1]] * 1e9 if len(above) else 0.0
        print(f"  error last above {level:g} mV at {crossings[level]:.1f} ns")

    window = (t >= -20e-9) & (t <= T_FINAL)
    write_csv("settling", ["t_ns", "vdiff_v", "error_mv"],
              [(f"{a * 1e9:.4f}", f"{b:.7f}", f"{c:.5g}")
               for a, b, c in zip(t[window], vd[window], error_mv[window])])

    shown = (t >= -20e-9) & (t <= 200e-9)
    fig, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True,
                                      gridspec_kw={"height_ratios": [1, 1]})
    top.plot(t[shown] * 1e9, vd[shown], color="C0")
    top.set_ylabel("v(outp) − v(outn) (V)")
    bottom.semilogy(t[shown] * 1e9, error_mv[shown], color="C0")
    bottom.axhline(limit, color="C3", linestyle="--", label=f"limit {limit:g} mV")
    bottom.set_ylim(0.1, 2e3)
    bottom.set_ylabel("|error| (mV)")
    bottom.set_xlabel("time from the hold edge (ns)")
    for ax in (top, bottom):
        ax.axvline(T_CHECK * 1e9, color="0.4", linestyle=":")
        ax.grid(True, alpha=0.3)
    bottom.annotate(f"80 ns: {at_check:.2g} mV", xy=(T_CHECK * 1e9, 0.1),
                    xytext=(T_CHECK * 1e9 + 5, 0.2), fontsize=9)
    bottom.legend(loc="upper right")
    top.set_xlim(-20, 200)
    save(fig, "settling")


# ---- differential loop gain ----

def plot_loop(args):
    run = sim(MAIN_CONFIG, "loop", rel(os.path.join(DATA, "loop")), args.reuse, "loop.txt")
    try:
        r = loopgain.measure(run_file(run, "plan.txt"), run_file(run, "loop.txt"))
    except loopgain.LoopError as err:
        raise PlotError(str(err))
    freqs, gain = r["freqs"], r["t"]
    fc, pm = r["ugf_hz"], r["pm_deg"]
    mag = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))

    # place the phase curve so that it meets the margin at the crossover
    at_fc = np.interp(np.log(fc), np.log(freqs), phase)
    phase += 360 * np.round((pm - 180 - at_fc) / 360)
    print(f"  crossover {fc / 1e6:.2f} MHz, phase margin {pm:.1f} deg, "
          f"gain {r['low_gain_db']:.1f} dB at {r['low_hz'] / 1e6:g} MHz")
    write_csv("loop_gain", ["freq_hz", "mag_db", "phase_deg"],
              [(f"{f:.6g}", f"{m:.3f}", f"{p:.2f}") for f, m, p in zip(freqs, mag, phase)])

    fig, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    mhz, fc_mhz = freqs / 1e6, fc / 1e6
    top.semilogx(mhz, mag, "o-", color="C0", markersize=3)
    top.axhline(0, color="0.4", linewidth=0.8)
    top.annotate(f"{fc_mhz:.1f} MHz", xy=(fc_mhz, 0), xytext=(fc_mhz * 1.12, 4), fontsize=9)
    top.set_ylabel("|T| (dB)")
    bottom.semilogx(mhz, phase, "o-", color="C0", markersize=3)
    bottom.axhline(-180, color="0.4", linewidth=0.8)
    bottom.annotate("", xy=(fc_mhz, pm - 180), xytext=(fc_mhz, -180),
                    arrowprops=dict(arrowstyle="<->", color="C3"))
    bottom.annotate(f"PM {pm:.1f}°", xy=(fc_mhz * 1.12, -180 + pm / 2), fontsize=9,
                    va="center")
    bottom.set_ylim(-200, max(0, phase.max() + 20))
    for ax in (top, bottom):
        ax.axvline(fc_mhz, color="C3", linestyle=":")
        ax.grid(True, which="both", alpha=0.3)
    bottom.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    bottom.set_ylabel("phase (°)")
    bottom.set_xlabel("frequency (MHz)")
    save(fig, "loop_gain")


# ---- trim transfer ----

def plot_trim(args):
    run = sim(write_config(), "trim_sweep", rel(os.path.join(DATA, "trim")), args.reuse,
              "trim_sweep.csv")
    with open(run_file(run, "trim_sweep.csv"), newline="") as f:
        rows = [(int(r["code"]), float(r["offset_mv"]), int(r["reads"]))
                for r in csv.DictReader(f)]
    codes = [c for c, _, _ in rows]
    if codes != list(range(-15, 16)):
        raise PlotError(f"{rel(run)}/trim_sweep.csv: codes {codes[:3]}... are not -15..+15")
    offsets = np.array([v for _, v, _ in rows])
    steps = np.diff(offsets)
    code0 = offsets[15]
    print(f"  code 0 {code0:+.3f} mV; step {steps.mean():+.3f} mV mean, "
          f"{steps.min():+.3f} to {steps.max():+.3f} mV; "
          f"{sum(r for _, _, r in rows)} readings")
    write_csv("trim_transfer", ["code", "offset_mv", "reads"], rows)

    fig, ax = plt.subplots(figsize=SIZE)
    ax.plot(codes, offsets, "o-", color="C0", markersize=4)
    ax.plot([0], [code0], "s", color="C3", markersize=7)
    ax.annotate(f"code 0: {code0:+.3f} mV", xy=(0, code0), xytext=(2.5, 0.25 * offsets.max()),
                fontsize=9, arrowprops=dict(arrowstyle="-", color="0.4"))
    ax.axhline(0, color="0.4", linewidth=0.8)
    ax.set_xlabel("signed trim code")
    ax.set_ylabel("held output offset (mV)")
    ax.set_xticks(range(-15, 16, 5))
    ax.grid(True, alpha=0.3)
    save(fig, "trim_transfer")


# ---- layouts ----

def plot_layout(name, gds, width):
    png = os.path.join(PLOTS, name + ".png")
    done = subprocess.run([sys.executable, "layout/plot.py", gds, rel(png), str(width)],
                          cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0 or not os.path.isfile(png):
        raise PlotError(f"layout/plot.py on {gds} failed:\n{done.stdout}{done.stderr}")
    m = re.search(r"cell ([\d.]+) x ([\d.]+) um", done.stdout)
    if not m:
        raise PlotError(f"layout/plot.py printed no cell size: {done.stdout!r}")
    print(f"  plot: {rel(png)}; cell {m.group(1)} x {m.group(2)} um")
    write_csv(name, ["gds", "width_um", "height_um"], [(gds, m.group(1), m.group(2))])


def plot_core_layout(args):
    gds = "build/layout/th_core.gds"
    if not os.path.isfile(os.path.join(ROOT, gds)):
        raise PlotError(f"{gds} is missing: run `make layout`")
    plot_layout("th_core_layout", gds, 800)


def plot_clkgen_layout(args):
    found = sorted(glob.glob(os.path.join(ROOT, "build/flow/**/6_final.gds"), recursive=True))
    if not found:
        raise Skipped("no build/flow/**/6_final.gds: the routed clock generator is not built")
    if len(found) > 1:
        raise PlotError("more than one routed GDS: " + ", ".join(rel(p) for p in found))
    plot_layout("clkgen_layout", rel(found[0]), 540)


MAKERS = {
    "sfdr_corners": plot_sfdr,
    "settling": plot_settling,
    "loop_gain": plot_loop,
    "trim_transfer": plot_trim,
    "th_core_layout": plot_core_layout,
    "clkgen_layout": plot_clkgen_layout,
}


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 doc/plots/plots.py", description=__doc__)
    ap.add_argument("names", nargs="*", metavar="NAME",
                    help="plots to make (default: all): " + " ".join(MAKERS))
    ap.add_argument("--sfdr-from", default=os.path.join(ROOT, SIGNOFF_RUN),
                    help="a signoff run or sim folder holding spec/values.csv")
    ap.add_argument("--reuse", action="store_true",
                    help="read an earlier run's folder in build/plots where it has the data")
    args = ap.parse_args(argv)
    unknown = [n for n in args.names if n not in MAKERS]
    if unknown:
        ap.error("unknown plot " + " ".join(unknown))
    os.makedirs(PLOTS, exist_ok=True)
    os.makedirs(DATA, exist_ok=True)

    failed = []
    for name in args.names or list(MAKERS):
        print(f"{name}:", flush=True)
        start = time.monotonic()
        try:
            MAKERS[name](args)
        except Skipped as err:
            print(f"  skipped: {err}")
            if name in args.names:
                failed.append(name)
        except PlotError as err:
            print(f"  error: {err}")
            failed.append(name)
        print(f"  {time.monotonic() - start:.0f} s", flush=True)
    if failed:
        print("plots: not made: " + " ".join(failed))
        return 1
    print("plots: done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
