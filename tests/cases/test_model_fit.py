"""Known-answer tests of the model's block fits (clearhold.model_fit)."""
import math

import numpy as np
import pytest

from clearhold import model_bench, model_fit
from clearhold.model_fit import FitError


def held_for(inputs, offset, a1, a3, a5):
    """Held levels that solve y = x + offset + a1 y + a3 y^3 + a5 y^5."""
    held = []
    for x in inputs:
        y = x
        for _ in range(50):
            f = y - a1 * y - a3 * y ** 3 - a5 * y ** 5 - x - offset
            y -= f / (1 - a1 - 3 * a3 * y ** 2 - 5 * a5 * y ** 4)
        held.append(y)
    return np.array(held)


@pytest.mark.parametrize("offset,a1,a3,a5", [(-35e-6, -7e-4, -8e-5, -1.2e-4),
                                             (2e-3, -3e-3, 4e-4, 0.0)])
def test_transfer_fit_reads_back_known_terms(offset, a1, a3, a5):
    print(f"transfer fit: offset {offset}, a1 {a1}, a3 {a3}, a5 {a5}")
    inputs = np.linspace(-0.6, 0.6, 11)
    fit = model_fit.transfer_fit(inputs, held_for(inputs, offset, a1, a3, a5))
    assert fit["offset"] == pytest.approx(offset, abs=1e-9)
    assert fit["a1"] == pytest.approx(a1, abs=1e-9)
    assert fit["a3"] == pytest.approx(a3, abs=1e-8)
    assert fit["a5"] == pytest.approx(a5, abs=1e-7)
    assert fit["residual_v"] < 1e-10


def test_transfer_fit_keeps_the_sign_of_the_gain_error():
    inputs = np.linspace(-0.6, 0.6, 11)
    low = model_fit.transfer_fit(inputs, held_for(inputs, 0, -1e-3, 0, 0))
    high = model_fit.transfer_fit(inputs, held_for(inputs, 0, 1e-3, 0, 0))
    assert low["a1"] < 0 < high["a1"]


def test_transfer_fit_refuses_garbled_input():
    inputs = np.linspace(-0.6, 0.6, 11)
    held = held_for(inputs, 0, -1e-3, 0, 0)
    held[4] = float("nan")
    with pytest.raises(FitError, match="not finite"):
        model_fit.transfer_fit(inputs, held)
    with pytest.raises(FitError, match="levels cannot fit"):
        model_fit.transfer_fit(inputs[:4], held[:4])
    with pytest.raises(FitError, match="do not span"):
        model_fit.transfer_fit(inputs, np.full(11, 0.1))


def test_fourier_coefficient_on_an_uneven_grid():
    rng = np.random.default_rng(3)
    t = np.sort(np.concatenate(([0.0, 100e-9], rng.uniform(0, 100e-9, 4000))))
    x = 0.9 + 0.03 * np.cos(2 * math.pi * 100e6 * t + 0.7)
    c = model_fit.fourier_coefficient(t, x, 100e6, 20e-9, 70e-9)
    assert abs(c) == pytest.approx(0.03, rel=1e-3)
    assert np.angle(c) == pytest.approx(0.7, abs=2e-3)


def test_impedance_of_a_known_resistor_and_capacitor():
    # v = i (R + 1/(j w C)) for a current tone i
    r, cap, f = 280.0, 1.2e-12, 100e6
    w = 2 * math.pi * f
    z = r + 1 / (1j * w * cap)
    t = np.linspace(0, 100e-9, 20001)
    i = 2e-5 * np.cos(w * t)
    v = 0.9 + abs(z) * 2e-5 * np.cos(w * t + np.angle(z))
    ratio = (model_fit.fourier_coefficient(t, v, f, 30e-9, 80e-9) /
             model_fit.fourier_coefficient(t, i, f, 30e-9, 80e-9))
    assert ratio.real == pytest.approx(r, rel=1e-3)
    assert -1 / (w * ratio.imag) == pytest.approx(cap, rel=1e-4)


def test_fourier_refuses_a_window_outside_the_record():
    t = np.linspace(0, 50e-9, 100)
    with pytest.raises(FitError, match="outside"):
        model_fit.fourier_coefficient(t, np.sin(t), 100e6, 20e-9, 70e-9)


def clamped_step(t, final, slew, tau, jump=0.0):
    """dy/dt = clamp((final - y)/tau, -slew, slew) from y = jump, stepped finely,
    after 1 ns at 0 (the jump stands for the charge shared at the flip)."""
    y = np.zeros_like(t)
    for k in range(1, len(t)):
        if t[k] < 1e-9:
            continue
        last = y[k - 1] if t[k - 1] >= 1e-9 else jump
        rate = np.clip((final - last) / tau, -slew, slew)
        y[k] = last + rate * (t[k] - t[k - 1])
    return y


@pytest.mark.parametrize("final,jump", [(0.6, 0.0), (-0.6, 0.0), (0.6, 0.08), (-0.6, -0.08)])
def test_step_figures_read_back_slew_and_tau(final, jump):
    slew, tau = 40e6, 5e-9
    t = np.linspace(0, 90e-9, 90001)
    y = clamped_step(t, final, slew, tau, jump)
    got_slew, got_tau = model_fit.step_figures(t, y, 0, 90e-9, y[-1])
    print(f"step to {final} V from {jump} V: slew {got_slew:.4g} V/s, tau {got_tau:.4g} s")
    assert got_slew == pytest.approx(slew, rel=1e-3)
    assert got_tau == pytest.approx(tau, rel=1e-2)


def test_step_figures_tell_two_time_constants_apart():
    t = np.linspace(0, 90e-9, 90001)
    fast = model_fit.step_figures(t, clamped_step(t, 0.6, 40e6, 2.5e-9), 0, 90e-9, 0.6)[1]
    slow = model_fit.step_figures(t, clamped_step(t, 0.6, 40e6, 5e-9), 0, 90e-9, 0.6)[1]
    assert slow / fast == pytest.approx(2, rel=2e-2)


def test_step_figures_keep_tau_under_a_slow_small_recovery():
    # a 1.5 mV error that lingers 40-70 ns (a common-mode recovery) under the tail
    t = np.linspace(0, 90e-9, 90001)
    y = clamped_step(t, 0.6, 40e6, 5e-9)
    y -= 1.5e-3 * np.exp(-((t - 55e-9) / 15e-9) ** 2)
    got_tau = model_fit.step_figures(t, y, 0, 90e-9, y[-1])[1]
    assert got_tau == pytest.approx(5e-9, rel=3e-2)


def test_step_figures_refuse_a_flat_record():
    t = np.linspace(0, 90e-9, 1000)
    with pytest.raises(FitError, match="no slew or tail"):
        model_fit.step_figures(t, np.zeros_like(t), 0, 90e-9, 0.0)


def test_track_fit_maps_the_differential_lag_onto_each_side():
    # the sides' average time constant at level L: 0.4 ns - 2e-10 L + 3e-10 L^2
    levels = np.linspace(-0.6, 0.6, 11)
    lag = 1.5e-9 - (0.4e-9 - 2e-10 * levels + 3e-10 * levels ** 2)
    tau = model_fit.track_fit(levels, lag, 0.41e-9)
    # a side at excursion x sits at L = 2x
    assert tau[0] == pytest.approx(0.41e-9, rel=1e-9)
    assert tau[1] == pytest.approx(-4e-10, rel=1e-6)
    assert tau[2] == pytest.approx(12e-10, rel=1e-6)
    assert abs(tau[3]) < 1e-16


def test_polynomial_fit_reads_back_and_refuses_few_points():
    x = np.linspace(-0.3, 0.3, 9)
    coef = model_fit.polynomial_fit(x, 280 + 90 * x - 300 * x ** 2, 2)
    assert list(coef) == pytest.approx([280, 90, -300], abs=1e-9)
    with pytest.raises(FitError):
        model_fit.polynomial_fit(x[:3], x[:3], 2)


def test_ktc_noise_of_a_known_capacitor():
    # kT/(beta Cs) at 27 C, beta 0.75, Cs 1 pF: 74.3 uV
    assert model_fit.ktc_noise(27, 1e-12, 0.75) == pytest.approx(74.34e-6, rel=1e-3)
    with pytest.raises(FitError):
        model_fit.ktc_noise(27, 1e-12, 0.0)


def test_x_wiring_counts_only_x_and_the_ota_input(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt th_core vinp xp xop ap\n"
                       "Cw1 ap xp 48f\nCw2 xp vss 19f\nCw3 xop xota_tail 13.8f\n"
                       "Cw4 xp xop 2f\nCw5 xn vss 20f\n.ends th_core\n"
                       ".subckt other xp vss\nCw9 xp vss 1p\n.ends other\n")
    assert model_fit.x_wiring(str(netlist)) == pytest.approx(32.8e-15, rel=1e-9)


def test_read_columns_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(FitError, match="was not written"):
        model_fit.read_columns(str(tmp_path / "none.txt"), ["v(outp)"])
    path = tmp_path / "bad.txt"
    path.write_text("time v(outp)\n0 0.1\n1e-9 nan\n")
    with pytest.raises(FitError, match="not finite"):
        model_fit.read_columns(str(path), ["v(outp)"])
    with pytest.raises(FitError, match="no column"):
        model_fit.read_columns(str(path), ["v(outn)"])


def test_bench_settings_come_from_the_sfdr_deck_and_the_stimulus():
    s = model_fit.bench_settings()
    print(s)
    assert s["period_s"] == pytest.approx(200e-9)
    assert s["clock_rise_s"] == pytest.approx(0.5e-9)
    assert s["clock_fall_s"] == pytest.approx(100.5e-9)
    assert s["read_s"] == pytest.approx(190.5e-9)
    assert (s["points"], s["bin"], s["warm"]) == (64, 31, 10)
    assert s["amplitude_v"] == pytest.approx(0.3)
    assert s["source_ohm"] == pytest.approx(50)


def test_long_record_bin_is_coprime_and_near_the_sfdr_tone():
    b = model_bench.long_bin({"bin": 31, "points": 64})
    assert b == 495
    assert math.gcd(b, 1024) == 1


def test_staircase_reads_each_level_on_both_slopes_after_its_opposite():
    settings = model_fit.bench_settings()
    text, reads = model_fit.staircase(1.8, settings)
    print(f"staircase: {len(reads)} readings")
    seen = {(level, sign) for _, level, sign in reads}
    levels = sorted({level for level, _ in seen})
    assert len(levels) == 2 * model_fit.MAGNITUDES - 1
    assert all((level, sign) in seen for level in levels for sign in (1, -1))
    # the period before a reading sits at the opposite level and slope
    plan = {i: (level, sign) for i, level, sign in reads}
    for i, level, sign in reads:
        if i - 1 in plan:
            assert plan[i - 1] == (-level, -sign)
    assert ".tran" in text and "Vdcp" in text and "Vdcn" in text


@pytest.mark.parametrize("final", [0.6, -0.6, 0.05, -0.3])
def test_settled_level_undoes_the_hold(final):
    for slew, tau in ((40e6, 4.6e-9), (9.8e6, 8.7e-9)):
        held = model_fit.hold_level(final, 87.5e-9, slew, tau)
        assert model_fit.settled_level(held, 87.5e-9, slew, tau) == pytest.approx(final, abs=1e-13)


def test_hold_level_slews_then_settles():
    # 0.6 V at 10 V/us, tau 10 ns: slewing for 50 ns, then 0.1 V exp(-t/10 ns)
    assert model_fit.hold_level(0.6, 30e-9, 10e6, 10e-9) == pytest.approx(0.3, rel=1e-12)
    assert model_fit.hold_level(-0.6, 70e-9, 10e6, 10e-9) == pytest.approx(
        -0.6 + 0.1 * math.exp(-2), rel=1e-12)
    with pytest.raises(FitError, match="cannot reach"):
        model_fit.settled_level(0.9, 87.5e-9, 10e6, 10e-9)


def test_signoff_run_reads_the_environment():
    given = model_fit.signoff_run({"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice",
                                   "SIGNOFF_DIR": "/tmp/run", "SIGNOFF_CORNER": "ss_cold",
                                   "SIGNOFF_VDD": "1.62", "SIGNOFF_TEMP": "-40"})
    assert (given["corner"], given["vdd"], given["temp"]) == ("ss_cold", 1.62, -40.0)


def test_signoff_run_refuses_a_missing_or_garbled_environment():
    whole = {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": "d",
             "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}
    with pytest.raises(model_fit.FitError, match="SIGNOFF_NETLIST"):
        model_fit.signoff_run({k: v for k, v in whole.items() if k != "SIGNOFF_NETLIST"})
    with pytest.raises(model_fit.FitError, match="numbers"):
        model_fit.signoff_run(dict(whole, SIGNOFF_VDD="1.8V"))
