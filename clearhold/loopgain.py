"""Loop gain from a time-domain double injection"""
import argparse
import math
import sys

import numpy as np

DRIFT_ORDER = 2


class LoopError(ValueError):
    """The record cannot give a loop gain."""


def read_columns(path, ncols):
    """wrdata pairs (x y x y ...): the common x, then the ys."""
    try:
        raw = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as e:
        raise LoopError(f"{path}: {e}") from None
    if raw.shape[1] != 2 * ncols:
        raise LoopError(f"{path}: {raw.shape[1]} columns, expected {2 * ncols}")
    if not np.all(np.isfinite(raw)):
        raise LoopError(f"{path}: a value is not finite")
    return raw[:, 0], [raw[:, 2 * k + 1] for k in range(ncols)]


def read_plan(path):
    """Window starts t_voltage and t_current, window length and tone frequencies.

    Tones are whole multiples of 1/window. They should span at least two
    periods of the window, because the drift terms absorb part of a slower one."""
    _, (values,) = read_columns(path, 1)
    if len(values) < 5:
        raise LoopError(f"{path}: a plan needs two window starts, a length and tones")
    t_voltage, t_current, window = values[:3]
    multiples = values[3:]
    if window <= 0 or t_current < t_voltage + window:
        raise LoopError(f"{path}: windows overlap or have no length")
    if np.any(multiples <= 0) or np.any(np.abs(multiples - np.round(multiples)) > 1e-9):
        raise LoopError(f"{path}: tones must be positive whole multiples of 1/window")
    if len(set(np.round(multiples))) != len(multiples):
        raise LoopError(f"{path}: a tone is listed twice")
    return t_voltage, t_current, window, np.sort(np.round(multiples)) / window


def phasors(t, y, freqs, start, length):
    """Complex amplitude of each tone in y over [start, start + length].

    The fit includes a slow drift (a quadratic in time), so that the circuit's
    own droop in a long hold does not leak into the tones."""
    sel = (t >= start) & (t <= start + length)
    if np.count_nonzero(sel) < 4 * len(freqs) + DRIFT_ORDER + 1:
        raise LoopError(f"too few points in the window at {start:g} s")
    ts, ys = t[sel], y[sel]
    if ts[-1] - ts[0] < 0.99 * length:
        raise LoopError(f"the record does not cover the window at {start:g} s")
    tau = (ts - start) / length
    cols = [tau ** k for k in range(DRIFT_ORDER + 1)]
    for f in freqs:
        w = 2 * math.pi * f * (ts - start)
        cols += [np.cos(w), np.sin(w)]
    a = np.column_stack(cols)
    # weight each point by its share of time: ngspice steps are not uniform
    dt = np.gradient(ts)
    sw = np.sqrt(dt / dt.mean())
    coef, *_ = np.linalg.lstsq(a * sw[:, None], ys * sw, rcond=None)
    c = coef[DRIFT_ORDER + 1:]
    return c[0::2] - 1j * c[1::2]


def return_ratio(v1, i1, v2, i2):
    """Tian's return ratio from the voltage window (V1 = v/vinj, I1 = i/vinj) and
    the current window (V2 = v/iinj, I2 = i/iinj):

        T = -1 / (1 - 1 / (2 (I1 V2 - V1 I2) - V1 - I2))
    """
    return -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) - v1 - i2))


def crossover(freqs, t):
    """(frequency, phase margin in degrees) where |T| first falls through 1.

    The phase is taken at the two tones around the crossover only, so a
    poorly resolved low tone cannot shift it by a turn; it is read in
    (-360, 0] degrees, where a stable loop's lies."""
    mag = np.abs(t)
    for k in range(len(freqs) - 1):
        if mag[k] >= 1 > mag[k + 1]:
            x0, x1 = math.log(freqs[k]), math.log(freqs[k + 1])
            y0, y1 = math.log(mag[k]), math.log(mag[k + 1])
            x = x0 + (0 - y0) * (x1 - x0) / (y1 - y0)
            p0 = math.degrees(np.angle(t[k]))
            p1 = p0 + (math.degrees(np.angle(t[k + 1])) - p0 + 180) % 360 - 180
            ph = p0 + (p1 - p0) * (x - x0) / (x1 - x0)
            ph = -((-ph) % 360)
            return math.exp(x), 180 + ph
    if mag[0] < 1:
        raise LoopError(f"|T| = {mag[0]:.3g} < 1 already at the lowest tone, {freqs[0]:g} Hz")
    raise LoopError(f"|T| = {mag[-1]:.3g} >= 1 still at the highest tone, {freqs[-1]:g} Hz")


def measure(plan_path, data_path):
    t_voltage, t_current, window, freqs = read_plan(plan_path)
    time, (v, i, vinj, iinj) = read_columns(data_path, 4)
    p = {}
    for name, start in (("v", t_voltage), ("i", t_current)):
        p[name] = [phasors(time, y, freqs, start, window) for y in (v, i, vinj, iinj)]
    vv, iv, vinj_v, _ = p["v"]
    vi, ii, _, iinj_i = p["i"]
    if np.any(np.abs(vinj_v) == 0) or np.any(np.abs(iinj_i) == 0):
        raise LoopError("an injected tone is missing from its window")
    t = return_ratio(vv / vinj_v, iv / vinj_v, vi / iinj_i, ii / iinj_i)
    fc, pm = crossover(freqs, t)
    return dict(freqs=freqs, t=t, ugf_hz=fc, pm_deg=pm,
                low_gain_db=20 * math.log10(abs(t[0])), low_hz=freqs[0])


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m clearhold.loopgain",
                                 description="phase margin from a time-domain double injection")
    ap.add_argument("plan")
    ap.add_argument("data")
    args = ap.parse_args(argv)
    print(f"loopgain: reading {args.plan} and {args.data}", file=sys.stderr)
    try:
        r = measure(args.plan, args.data)
    except LoopError as e:
        print(f"loopgain: error: {e}", file=sys.stderr)
        return 1
    for f, t in zip(r["freqs"], r["t"]):
        print(f"* {f / 1e6:9.3f} MHz  |T| {20 * math.log10(abs(t)):7.2f} dB  "
              f"phase {math.degrees(np.angle(t)):8.2f} deg")
    print(f"ugf_mhz = {r['ugf_hz'] / 1e6:.4g}")
    print(f"pm_deg = {r['pm_deg']:.4g}")
    print(f"low_gain_db = {r['low_gain_db']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
