"""Convergence of the benches' figures against ten times tighter tolerance"""
import argparse
import glob
import importlib
import os
import re
import subprocess
import sys
import time
import tomllib

from clearhold.kit import printed_figures
from clearhold.run_times import run_seconds
from clearhold.model_fit import KLU_LINE, RELTOL_LINE, FitError, with_klu, with_reltol

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/clear-hold.toml"
LIMITS = "signoff/clear-hold.limits.toml"
OUT = "build/conv"
DOC = "doc/convergence.md"
DEFAULT_RELTOL = 1e-3    # ngspice's own
JOBS = 2

# command benches: module, tolerance constant, KLU switch
COMMANDS = {
    "sfdr_schematic": ("clearhold.sfdr_schematic", "RELTOL", None),
    "trim": ("clearhold.trim_bench", "RELTOL", "KLU"),
    "model": ("clearhold.model_bench", "TRANSISTOR_RELTOL", "clearhold.model_fit.KLU"),
}

# benches that run two simulations at once
SEQUENTIAL = ("model",)

# bench, worst corner, samples, figures and their converged bounds
PAIRS = [
    ("sfdr", "ss_cold", 2, {"sfdr_dbc": 0.5}),
    ("sfdr_schematic", "tt", 0, {"sfdr_dbc": 0.5}),
    ("settling", "ss_cold", 0, {"error_mv": 0.02, "cm_error_mv": 0.05}),
    ("loop", "tt", 0, {"pm_deg": 0.5}),
    ("cmloop", "ss_hot", 0, {"pm_deg": 0.5}),
    ("startup", "ss_cold", 0, {"cycles": 0}),
    ("refs", "ss_cold", 0, {"kick_vcmo_mv": 0.05, "kick_vcmi_mv": 0.05}),
    ("trim", "ff_cold", 10, {"offset_mv": 0.02, "step_mv": 0.02}),
    ("model", "tt", 0, {"sfdr_transistor_dbc": 1.0, "sfdr_gap_db": 0.3}),
]


def tol(value):
    """A tolerance as 1e-4."""
    mantissa, exponent = f"{value:.0e}".split("e")
    return f"{mantissa}e{int(exponent)}"


class ConvergenceError(RuntimeError):
    """A run failed, or a figure is missing."""


# ---- configuration of the tight runs ----

def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(v) for v in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{k} = {toml_value(v)}" for k, v in value.items()) + "}"
    raise ValueError(f"cannot write {value!r} as TOML")


def toml_tables(name, entries):
    text = []
    for entry in entries:
        text.append(f"[[{name}]]")
        text += [f"{k} = {toml_value(v)}" for k, v in entry.items()]
        text.append("")
    return text


def read_toml(path):
    with open(os.path.join(ROOT, path), "rb") as f:
        return tomllib.load(f)


def bench_entry(bench):
    for entry in read_toml(CONFIG).get("bench", []):
        if entry["name"] == bench:
            return dict(entry)
    raise ConvergenceError(f"{CONFIG} has no [[bench]] {bench}")


def deck_reltol(deck):
    """The reltol that a deck sets, or ngspice's default."""
    found = RELTOL_LINE.findall(open(os.path.join(ROOT, deck)).read())
    if len(found) > 1:
        raise ConvergenceError(f"{deck} sets reltol {len(found)} times")
    return float(found[0].split("=")[1]) if found else DEFAULT_RELTOL


def command_reltol(bench):
    module, constant, _ = COMMANDS[bench]
    return float(getattr(importlib.import_module(module), constant))


def bench_reltol(bench):
    entry = bench_entry(bench)
    return deck_reltol(entry["deck"]) if "deck" in entry else command_reltol(bench)


def variant_config(bench, tag, reltol=None, klu=False, nominal=False, corner=None):
    """A configuration under build/ with the one bench at another reltol, or with KLU.

    It holds the cells and corners of the project's own, and the bench's rows
    as stretch rows with their conditions only; it includes no file."""
    config, limits = read_toml(CONFIG), read_toml(LIMITS)
    entry = bench_entry(bench)
    if "deck" in entry:
        text = open(os.path.join(ROOT, entry["deck"])).read()
        if reltol is not None:
            text = with_reltol(text, reltol)
        text = with_klu(text) if klu else KLU_LINE.sub("", text)
        deck = os.path.join(OUT, "decks", tag + ".sp")
        os.makedirs(os.path.join(ROOT, os.path.dirname(deck)), exist_ok=True)
        with open(os.path.join(ROOT, deck), "w") as f:
            f.write(text)
        entry["deck"] = deck
    elif bench in COMMANDS:
        module, constant, switch = COMMANDS[bench]
        if klu and not switch:
            raise ConvergenceError(f"bench {bench} has no KLU switch")
        settings = ([f"{constant}={tol(reltol)}"] if reltol is not None else []) + [f"{switch}=1"] * klu
        entry["command"] = f"python3 -m clearhold.convergence --run {module} {' '.join(settings)}"
    else:
        raise ConvergenceError(f"bench {bench} has neither a deck nor a known tolerance constant")
    rows = []
    for row in limits.get("spec", []) + config.get("spec", []):
        if row.get("figure", "").split(".")[0] == bench and (
                corner is None or corner in row.get("corners", [corner])):
            keys = ("name", "figure", "corners", "at", "reason") + ("samples",) * (not nominal)
            rows.append({k: row[k] for k in keys if k in row} | {"stretch": True})
    if not rows:
        raise ConvergenceError(f"no [[spec]] row names bench {bench}")
    text = [f"# {tag}: written by clearhold.convergence", ""]
    text += [f"{k} = {toml_value(limits[k])}" for k in ("kind", "kit")] + [""]
    text += ["[models]"] + [f"{k} = {toml_value(v)}" for k, v in limits.get("models", {}).items()] + [""]
    text += toml_tables("corner", limits["corner"])
    text += toml_tables("cell", config["cell"])
    text += toml_tables("bench", [entry])
    text += toml_tables("spec", rows)
    path = os.path.join(OUT, "configs", tag + ".toml")
    os.makedirs(os.path.join(ROOT, os.path.dirname(path)), exist_ok=True)
    with open(os.path.join(ROOT, path), "w") as f:
        f.write("\n".join(text))
    return path


# ---- runs ----

ROW_STATE = re.compile(r"^row \S+, (met|missed|measured)\b")


def start_sim(config, bench, corner, samples, out, jobs=JOBS):
    argv = ["signoff", "sim", config, bench, "--corner", corner, "-j", str(jobs), "--out", out]
    if samples:
        argv += ["--samples", str(samples)]
    log = open(os.path.join(ROOT, out + ".log"), "w")
    return argv, log, subprocess.Popen(argv, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)


def finish_sim(started, bench, corner, samples, out):
    """Wait for a signoff sim; {sample: (run folder, figures)} of its run folders."""
    argv, log, process = started
    rc = process.wait()
    log.close()
    print(f"convergence: {' '.join(argv)}: exit {rc}", flush=True)
    # a missed row exits 1 too
    rows = [l for l in open(log.name, errors="replace") if l.startswith("row ")]
    odd = [l.strip() for l in rows if not ROW_STATE.match(l)]
    if rc not in (0, 1) or odd or (rc == 1 and not rows):
        raise ConvergenceError(f"{' '.join(argv)} exited {rc}"
                               + (f": {odd[0]}" if odd else "") + f"; see {log.name}")
    runs = {}
    for folder in sorted(glob.glob(os.path.join(ROOT, out, "spec", bench, corner + "*"))):
        m = re.search(r"_sample_(\d+)$", folder)
        lines = []
        for name in ("run.log", "post.log", "command.log"):
            path = os.path.join(folder, name)
            if os.path.exists(path):
                lines += open(path, errors="replace").read().splitlines()
        runs[int(m.group(1)) if m else 0] = (os.path.relpath(folder, ROOT), printed_figures(lines))
    wanted = list(range(1, samples + 1)) if samples else [0]
    if sorted(runs) != wanted:
        raise ConvergenceError(f"{out}: runs {sorted(runs)} where {wanted} were expected")
    return runs


def finish_all(calls):
    """finish_sim of each started run; the first error once all have ended."""
    results = []
    for call in calls:
        try:
            results.append(finish_sim(*call))
        except ConvergenceError as err:
            results.append(err)
    for result in results:
        if isinstance(result, ConvergenceError):
            raise result
    return results


def sim(config, bench, corner, samples, out):
    """signoff sim of one bench at one corner; {sample: (run folder, figures)}."""
    return finish_sim(start_sim(config, bench, corner, samples, out), bench, corner, samples, out)


def klu_trial(bench, corner, reltol=None):
    """The bench with and without KLU, side by side: time and figures.

    Each side is one nominal run (no mismatch sample), since signoff sim runs
    at least two samples where a row has any."""
    name = f"{bench}_{corner}" + (f"_{tol(reltol)}" if reltol else "")
    outs = {klu: os.path.join(OUT, f"klu_{name}_{'klu' if klu else 'plain'}") for klu in (False, True)}
    started = {klu: start_sim(variant_config(bench, os.path.basename(out), reltol, klu, True, corner),
                              bench, corner, 0, out, jobs=1) for klu, out in outs.items()}
    runs = finish_all([(started[klu], bench, corner, 0, outs[klu]) for klu in (False, True)])
    runs = dict(zip((False, True), runs))
    for sample in sorted(runs[False]):
        (plain_folder, plain), (klu_folder, klu) = runs[False][sample], runs[True][sample]
        for folder, wanted in ((plain_folder, False), (klu_folder, True)):
            logs = "".join(open(f, errors="replace").read()
                           for f in glob.glob(os.path.join(ROOT, folder, "*.log")))
            if ("Using KLU" in logs) != wanted:
                raise ConvergenceError(f"{folder}: KLU was {'not ' * wanted}used")
        seconds = [run_seconds(os.path.join(ROOT, f)) for f in (plain_folder, klu_folder)]
        print(f"klu: {bench} {corner} sample {sample}: {seconds[0]:.0f} s plain, "
              f"{seconds[1]:.0f} s KLU ({plain_folder}, {klu_folder})")
        for figure in sorted(set(plain) & set(klu)):
            print(f"klu:   {figure} = {plain[figure]:.6g} plain, {klu[figure]:.6g} KLU, "
                  f"difference {klu[figure] - plain[figure]:+.3g}")
    return 0


def pair(bench, corner, samples, bounds, at=None):
    """The bench at its own tolerance and at ten times tighter: table rows.

    A pair of single runs runs side by side; a pair with samples, or of a
    bench that runs two simulations at once (the model bench), runs one
    after the other with -j 2 (signoff sim runs two at once even at -j 1)."""
    reltol = at or bench_reltol(bench)
    tight = reltol / 10
    name = f"try_{bench}_{corner}" if at else f"{bench}_{corner}"
    stamp = time.strftime("%Y-%m-%d %H:%M")
    stamp = (f"`python3 -m clearhold.convergence {bench} --at {tol(at)}` {stamp}" if at
             else f"`make convergence` {stamp}")
    outs = [os.path.join(OUT, f"{name}_{tol(reltol)}"), os.path.join(OUT, f"{name}_{tol(tight)}")]
    configs = [variant_config(bench, f"{bench}_{tol(reltol)}", reltol=reltol) if at else CONFIG,
               variant_config(bench, f"{bench}_{tol(tight)}", reltol=tight)]
    if bench in SEQUENTIAL or samples > 1:
        loose_runs, tight_runs = (sim(c, bench, corner, samples, o) for c, o in zip(configs, outs))
    else:
        started = [start_sim(c, bench, corner, samples, o, jobs=1) for c, o in zip(configs, outs)]
        loose_runs, tight_runs = finish_all([(one, bench, corner, samples, out)
                                             for one, out in zip(started, outs)])
    rows, missing = [], []
    for sample in sorted(loose_runs):
        (folder, loose), (tight_folder, close) = loose_runs[sample], tight_runs[sample]
        for figure, bound in bounds.items():
            if figure not in loose or figure not in close:
                missing.append(f"{bench}.{figure} at {corner} sample {sample}")
                continue
            difference = close[figure] - loose[figure]
            rows.append({"bench": bench, "corner": corner, "sample": sample, "reltol": reltol,
                         "figure": figure, "value": loose[figure], "tight": close[figure],
                         "difference": difference, "bound": bound,
                         "verdict": "converged" if abs(difference) <= bound else "NOT converged",
                         "folders": (folder, tight_folder), "stamp": stamp})
    if missing:
        raise ConvergenceError("no figure " + "; ".join(missing))
    return rows


# ---- table ----

HEAD = ["bench", "corner", "sample", "reltol", "figure", "value", "at reltol/10",
        "difference", "bound", "verdict", "run", "run folders"]


def table_line(row):
    sample = str(row["sample"]) if row["sample"] else "nominal"
    return ("| " + " | ".join([row["bench"], row["corner"], sample, tol(row["reltol"]),
                               row["figure"], f"{row['value']:.5g}", f"{row['tight']:.5g}",
                               f"{row['difference']:+.3g}", f"{row['bound']:g}", row["verdict"],
                               row["stamp"], " and ".join(f"`{f}`" for f in row["folders"])]) + " |")


def write_doc(lines):
    text = ["# Convergence",
            "",
            "Each bench whose figure lies within a few millivolts of its limit or beyond",
            "about 70 dB, at its worst corner and sample, at the tolerance that it runs",
            "at in CI and at ten times tighter. A figure has converged where the two",
            "differ by no more than the bound. `make convergence` remakes this table",
            "(`clearhold/convergence.py`; `python3 -m clearhold.convergence BENCH`",
            "remakes one bench's rows). Each pair is two `signoff sim` runs: the bench",
            "as CI runs it, and the same bench on a configuration under",
            "`build/conv/configs/` with only its reltol changed. Two single runs go side",
            "by side; a pair with samples, and the model bench, go one after the other",
            "with `-j 2`. The run column says when each pair was started.",
            "",
            "| " + " | ".join(HEAD) + " |",
            "|" + "---|" * len(HEAD)] + lines
    # hand-written sections kept
    path = os.path.join(ROOT, DOC)
    kept = ""
    if os.path.exists(path):
        old = open(path).read()
        if "\n## " in old:
            kept = "\n" + old[old.index("\n## ") + 1:]
    with open(path, "w") as f:
        f.write("\n".join(text) + "\n" + kept)


def old_lines(benches):
    """Table lines of the present document for the other benches."""
    path = os.path.join(ROOT, DOC)
    if not os.path.exists(path):
        return []
    return [l for l in open(path).read().splitlines()
            if l.startswith("| ") and not l.startswith("| bench |")
            and l.split("|")[1].strip() not in benches]


# ---- a command bench at another tolerance ----

def run_command(module, settings):
    """A command bench's main() with some constants set (NAME=NUMBER, or
    MODULE.NAME=NUMBER for a module that it uses)."""
    bench = importlib.import_module(module)
    for setting in settings:
        name, value = setting.split("=", 1)
        owner = bench
        if "." in name:
            owner_name, name = name.rsplit(".", 1)
            owner = importlib.import_module(owner_name)
        if not hasattr(owner, name):
            print(f"convergence: {owner.__name__} has no {name}", file=sys.stderr)
            return 2
        setattr(owner, name, type(getattr(owner, name))(float(value)))
    return bench.main()


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("benches", nargs="*", help="only these benches (the other rows stay)")
    ap.add_argument("--run", nargs="+", metavar="MODULE NAME=VALUE",
                    help="run a command bench with some of its constants set")
    ap.add_argument("--at", type=float, metavar="RELTOL",
                    help="try the benches at this reltol against ten times tighter; "
                         "prints the rows and writes no document")
    ap.add_argument("--klu", nargs=2, metavar=("BENCH", "CORNER"),
                    help="time one bench with and without KLU, side by side")
    ap.add_argument("--samples", type=int, default=0,
                    help="samples of a trial with --at (2 or more)")
    ap.add_argument("--reltol", type=float, help="reltol of the KLU trial's decks")
    args = ap.parse_args(argv)
    if args.klu:
        try:
            return klu_trial(*args.klu, args.reltol)
        except (ConvergenceError, FitError, OSError) as err:
            print(f"convergence: {err}", file=sys.stderr)
            return 1
    if args.run:
        return run_command(args.run[0], args.run[1:])
    known = [p[0] for p in PAIRS]
    unknown = [b for b in args.benches if b not in known]
    if unknown:
        print(f"convergence: no pair for {' '.join(unknown)}; there are {' '.join(known)}",
              file=sys.stderr)
        return 2
    chosen = [p for p in PAIRS if not args.benches or p[0] in args.benches]
    lines, failed = old_lines([p[0] for p in chosen]) if args.benches else [], []
    for bench, corner, samples, bounds in chosen:
        try:
            if args.at and args.samples:
                samples = args.samples
            rows = pair(bench, corner, samples, bounds, args.at)
        except (ConvergenceError, FitError, OSError, ValueError, KeyError) as err:
            failed.append(f"{bench}: {err}")
            print(f"convergence: {bench}: {err}", file=sys.stderr, flush=True)
            lines.append(f"| {bench} | {corner} | | | | | | | | FAILED: {err} | "
                         f"`make convergence` {time.strftime('%Y-%m-%d %H:%M')} | |")
            continue
        for row in rows:
            print(f"convergence: {table_line(row)}", flush=True)
        lines += [table_line(row) for row in rows]
        if any(row["verdict"] != "converged" for row in rows):
            failed.append(f"{bench}: not converged")
    if args.at:
        return 1 if failed else 0
    order = {b: i for i, b in enumerate(known)}
    lines.sort(key=lambda l: order.get(l.split("|")[1].strip(), len(order)))
    write_doc(lines)
    for text in failed:
        print(f"convergence: {text}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
