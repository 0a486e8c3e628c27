"""Offset-trim procedure, as a tester runs it"""
import math
from dataclasses import dataclass, field

FULL_SCALE = 15
SETTLE_MV = 0.05      # two successive readings this close count as settled
SETTLE_READS = 8      # readings at one code before a reading is called unsettled


class TrimError(RuntimeError):
    """The procedure cannot choose a code."""


def pins(s):
    """Trim pins (t4, t3, t2, t1, t0) of signed code s: t4 = (s < 0), t3..t0 = |s|."""
    if not -FULL_SCALE <= s <= FULL_SCALE or int(s) != s:
        raise ValueError(f"signed code {s} outside -{FULL_SCALE}..{FULL_SCALE}")
    s = int(s)
    mag = abs(s)
    return (1 if s < 0 else 0, (mag >> 3) & 1, (mag >> 2) & 1, (mag >> 1) & 1, mag & 1)


def code_word(s):
    """The 5-bit code as a tester writes it: t4 t3 t2 t1 t0."""
    return "".join(str(b) for b in pins(s))


@dataclass
class TrimResult:
    code: int                 # chosen signed code
    offset_mv: float          # offset read at the chosen code
    untrimmed_mv: float       # offset read at code 0
    step_mv: float            # largest one-step change next to the chosen code
    trimmed: bool             # False: the offset is beyond the DAC's range
    readings: dict = field(default_factory=dict)   # signed code -> last reading
    reads: int = 0            # how many readings the part was asked for

    @property
    def status(self):
        return "trimmed" if self.trimmed else "out_of_range"


def _sign(v):
    return (v > 0) - (v < 0)


def trim(read, full_scale=FULL_SCALE, settle_mv=SETTLE_MV, settle_reads=SETTLE_READS):
    """Choose the trim code. read(s) returns the offset (mV) at signed code s,
    one clock period after the previous reading.

    The slope's sign is not assumed, since a part may be wired with its inputs
    reversed. A settled reading is repeated until two successive ones agree
    within settle_mv."""
    readings = {}
    count = [0]

    def take(s):
        value = read(s)
        count[0] += 1
        try:
            v = float(value)
        except (TypeError, ValueError):
            raise TrimError(f"garbled reading at code {s:+d}: {value!r}; no code chosen")
        if not math.isfinite(v):
            raise TrimError(f"garbled reading at code {s:+d}: {value!r}; no code chosen")
        readings[s] = v
        return v

    def settled(s):
        last = take(s)
        for _ in range(settle_reads - 1):
            value = take(s)
            if abs(value - last) <= settle_mv:
                return value
            last = value
        raise TrimError(f"the reading at code {s:+d} does not settle within {settle_mv} mV "
                        f"in {settle_reads} readings; no code chosen")

    def get(s):
        return readings[s] if s in readings else take(s)

    # read the untrimmed offset and both ends, settled
    untrimmed = take(0)
    lo, hi = -full_scale, full_scale
    f_lo, f_hi = settled(lo), settled(hi)
    if f_lo == f_hi:
        raise TrimError("the trim code does not move the offset; no code chosen")

    # report an offset beyond the range as such, never as trimmed
    if _sign(f_lo) == _sign(f_hi) and _sign(f_lo) != 0:
        code = lo if abs(f_lo) <= abs(f_hi) else hi
        step = abs(settled(code + (1 if code == lo else -1)) - readings[code])
        return TrimResult(code, readings[code], untrimmed, step, False,
                          dict(readings), count[0])

    # bisect on the sign of the reading, 0 inside the bracket
    while hi - lo > 1:
        mid = (lo + hi) // 2
        f_mid = get(mid)
        if f_mid == 0:
            lo = hi = mid
            break
        if _sign(f_mid) == _sign(f_lo):
            lo, f_lo = mid, f_mid
        else:
            hi, f_hi = mid, f_mid

    # read around the better end, settled, and keep the smallest offset
    # A tie goes to the smaller magnitude, for less DAC current, then to the
    # lower code.
    c = lo if abs(readings[lo]) <= abs(readings[hi]) else hi
    around = [s for s in (c - 1, c, c + 1) if -full_scale <= s <= full_scale]
    for s in around:
        settled(s)
    best = min(around, key=lambda s: (abs(readings[s]), abs(s), s))

    # take the step as the largest change next to the chosen code
    neighbours = [s for s in (best - 1, best + 1) if -full_scale <= s <= full_scale]
    for s in neighbours:
        if s not in around:
            settled(s)
    step = max(abs(readings[s] - readings[best]) for s in neighbours)

    # read the chosen code again, settled
    offset = settled(best)
    return TrimResult(best, offset, untrimmed, step, True, dict(readings), count[0])
