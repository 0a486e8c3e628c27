"""Known-answer runs of the SystemVerilog model in Icarus (model/*.sv)."""
import math

import numpy as np
import pytest

from clearhold import model_bench, model_fit, spectrum
from clearhold.model_fit import FitError

SETTINGS = {"period_s": 200e-9, "clock_rise_s": 0.5e-9, "clock_fall_s": 100.5e-9,
            "read_s": 190.5e-9, "warm": 10, "amplitude_v": 0.3}
P2_DELAY = 4.5e-9

IDEAL = {
    "vin_cm_v": 0.9, "source_ohm": 50.0, "cs_f": 1e-12,
    "ron_0": 250.0, "ron_1": 0.0, "ron_2": 0.0, "ron_3": 0.0,
    "hold_offset_v": 0.0, "hold_a1": 0.0, "hold_a3": 0.0, "hold_a5": 0.0,
    "tau_s": 5e-9, "slew_v_per_s": 40e6, "vcmo_v": 0.9,
    "ktc_noise_v": 0.0, "ota_noise_v": 0.0, "noise_seed": 1, "output_step_s": 0.5e-9,
    "clock_p1e_fall_s": 2.2e-9, "clock_p1_fall_s": 3.0e-9, "clock_p2_rise_s": P2_DELAY,
    "clock_p2_fall_s": 1.5e-9, "clock_p1e_rise_s": 3.0e-9, "clock_p1_rise_s": 3.4e-9,
}


@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    run = tmp_path_factory.mktemp("model")
    print(f"compiling the model in {run}")
    return str(run), model_bench.compile_model(str(run))


def record(vvp, name, points=64, tone_bin=31, amplitude=0.3, **changes):
    run, image = vvp
    path = f"{run}/{name}_params.txt"
    model_bench.write_parameters(path, dict(IDEAL, **changes), f"test {name}")
    settings = dict(SETTINGS, amplitude_v=amplitude)
    held = model_bench.run_model(run, image, path, name, points, tone_bin, settings)
    print(f"{name}: {points} samples, first {held[0]:+.9f} V")
    return np.array(held)


def test_dc_offset_is_held_exactly(vvp):
    # y = offset + a1 y with no input: y = offset / (1 - a1), less the tail
    # of tau left at the read instant
    held = record(vvp, "dc", amplitude=0.0, hold_offset_v=1e-3, hold_a1=-1e-3)
    final = 1e-3 / 1.001
    expected = final * (1 - math.exp(-(90e-9 - P2_DELAY) / 5e-9))
    assert held == pytest.approx(np.full(64, expected), abs=1e-15)


def test_ideal_tone_has_no_spur(vvp):
    # tracking through (50 + 2000) ohm and 1 pF: |H| = 1/sqrt(1 + (w tau)^2)
    held = record(vvp, "ideal", ron_0=2000.0)
    f = spectrum.analyse(held, 64, 31)
    w = 2 * math.pi * 31 / 64 * 5e6
    assert f["tone_amp_v"] == pytest.approx(0.6 / math.hypot(1, w * 2050e-12), rel=1e-5)
    assert f["sfdr_dbc"] > 140


def test_cubic_transfer_gives_its_third_harmonic(vvp):
    # y = x + a3 y^3, so HD3 = a3 A^2 / 4 at differential amplitude A = 0.6 V
    a3 = 3e-3
    f = spectrum.analyse(record(vvp, "cubic", hold_a3=a3), 64, 31)
    expected = 20 * math.log10(a3 * 0.36 / 4)
    assert f["hd3_dbc"] == pytest.approx(expected, abs=0.05)
    assert f["hd2_dbc"] < -140


def test_switch_slope_gives_the_second_harmonic_of_the_lag(vvp):
    # both sides see the same x = L/2, so the differential lag is
    # tau0 + ron_1 Cs L / 2, and HD2 = A w ron_1 Cs / 4
    ron_1 = 1000.0
    f = spectrum.analyse(record(vvp, "slope", ron_1=ron_1), 64, 31)
    w = 2 * math.pi * 31 / 64 * 5e6
    expected = 20 * math.log10(0.6 * w * ron_1 * 1e-12 / 4)
    assert f["hd2_dbc"] == pytest.approx(expected, abs=0.1)


def test_slew_limits_the_held_level(vvp):
    # a 0.5 V final level at 1 V/us is still slewing at the read instant,
    # which is 90 ns - P2_DELAY after the hold edge
    held = record(vvp, "slew", amplitude=0.0, hold_offset_v=0.5, slew_v_per_s=1e6)
    assert held == pytest.approx(np.full(64, 1e6 * (90e-9 - P2_DELAY)), rel=1e-6)
    held = record(vvp, "slew_negative", amplitude=0.0, hold_offset_v=-0.5, slew_v_per_s=1e6)
    assert held == pytest.approx(np.full(64, -1e6 * (90e-9 - P2_DELAY)), rel=1e-6)


def test_first_order_tail_after_the_slew(vvp):
    # 0.2 V at 4 V/us with tau 20 ns: slewing until the error is slew tau,
    # then the error left at the read instant is slew tau exp(-(t - t_slew)/tau)
    tau, slew, final = 20e-9, 4e6, 0.2
    held = record(vvp, "tail", amplitude=0.0, hold_offset_v=final, tau_s=tau,
                  slew_v_per_s=slew)
    elapsed = 90e-9 - P2_DELAY
    t_slew = (final - slew * tau) / slew
    expected = final - slew * tau * math.exp(-(elapsed - t_slew) / tau)
    assert held == pytest.approx(np.full(64, expected), rel=1e-9)
    # the fit's own copy of the hold agrees
    assert model_fit.hold_level(final, elapsed, slew, tau) == pytest.approx(expected, rel=1e-12)


def test_noise_has_its_rms(vvp):
    ktc, ota = 80e-6, 100e-6
    held = record(vvp, "noise", points=256, tone_bin=1, amplitude=0.0,
                  ktc_noise_v=ktc, ota_noise_v=ota)
    expected = math.sqrt(2 * ktc ** 2 + ota ** 2)
    print(f"noise: rms {np.std(held) * 1e6:.1f} uV against {expected * 1e6:.1f} uV")
    assert np.std(held) == pytest.approx(expected, rel=0.15)


def test_missing_parameter_stops_the_model(vvp):
    run, image = vvp
    path = f"{run}/missing_params.txt"
    parameters = dict(IDEAL)
    del parameters["tau_s"]
    model_bench.write_parameters(path, parameters, "test missing")
    with pytest.raises(FitError, match="tau_s"):
        model_bench.run_model(run, image, path, "missing", 64, 31, SETTINGS)


def test_overlapping_clock_delays_stop_the_model(vvp):
    run, image = vvp
    path = f"{run}/overlap_params.txt"
    model_bench.write_parameters(path, dict(IDEAL, clock_p2_rise_s=1e-9), "test overlap")
    with pytest.raises(FitError, match="overlap"):
        model_bench.run_model(run, image, path, "overlap", 64, 31, SETTINGS)
