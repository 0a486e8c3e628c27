"""OTA sizing run (make gp)"""
import json
import math
import os
import subprocess
import sys

from clearhold import kit
from . import devices as D, netlist as N, ota
from .solver import Problem, Infeasible

OUT = os.path.join("build", "gp")
REPORT = os.path.join("doc", "gp-report.md")
ROUNDS = 8            # local refits
WIDTH = 0.6           # Gaussian width of a local fit, natural-log units
TRUST = (1.6, 1.6, 1.4, 1.3, 1.2, 1.15, 1.1, 1.1)


def group_fits(results, centers=None, width=None):
    out = {}
    for g, t in ota.GROUPS.items():
        out[g] = {}
        for c in D.CORNERS:
            ok = [r for r in results[(t, c)] if D.valid(r, t)]
            cen = None if centers is None else centers[g]
            out[g][c] = {f: D.fit(ok, f, cen, width) for f in D.FIGURES}
    return out


def centers_of(x):
    return {g: (math.log(x["W" + g[1:]]), math.log(x["L" + g[1:]]),
                math.log(ota.current(g).value(x))) for g in ota.GROUPS}


def solve(results, log):
    """Solve with global fits, then ROUNDS times with fits weighted around the
    last solution (each group's own operating point) inside a trust region."""
    vdds = {c: D.CORNERS[c]["vdd"] for c in D.CORNERS}
    fits = group_fits(results)
    x0 = {v: (10.0 if v.startswith("W") else 0.5) for v in ota.variables()}
    x0.update(I1=1e-4, Ic=1e-4, I4=2e-4)
    trust, history, last_ok = None, [], None
    x = vals = None
    for it in range(ROUNDS + 1):
        cons = ota.constraints(fits, vdds, trust)
        prob = Problem(ota.variables(), ota.objective(), cons)
        try:
            x, vals, duals = prob.solve(x0)
            state = "solved"
        except Infeasible as e:
            if it == ROUNDS:
                if last_ok is None:
                    raise
                log(f"round {it}: {e}; keeping round {last_ok[5]}'s solution")
                x, vals, duals, fits, cons = last_ok[:5]
                history.append(dict(round=it, state=f"infeasible ({e}); round {last_ok[5]} kept",
                                    idd_ua=1e6 * (2 * x["I1"] + 2 * x["Ic"]), x=dict(x)))
                break
            x, state = e.point, f"infeasible ({e}); refitting around the phase-one point"
        else:
            last_ok = (x, vals, duals, fits, cons, it)
        idd = 1e6 * (2 * x["I1"] + 2 * x["Ic"])
        history.append(dict(round=it, state=state, idd_ua=idd, x=dict(x)))
        log(f"round {it}: {state}, supply current {idd:.1f} uA")
        if it == ROUNDS:
            break
        fits_next = group_fits(results, centers_of(x), WIDTH)
        fits = fits_next
        trust = {v: (x[v], TRUST[min(it, len(TRUST) - 1)]) for v in x}
        x0 = dict(x)
    used = fits        # the fits of the last solve
    return x, vals, duals, used, history, cons


def margins(fits, x):
    """Value of every posynomial (<= 1 holds) at x with the given fits."""
    vdds = {c: D.CORNERS[c]["vdd"] for c in D.CORNERS}
    return {n: p.value(x) for n, p in ota.constraints(fits, vdds)}


def run_deck(path, cwd):
    p = subprocess.run(["ngspice", "-b", os.path.basename(path)], cwd=cwd,
                       capture_output=True, text=True)
    text = p.stdout + p.stderr
    with open(path[:-3] + ".log", "w") as f:
        f.write(text)
    return p.returncode, kit.printed_figures(text.splitlines())


def verify(sizes, currents, shifts, log):
    """The OTA bench at every corner, at the output CM and at +/-0.3 V per side."""
    sim = {}
    jobs = []
    for c, cc in D.CORNERS.items():
        for tag, vod in (("cm", 0.0), ("swp", 2 * ota.SWING), ("swn", -2 * ota.SWING)):
            text = N.bench_text(sizes, currents, shifts, vod, probes=True)
            title, body = text.split("\n", 1)
            deck = os.path.join(OUT, f"check_{c}_{tag}.sp")
            with open(deck, "w") as f:
                f.write(title + "\n" + kit.header(cc["process"], cc["rescap"], cc["temp"], cc["vdd"])
                        + ".include ota_gp.spice\n" + body)
            jobs.append((c, tag, deck))
    procs = []
    while jobs or procs:
        while jobs and len(procs) < 2:
            c, tag, deck = jobs.pop(0)
            log_f = open(deck[:-3] + ".log", "w")
            procs.append((subprocess.Popen(["ngspice", "-b", os.path.basename(deck)], cwd=OUT,
                                           stdout=log_f, stderr=subprocess.STDOUT), c, tag, deck, log_f))
        p, c, tag, deck, log_f = procs.pop(0)
        rc = p.wait()
        log_f.close()
        with open(deck[:-3] + ".log") as f:
            figs = kit.printed_figures(f)
        figs["rc"] = rc
        sim[(c, tag)] = figs
        log(f"ngspice {c} {tag}: exit {rc}, gain {figs.get('gain_db')}, "
            f"ugf {figs.get('ugf_mhz')}, pm {figs.get('pm_deg')}, op error {figs.get('op_error_mv')}")
    return sim


def main():
    os.makedirs(OUT, exist_ok=True)
    lines = []

    def log(s):
        print(s, flush=True)
        lines.append(s)

    # sweep, fit and solve
    log("device sweeps: nfet_01v8 and pfet_01v8 at " + ", ".join(D.CORNERS))
    results = D.run_sweeps(os.path.join(OUT, "sweeps"), jobs=2)
    global_fits = D.fit_all(results)
    try:
        x, vals, duals, fits, history, cons = solve(results, log)
    except Infeasible as e:
        log(f"the geometric program is infeasible in every round: {e}")
        return 1
    refit = group_fits(results, centers_of(x), WIDTH)
    m_used = margins(fits, x)
    m_refit = margins(refit, x)

    # round the sizes and check them in ngspice
    sizes, currents = {}, {}
    ratios = N.source_ratios(x)
    for g in ota.GROUPS:
        sizes[g] = N.round_device(x["W" + g[1:]], x["L" + g[1:]], ratios.get(g, 1))
        currents[g] = ota.current(g).value(x)
    vdds = {c: D.CORNERS[c]["vdd"] for c in D.CORNERS}
    pred = {c: ota.predict(refit, c, vdds[c], x) for c in D.CORNERS}
    ft = pred["tt"]["figures"]
    # Shift each cascode gate by the tt Vdsat of the device below it plus 0.2 V,
    # which covers margin, the cascode's body effect and the hot corners.
    shifts = dict(n=round(ft["vov4"] + 0.2, 3), p=round(ft["vov10"] + 0.2, 3))
    with open(os.path.join(OUT, "ota_gp.spice"), "w") as f:
        f.write("* ota sized by the geometric program (make gp); the project's block is\n"
                "* the hand-written ota with these sizes\n" + N.ota_subckt(sizes))
    sim = verify(sizes, currents, shifts, log)

    # write the solution and the report
    sol = dict(
        generator="python3 -m clearhold.gp (make gp)",
        units=dict(w="um", l="um", i="A"),
        groups={g: dict(role=ota.ROLE[g], type=N.TYPE[g], w=sizes[g]["w"], l=sizes[g]["l"],
                        nf=sizes[g]["nf"], w_finger=sizes[g]["wf"],
                        bias_ratio=sizes[g]["ratio"], replica_nf=sizes[g]["replica_nf"],
                        w_gp=x["W" + g[1:]], l_gp=x["L" + g[1:]], i=currents[g],
                        w_over_l=sizes[g]["w"] / sizes[g]["l"],
                        i_per_w_over_l=currents[g] / (sizes[g]["w"] / sizes[g]["l"]))
                for g in ota.GROUPS},
        supply_current_ua=1e6 * (2 * x["I1"] + 2 * x["Ic"]),
        bench_shifts_v=shifts,
        prediction={c: {k: v for k, v in p.items() if k != "figures"} for c, p in pred.items()},
        constraints_used_fits=m_used, constraints_refit=m_refit,
        ngspice={f"{c}_{t}": v for (c, t), v in sim.items()},
        rounds=[dict(round=h["round"], state=h["state"], idd_ua=h["idd_ua"]) for h in history],
    )
    with open(os.path.join(OUT, "solution.json"), "w") as f:
        json.dump(sol, f, indent=1, default=float)
    from .report import write_report
    write_report(REPORT, sol, global_fits, fits, refit, results, pred, sim, history)
    log(f"wrote {OUT}/solution.json and {REPORT}")
    bad = [k for k, v in sim.items() if v.get("rc") != 0 or "gain_db" not in v]
    if bad:
        log("ngspice check failed for: " + ", ".join(f"{c} {t}" for c, t in bad))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
