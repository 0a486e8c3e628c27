"""Time of each run of a signoff run's benches, from its run folders"""
import argparse
import glob
import os
import sys

# start and end files of a run's steps
STEPS = (("run.log.cmd", "run.log"), ("post.log.cmd", "post.log"),
         ("command.log.cmd", "command.log"))


def run_seconds(folder):
    """Seconds of a run's steps, each from its command file (written when the
    step starts) to its log (last written when it ends), by modification
    time; None while a step has not ended."""
    total, found = 0.0, False
    for start, end in STEPS:
        start, end = os.path.join(folder, start), os.path.join(folder, end)
        if not os.path.exists(start):
            continue
        if not os.path.exists(end):
            return None
        total += os.path.getmtime(end) - os.path.getmtime(start)
        found = True
    return total if found else None


def bench_times(spec):
    """{bench: [(run, seconds)]} of a signoff output's spec/ folder."""
    found = {}
    for folder in sorted(glob.glob(os.path.join(spec, "*", "*"))):
        if os.path.isdir(folder):
            bench, run = folder.split(os.sep)[-2:]
            found.setdefault(bench, []).append((run, run_seconds(folder)))
    return found


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("spec", help="a signoff output's spec/ folder")
    ap.add_argument("--runs", action="store_true", help="print every run")
    args = ap.parse_args(argv)
    found = bench_times(args.spec)
    if not found:
        print(f"run_times: no run folders under {args.spec}", file=sys.stderr)
        return 1
    total, unfinished = 0.0, 0
    print("| bench | runs | seconds, all runs | longest run (s) |")
    print("|---|---|---|---|")
    for bench, runs in sorted(found.items(), key=lambda kv: -sum(s or 0 for _, s in kv[1])):
        done = [s for _, s in runs if s is not None]
        unfinished += len(runs) - len(done)
        total += sum(done)
        print(f"| {bench} | {len(runs)} | {sum(done):.0f} | {max(done, default=0):.0f} |")
        if args.runs:
            for run, seconds in runs:
                print(f"|  | {run} | {'unfinished' if seconds is None else f'{seconds:.0f}'} | |")
    print(f"| all | {sum(len(r) for r in found.values())} | {total:.0f} | |")
    if unfinished:
        print(f"run_times: {unfinished} runs have no end yet", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
