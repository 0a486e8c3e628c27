"""Loop gain on loops with known answers"""
import math
import os
import subprocess

import numpy as np
import pytest

from clearhold import loopgain

TONES = [2, 4, 6, 8, 10, 13, 16, 20, 24, 28, 32, 36, 40, 45, 50, 56, 63, 71, 80, 90, 100,
         125, 160, 200]

DECK = """loopgain test loop
.param tva=100n tia=1.3u tlead=100n tw=1u
.func tones(x) {{{tones}}}
* amplifier of gain -{gain}, dominant pole, buffer, second pole loaded by the input
Ea a 0 in 0 {neg_gain}
R1 a b 1k
C1 b 0 {c1}
Eb c 0 b 0 1
R2 c d 1k
C2 d 0 {c2}
* break between d and the amplifier's input
Vm d m 0
Bv m in v = (time >= tva && time < tva + tlead + tw) ? {vamp}*tones(time - tva) : 0
Bi 0 ni i = (time >= tia && time < tia + tlead + tw) ? {iamp}*tones(time - tia) : 0
Vmi ni in 0
Cin in 0 {cin}
.control
set num_threads=1
tran 0.05n 2.4u 0 0.05n
let vinj = v(m) - v(in)
wrdata data.txt v(in) i(vm) vinj i(vmi)
setplot new
compose plan values 200n 1.4u 1u {multiples}
let index = vector({nplan})
setscale index
wrdata plan.txt plan
.endc
.end
"""


def tone_sum(multiples, window=1e-6):
    return " + ".join(f"sin(2*pi*{m / window:g}*x + {math.pi * k * k / len(multiples):.4f})"
                      for k, m in enumerate(multiples))


def run_loop(tmp_path, gain=1000.0, c1=1.59e-9, c2=5e-12, cin=3e-12, vamp=0.5e-3,
             iamp=0.5e-6, multiples=TONES):
    text = DECK.format(tones=tone_sum(multiples), gain=gain, neg_gain=-gain, c1=c1, c2=c2,
                       cin=cin, vamp=vamp, iamp=iamp, nplan=3 + len(multiples),
                       multiples=" ".join(str(m) for m in multiples))
    (tmp_path / "loop.sp").write_text(text)
    print(f"loopgain test: ngspice on a loop of gain {gain:g}", flush=True)
    p = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=tmp_path, capture_output=True,
                       text=True, timeout=600)
    assert p.returncode == 0, p.stdout + p.stderr
    return loopgain.measure(str(tmp_path / "plan.txt"), str(tmp_path / "data.txt"))


def expected(gain, c1, c2, cin):
    """Crossover and phase margin of gain / ((1 + s R1 C1)(1 + s R2 (C2 + Cin)))."""
    p1, p2 = 1 / (1e3 * c1), 1 / (1e3 * (c2 + cin))
    mag = lambda w: gain / math.hypot(1, w / p1) / math.hypot(1, w / p2)
    lo, hi = 1e3, 1e12
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if mag(mid) > 1 else (lo, mid)
    w = math.sqrt(lo * hi)
    return w / 2 / math.pi, 180 - math.degrees(math.atan(w / p1) + math.atan(w / p2))


def test_known_loop(tmp_path):
    r = run_loop(tmp_path)
    fc, pm = expected(1000.0, 1.59e-9, 5e-12, 3e-12)
    assert r["ugf_hz"] == pytest.approx(fc, rel=0.03)
    assert r["pm_deg"] == pytest.approx(pm, abs=1.0)


def test_second_pole_moved(tmp_path):
    # a second pole twice as far sits 2 x lower in phase loss: catches a swapped
    # window or a factor of 2 in the load
    r = run_loop(tmp_path, c2=13e-12)
    fc, pm = expected(1000.0, 1.59e-9, 13e-12, 3e-12)
    assert r["pm_deg"] == pytest.approx(pm, abs=1.0)
    assert r["ugf_hz"] == pytest.approx(fc, rel=0.03)


def test_no_crossover_fails(tmp_path):
    with pytest.raises(loopgain.LoopError, match="lowest tone"):
        run_loop(tmp_path, gain=0.5)


def test_garbled_record_fails(tmp_path):
    (tmp_path / "plan.txt").write_text(" 0 2e-7\n 1 1.4e-6\n 2 1e-6\n 3 2\n 4 4\n")
    (tmp_path / "data.txt").write_text("0 1 0 2 0 3\n1e-9 nan 1e-9 2 1e-9 3\n")
    with pytest.raises(loopgain.LoopError):
        loopgain.measure(str(tmp_path / "plan.txt"), str(tmp_path / "data.txt"))


def test_plan_with_fractional_tone_fails(tmp_path):
    (tmp_path / "plan.txt").write_text(" 0 2e-7\n 1 1.4e-6\n 2 1e-6\n 3 2.5\n 4 4\n")
    with pytest.raises(loopgain.LoopError, match="whole multiples"):
        loopgain.read_plan(str(tmp_path / "plan.txt"))
