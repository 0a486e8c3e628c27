"""Device sweeps and monomial fits for the geometric program"""
import math
import os
import re
import subprocess
import numpy as np

from clearhold import kit

# sweep corners
CORNERS = {
    "tt": dict(process="tt", rescap="typical", temp=27.0, vdd=1.8),
    "ss_cold": dict(process="ss", rescap="high", temp=-40.0, vdd=1.62),
    "ss_hot": dict(process="ss", rescap="high", temp=125.0, vdd=1.62),
    "ff_cold": dict(process="ff", rescap="low", temp=-40.0, vdd=1.98),
    "ff_hot": dict(process="ff", rescap="low", temp=125.0, vdd=1.98),
}
DEVICES = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8"}
W_GRID = (1.0, 2.0, 5.0, 10.0, 20.0, 50.0, 100.0, 200.0, 500.0, 1000.0)  # um
L_GRID = (0.15, 0.25, 0.5, 1.0, 2.0, 4.0)               # um
I_GRID = (2e-6, 5e-6, 15e-6, 40e-6, 100e-6, 250e-6, 600e-6)  # A
VDS = 0.4                                               # |Vds| of every test device, V
# fitted figures: Cgs and Cgd with overlap, Cdb at the project's ad/pd,
# vov the model's Vdsat
FIGURES = ("gm", "gds", "cgs", "cgd", "cdb", "vov", "vgs")
PARAMS = ("gm", "gds", "cgs", "cgd", "cgso", "cgdo", "capbd", "vdsat", "vgs", "id", "vds")
FINGER_W = 5.0      # um per finger at most: keeps each finger inside the kit's bins


def fingers(w):
    return max(1, int(math.ceil(w / FINGER_W - 1e-9)))


def junction(w):
    """ad, pd of a drain of total width w (um): the project's rule."""
    return 0.29 * w, 2.0 * (w + 0.29)


def grid():
    return [(w, l, i) for w in W_GRID for l in L_GRID for i in I_GRID]


VGS_STEP = 0.01     # V, gate sweep step
VGS_MAX = 1.6       # V, largest |Vgs| swept (inside the 1.62 V supply)


def sweep_deck(dev, corner, datafile):
    """One deck: every (W, L) device with its drain at |Vds| = VDS, the common
    gate swept from 0 to VGS_MAX; the operating-point figures of every device at
    every gate step go to `datafile` (wrdata columns).

    Source and bulk are tied. The cascodes' body effect is left to the
    program's margins."""
    c = CORNERS[corner]
    model = DEVICES[dev]
    sign = 1.0 if dev == "n" else -1.0
    lines = [f"* geometric program device sweep: {model} at {corner}",
             kit.header(c["process"], c["rescap"], c["temp"], c["vdd"]).rstrip(),
             f"Vd d 0 {sign * VDS}", "Vg g 0 0"]
    saves = []
    for k, (w, l) in enumerate((w, l) for w in W_GRID for l in L_GRID):
        a, p = junction(w)
        lines.append(f"XM{k} d g 0 0 {model} w={w:g} l={l:g} nf={fingers(w)} "
                     f"ad={a:.4g} as={a:.4g} pd={p:.4g} ps={p:.4g}")
        inst = f"m.xm{k}.m{model}"
        saves += [f"@{inst}[{par}]" for par in PARAMS]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(saves),
              f"dc Vg 0 {sign * VGS_MAX:g} {sign * VGS_STEP:g}",
              f"wrdata {datafile} " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


_COL = re.compile(r"^@m\.xm(\d+)\.m\S+\[(\w+)\]$")


def parse(datafile, dev):
    """Rows at the grid currents, interpolated in log(Id) along the gate sweep."""
    with open(datafile) as f:
        head = f.readline().split()
        data = np.loadtxt(f)
    cols = {}
    for j, name in enumerate(head):
        m = _COL.match(name)
        if m:
            cols[(int(m.group(1)), m.group(2))] = j
    rows = []
    wl = [(w, l) for w in W_GRID for l in L_GRID]
    for k, (w, l) in enumerate(wl):
        col = {p: data[:, cols[(k, p)]] for p in PARAMS}
        ids = np.abs(col["id"])
        good = ids > 1e-12
        li = np.log(ids[good])
        if np.any(np.diff(li) <= 0):
            # keep the monotonic part of the sweep only
            keep = np.concatenate([[True], np.diff(li) > 0])
            li = li[keep]
            sel = np.flatnonzero(good)[keep]
        else:
            sel = np.flatnonzero(good)
        for i in I_GRID:
            x = math.log(i)
            if x < li[0] or x > li[-1]:
                continue        # this current needs more than VGS_MAX
            def at(p):
                return float(np.interp(x, li, col[p][sel]))
            rows.append(dict(w=w, l=l, i=i, gm=abs(at("gm")), gds=abs(at("gds")),
                             cgs=abs(at("cgs")) + at("cgso"), cgd=abs(at("cgd")) + at("cgdo"),
                             cdb=abs(at("capbd")), vov=abs(at("vdsat")),
                             vgs=abs(at("vgs")), id=i, vds=abs(at("vds"))))
    return rows


def run_sweeps(outdir, jobs=2):
    """Run every (device, corner) sweep, at most `jobs` ngspice at once."""
    os.makedirs(outdir, exist_ok=True)
    tasks = [(d, c) for c in CORNERS for d in DEVICES]
    procs, results = [], {}
    pending = list(tasks)
    while pending or procs:
        while pending and len(procs) < jobs:
            d, c = pending.pop(0)
            deck = os.path.join(outdir, f"sweep_{d}_{c}.sp")
            data = f"sweep_{d}_{c}.dat"
            with open(deck, "w") as f:
                f.write(sweep_deck(d, c, data))
            log = open(os.path.join(outdir, f"sweep_{d}_{c}.log"), "w")
            p = subprocess.Popen(["ngspice", "-b", os.path.basename(deck)], stdout=log,
                                 stderr=subprocess.STDOUT, cwd=outdir)
            procs.append((p, d, c, log, data))
        p, d, c, log, data = procs.pop(0)
        rc = p.wait()
        log.close()
        path = os.path.join(outdir, data)
        if rc != 0 or not os.path.exists(path):
            raise RuntimeError(f"ngspice sweep {d} {c} failed (exit {rc}): see {outdir}")
        results[(d, c)] = parse(path, d)
    return results


def valid(row, dev):
    """Points that a fit may use: saturated, with a gate drive inside the supply."""
    return row["vov"] < VDS - 0.05 and row["vgs"] < VGS_MAX - 0.05


class Fit:
    """A monomial c * W^a * L^b * I^d fitted in logs, with its errors."""

    def __init__(self, name, coef, exps, rms, worst, n):
        self.name, self.c, self.exps = name, coef, tuple(exps)
        self.rms, self.worst, self.n = rms, worst, n

    def __call__(self, w, l, i):
        a, b, d = self.exps
        return self.c * w ** a * l ** b * i ** d

    def as_dict(self):
        return dict(c=self.c, a=self.exps[0], b=self.exps[1], d=self.exps[2],
                    rms_pct=100 * self.rms, worst_pct=100 * self.worst, points=self.n)


def fit(rows, figure, center=None, width=None):
    """Least squares in logs; optional Gaussian weights around `center`
    (log W, log L, log I), `width` in natural-log units (a local fit)."""
    X = np.array([[1.0, math.log(r["w"]), math.log(r["l"]), math.log(r["i"])] for r in rows])
    y = np.array([math.log(r[figure]) for r in rows])
    if center is not None:
        d2 = ((X[:, 1:] - np.asarray(center)) ** 2).sum(axis=1)
        wt = np.exp(-0.5 * d2 / width ** 2)
    else:
        wt = np.ones(len(rows))
    sw = np.sqrt(wt)
    sol, *_ = np.linalg.lstsq(X * sw[:, None], y * sw, rcond=None)
    err = np.exp(X @ sol - y) - 1.0
    if center is not None:
        near = wt > math.exp(-2.0)        # points within two widths
        e = err[near] if near.any() else err
    else:
        e = err
    return Fit(figure, math.exp(sol[0]), sol[1:], float(np.sqrt(np.mean(e ** 2))),
               float(np.max(np.abs(e))), int(len(e)))


def fit_all(results, center=None, width=None):
    """{(dev, corner): {figure: Fit}} over the valid points."""
    fits = {}
    for (d, c), rows in results.items():
        ok = [r for r in rows if valid(r, d)]
        cen = None if center is None else center.get(d)
        fits[(d, c)] = {f: fit(ok, f, cen, width) for f in FIGURES}
    return fits
