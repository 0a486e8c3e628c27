"""OTA bench: operating-point check"""
import os
import subprocess

import pytest

from clearhold import kit

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
BENCH = os.path.join(ROOT, "benches", "ota_dc.sp")
OTA = os.path.join(ROOT, "blocks", "ota.spice")
BIAS = os.path.join(ROOT, "blocks", "bias.spice")
RUN = os.path.join(ROOT, "build", "gp", "test_bench")


def run(text, name):
    os.makedirs(RUN, exist_ok=True)
    title, body = text.split("\n", 1)
    deck = os.path.join(RUN, name + ".sp")
    with open(deck, "w") as f:
        f.write(title + "\n" + kit.header("tt") + open(OTA).read() + open(BIAS).read() + body)
    p = subprocess.run(["ngspice", "-b", deck], cwd=RUN, capture_output=True, text=True)
    return p.returncode, p.stdout + p.stderr


def figure(out, name):
    for line in out.splitlines():
        if line.startswith(name + " = "):
            return float(line.split("=")[1])
    return None


def test_bench_reports_at_tt():
    """The operating point agrees with the transient, so the gain is reported."""
    rc, out = run(open(BENCH).read(), "plain")
    assert rc == 0, out[-2000:]
    assert figure(out, "op_error_mv") is not None and figure(out, "op_error_mv") < 5
    assert figure(out, "gain_db") > 62
    assert figure(out, "pm_deg") > 60
    assert 100 < figure(out, "idd_ua") < 472      # 0.85 mW at 1.8 V


def test_bench_refuses_when_transient_leaves_the_operating_point():
    """A current that appears only in the transient (20 uA into outp after 50 ns)
    moves the output away from the operating point, so the bench must fail."""
    text = open(BENCH).read().replace(
        "CLp outp 0 2.55p", "CLp outp 0 2.55p\nIkick 0 outp pwl(0 0 50n 0 51n 20u)")
    assert "Ikick" in text
    rc, out = run(text, "kicked")
    assert rc != 0
    assert "error: the operating point differs" in out
    assert figure(out, "gain_db") is None
    assert figure(out, "op_error_mv") > 5
