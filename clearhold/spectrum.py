"""Spectrum of a coherent record of held samples"""
import argparse
import math
import sys

import numpy as np
from scipy.optimize import least_squares

COHERENCE_TOL = 1e-3   # bins: a free-frequency sine fit must land this close to k
HARMONICS = range(2, 10)


class RecordError(ValueError):
    """The record cannot be measured as a coherent one."""


def harmonic_bin(h, k, n):
    """Bin (0..n/2) on which harmonic h of a tone at bin k of n points falls."""
    m = (h * k) % n
    return n - m if m > n // 2 else m


def _fitted_bin(x, k):
    """Frequency, in bins, of a sine fitted to x with its frequency free."""
    n = len(x)
    t = np.arange(n)
    spec = np.fft.rfft(x - x.mean())
    a0 = 2 * abs(spec[k]) / n
    ph0 = np.angle(spec[k])

    def resid(p):
        f, a, ph, c = p
        return a * np.cos(2 * np.pi * f * t / n + ph) + c - x

    sol = least_squares(resid, [float(k), a0, ph0, x.mean()], method="lm",
                        xtol=1e-15, ftol=1e-15, gtol=1e-15, max_nfev=2000)
    return sol.x[0]


def analyse(record, points, tone_bin):
    """Figures of a coherent record of N points with its tone at bin k (dB).

    k and N are coprime, so each harmonic h falls on one bin, (h*k) mod N folded
    into 0..N/2. No window is used, because a coherent record has no leakage,
    and a record that leaks is refused.

        P[m]   = |X[m]|^2, m = 1 .. N/2 (one-sided, DC left out)
        SFDR   = 10 log10( P[k] / max_{m != k} P[m] )            dBc
        SNDR   = 10 log10( P[k] / sum_{m != k} P[m] )            dB
        THD    = 10 log10( sum_{h=2..9, distinct bins} P[b_h] / P[k] )   dBc
        HDh    = 10 log10( P[b_h] / P[k] )                       dBc
    """
    x = np.asarray(record, dtype=float)
    if x.ndim != 1:
        raise RecordError("record must be one-dimensional")
    n = len(x)
    if n != points:
        raise RecordError(f"record holds {n} samples, expected {points}")
    if not np.all(np.isfinite(x)):
        bad = int(np.flatnonzero(~np.isfinite(x))[0])
        raise RecordError(f"sample {bad} is not finite ({x[bad]})")
    if not 0 < tone_bin < n / 2:
        raise RecordError(f"tone bin {tone_bin} is outside 1..{n // 2 - 1}")
    if math.gcd(tone_bin, n) != 1:
        raise RecordError(f"tone bin {tone_bin} and {n} points are not coprime:"
                          " the record repeats itself")
    p = np.abs(np.fft.rfft(x)) ** 2
    p[0] = 0.0                       # DC is the common offset, not a spur
    if n % 2 == 0:
        p[n // 2] /= 2.0             # Nyquist bin appears once in the two-sided sum
    p[1:] *= 2.0
    peak = int(np.argmax(p))
    if peak != tone_bin:
        raise RecordError(f"largest tone at bin {peak}, expected bin {tone_bin}")
    fb = _fitted_bin(x, tone_bin)
    if abs(fb - tone_bin) > COHERENCE_TOL:
        raise RecordError(f"record is not coherent: tone fitted at bin {fb:.4f},"
                          f" expected {tone_bin} (tolerance {COHERENCE_TOL} bins)")
    ps = p[tone_bin]
    others = p.copy()
    others[tone_bin] = 0.0
    spur_bin = int(np.argmax(others))
    spur = others[spur_bin]
    noise_dist = others.sum()
    hbins = sorted({harmonic_bin(h, tone_bin, n) for h in HARMONICS} - {0, tone_bin})
    thd = sum(p[b] for b in hbins)
    tiny = ps * 1e-30

    def db(num, den):
        return 10 * math.log10(max(num, tiny) / den)

    amp = 2 * abs(np.fft.rfft(x)[tone_bin]) / n    # peak amplitude of the tone
    return {
        "sfdr_dbc": db(ps, max(spur, tiny)),
        "sndr_db": db(ps, max(noise_dist, tiny)),
        "thd_dbc": db(thd, ps),
        "hd2_dbc": db(p[harmonic_bin(2, tone_bin, n)], ps),
        "hd3_dbc": db(p[harmonic_bin(3, tone_bin, n)], ps),
        "spur_bin": spur_bin,
        "tone_amp_v": amp,
    }


def load(path):
    """Samples from a text file: one value a line, or 'index value' a line."""
    values = []
    with open(path) as f:
        for lineno, line in enumerate(f, 1):
            s = line.split("#", 1)[0].strip()
            if not s:
                continue
            parts = s.split()
            if len(parts) not in (1, 2):
                raise RecordError(f"{path}:{lineno}: cannot read {line.strip()!r}")
            try:
                values.append(float(parts[-1]))
            except ValueError:
                raise RecordError(f"{path}:{lineno}: not a number: {parts[-1]!r}")
    return values


def main(argv=None):
    ap = argparse.ArgumentParser(description="SFDR of a coherent record")
    ap.add_argument("file")
    ap.add_argument("--points", type=int, default=64)
    ap.add_argument("--bin", type=int, default=31, dest="tone_bin")
    ap.add_argument("--prefix", default="", help="prefix of the printed figure names")
    args = ap.parse_args(argv)
    try:
        fig = analyse(load(args.file), args.points, args.tone_bin)
    except (RecordError, OSError) as err:
        print(f"spectrum: error: {err}", file=sys.stderr)
        return 2
    for name in ("sfdr_dbc", "sndr_db", "thd_dbc", "hd2_dbc", "hd3_dbc", "spur_bin",
                 "tone_amp_v"):
        v = fig[name]
        print(f"{args.prefix}{name} = {v:.6g}" if isinstance(v, float)
              else f"{args.prefix}{name} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
