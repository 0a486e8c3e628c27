"""SFDR measurement on known tones"""
import math

import numpy as np
import pytest

from clearhold import spectrum
from clearhold.spectrum import RecordError, analyse, harmonic_bin

N, K = 64, 31


def record(tones, n=N, offset=0.3):
    """Sum of cosines: tones = [(bin, amplitude_v, phase_rad)]."""
    t = np.arange(n)
    x = np.full(n, offset)
    for b, a, ph in tones:
        x += a * np.cos(2 * np.pi * b * t / n + ph)
    return x


def test_aliased_harmonic_bins():
    # 2*31 = 62 -> 2; 3*31 = 93 -> 29; 4*31 = 124 -> 60 -> 4; 5*31 = 155 -> 27
    assert [harmonic_bin(h, K, N) for h in (2, 3, 4, 5)] == [2, 29, 4, 27]


@pytest.mark.parametrize("hd2,hd3", [(-70.0, -80.0), (-85.0, -66.0), (-62.5, -90.0)])
def test_known_spurs_read_back(hd2, hd3):
    a = 0.6
    x = record([(K, a, 0.4),
                (harmonic_bin(2, K, N), a * 10 ** (hd2 / 20), 1.1),
                (harmonic_bin(3, K, N), a * 10 ** (hd3 / 20), -0.7)])
    f = analyse(x, N, K)
    assert f["hd2_dbc"] == pytest.approx(hd2, abs=0.1)
    assert f["hd3_dbc"] == pytest.approx(hd3, abs=0.1)
    assert f["sfdr_dbc"] == pytest.approx(-max(hd2, hd3), abs=0.1)
    thd = 10 * math.log10(10 ** (hd2 / 10) + 10 ** (hd3 / 10))
    assert f["thd_dbc"] == pytest.approx(thd, abs=0.1)
    assert f["sndr_db"] == pytest.approx(-thd, abs=0.1)
    assert f["tone_amp_v"] == pytest.approx(a, rel=1e-9)


def test_non_harmonic_spur_sets_sfdr():
    a = 0.6
    x = record([(K, a, 0.0), (11, a * 10 ** (-64.0 / 20), 0.3),
                (harmonic_bin(3, K, N), a * 10 ** (-75.0 / 20), 0.0)])
    f = analyse(x, N, K)
    assert f["sfdr_dbc"] == pytest.approx(64.0, abs=0.1)
    assert f["spur_bin"] == 11


def test_refuses_wrong_length():
    with pytest.raises(RecordError, match="expected 64"):
        analyse(record([(K, 0.6, 0)], n=63), N, K)


def test_refuses_non_finite():
    x = record([(K, 0.6, 0)])
    x[17] = float("nan")
    with pytest.raises(RecordError, match="sample 17 is not finite"):
        analyse(x, N, K)


def test_refuses_non_coherent():
    t = np.arange(N)
    x = 0.6 * np.cos(2 * np.pi * 31.02 * t / N)
    with pytest.raises(RecordError, match="not coherent"):
        analyse(x, N, K)


def test_refuses_not_coprime():
    with pytest.raises(RecordError, match="coprime"):
        analyse(record([(16, 0.6, 0)]), N, 16)


def test_refuses_wrong_tone():
    with pytest.raises(RecordError, match="largest tone at bin 5"):
        analyse(record([(5, 0.6, 0)]), N, K)


def test_command_line(tmp_path, capsys):
    x = record([(K, 0.6, 0.2), (harmonic_bin(3, K, N), 0.6e-4, 0)])
    path = tmp_path / "held.txt"
    path.write_text("".join(f"{i} {v:.12e}\n" for i, v in enumerate(x)))
    assert spectrum.main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "sfdr_dbc = 80" in out


def test_command_line_garbled(tmp_path, capsys):
    path = tmp_path / "held.txt"
    path.write_text("0 0.1\n1 oops\n")
    assert spectrum.main([str(path)]) == 2
    assert "not a number" in capsys.readouterr().err
