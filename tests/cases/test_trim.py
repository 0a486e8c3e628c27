"""Trim procedure on synthetic parts"""
import math

import pytest

from clearhold.trim import TrimError, code_word, pins, trim


def linear_part(offset_mv, step_mv=0.9, sign=-1, log=None):
    """Offset at signed code s: offset + sign*step*s (the DAC corrects it)."""
    def read(s):
        if log is not None:
            log.append(s)
        return offset_mv + sign * step_mv * s
    return read


def test_pins_sign_magnitude():
    assert code_word(0) == "00000"
    assert code_word(5) == "00101"
    assert code_word(-5) == "10101"
    assert code_word(15) == "01111"
    assert code_word(-15) == "11111"
    with pytest.raises(ValueError):
        pins(16)


def test_known_answer():
    # 5.0 mV offset, 0.9 mV step: 5.0 - 0.9*6 = -0.4, 5.0 - 0.9*5 = 0.5 -> code 6
    r = trim(linear_part(5.0))
    assert r.trimmed and r.code == 6
    assert r.offset_mv == pytest.approx(-0.4)
    assert r.untrimmed_mv == pytest.approx(5.0)
    assert r.step_mv == pytest.approx(0.9)
    # a part that settles at once needs two readings at each settled code
    assert r.reads <= 17


def slow_part(offset_mv, step_mv=0.9, sign=-1, remain=0.2, kick_mv=0.0):
    """A part whose reading moves only part of the way to its new value at each
    read after a code change (it keeps `remain` of its error each period), and
    that overshoots by kick_mv at a code change, decaying the same way."""
    state = {"value": offset_mv, "kick": 0.0, "code": 0}

    def read(s):
        target = offset_mv + sign * step_mv * s
        if s != state["code"]:
            state["kick"], state["code"] = kick_mv, s
        state["value"] = target + remain * (state["value"] - target)
        reading = state["value"] + state["kick"]
        state["kick"] *= remain
        return reading
    return read


def test_slow_part_reads_settled():
    # 13.0 mV untrimmed: the end -15 reads +26.5 settled but +18.6 one read
    # after code 0; the chosen code and its reported reading must be settled
    r = trim(slow_part(13.0, remain=0.2))
    assert r.trimmed and r.code == 14
    assert r.offset_mv == pytest.approx(13.0 - 0.9 * 14, abs=0.05)
    assert r.step_mv == pytest.approx(0.9, abs=0.1)


def test_overshoot_beyond_range_is_reported_so():
    # -14.0 mV untrimmed, range 13.5 mV: code -15 settles at -0.5 mV, but its
    # first reading overshoots to +0.8 mV; read once, the part would pass as
    # trimmed
    r = trim(slow_part(-14.0, remain=0.2, kick_mv=4.0))
    assert not r.trimmed and r.code == -15
    assert r.offset_mv == pytest.approx(-0.5, abs=0.05)


def test_part_that_never_settles_fails():
    flip = {"n": 0}

    def read(s):
        flip["n"] += 1
        return 1.0 + 0.9 * s + (0.2 if flip["n"] % 2 else -0.2)
    with pytest.raises(TrimError, match="does not settle"):
        trim(read)


def test_reversed_inputs():
    # the same part read with its inputs reversed: every reading changes sign
    r = trim(linear_part(-5.0, sign=+1))
    assert r.trimmed and r.code == 6 and r.offset_mv == pytest.approx(0.4)


def test_negative_offset():
    r = trim(linear_part(-7.3))
    assert r.trimmed and r.code == -8
    assert abs(r.offset_mv) <= 0.45 + 1e-12


def test_tie_goes_to_smaller_magnitude():
    # 0.45 mV offset, 0.9 mV step: code 0 reads +0.45, code 1 reads -0.45
    r = trim(linear_part(0.45))
    assert r.code == 0 and r.offset_mv == pytest.approx(0.45)


def test_zero_offset():
    r = trim(linear_part(0.0))
    assert r.code == 0 and r.offset_mv == 0.0


def test_garbled_reading_fails_without_code():
    def read(s):
        return "  -0.3m V?" if s == 15 else 1.0 - 0.9 * s
    with pytest.raises(TrimError, match="garbled reading at code"):
        trim(read)


def test_nan_reading_fails():
    def read(s):
        return math.nan if s == -15 else 1.0 - 0.9 * s
    with pytest.raises(TrimError, match="no code chosen"):
        trim(read)


def test_offset_beyond_range_is_not_trimmed():
    r = trim(linear_part(20.0))
    assert not r.trimmed and r.status == "out_of_range"
    assert r.code == 15
    assert r.offset_mv == pytest.approx(20.0 - 13.5)


def test_dead_dac_fails():
    with pytest.raises(TrimError, match="does not move"):
        trim(lambda s: 3.0)


def test_nonlinear_dac_picks_smallest_neighbour():
    # a major-carry error: the step from 7 to 8 is 1.6 mV, others 0.9 mV
    def read(s):
        m = abs(s)
        mv = 0.9 * m + (0.7 if m >= 8 else 0.0)
        return 6.9 - math.copysign(mv, s) if s else 6.9
    r = trim(read)
    assert r.code == 7
    assert r.offset_mv == pytest.approx(6.9 - 6.3)
    assert r.step_mv == pytest.approx(1.6)
