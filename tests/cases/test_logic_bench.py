"""Logic bench tests"""
import os

import pytest

from clearhold import logic_bench
from clearhold.model_fit import FitError

# an ideal hold loop: no gain error, no offset, fast settling
PARAMETERS = {
    "vin_cm_v": 0.9, "source_ohm": 50, "cs_f": 1e-12,
    "ron_0": 100, "ron_1": 0, "ron_2": 0, "ron_3": 0,
    "hold_offset_v": 0, "hold_a1": 0, "hold_a3": 0, "hold_a5": 0,
    "tau_s": 4e-9, "slew_v_per_s": 100e6, "vcmo_v": 0.9,
    "ktc_noise_v": 0, "ota_noise_v": 0, "noise_seed": 1, "output_step_s": 0.5e-9,
}


def write_parameters(folder, changes=None):
    path = os.path.join(folder, "params.txt")
    with open(path, "w") as f:
        for name, value in dict(PARAMETERS, **(changes or {})).items():
            f.write(f"{name} {value}\n")
    return path


def delays(folder, lead_ns):
    """An SDF giving every cell 0.1 ns, and the lead cells lead_ns between them."""
    cells = {"sky130_fd_sc_hd__inv_1": ["clock_invert", "clock_restore"],
             "sky130_fd_sc_hd__nor2_1": ["track_gate", "hold_gate"],
             "sky130_fd_sc_hd__inv_2": ["early_invert", "track_invert", "hold_invert"],
             "sky130_fd_sc_hd__inv_4": ["early_drive", "track_complement", "track_drive",
                                        "hold_complement", "hold_drive"],
             "sky130_fd_sc_hd__dlygate4sd3_1": ["lead_long", "gap_first", "gap_second", "back_long"],
             "sky130_fd_sc_hd__dlygate4sd1_1": ["lead_short", "gap_last", "back_short"]}
    text = ['(DELAYFILE (SDFVERSION "3.0") (DESIGN "clkgen") (TIMESCALE 1ns)']
    for kind, names in cells.items():
        for name in names:
            delay = {"lead_long": lead_ns / 2, "lead_short": lead_ns / 2}.get(name, 0.1)
            if name.startswith(("gap_", "back_")):
                delay = 0.7
            out = "X" if "dlygate" in kind else "Y"
            pins = ["A", "B"] if "nor2" in kind else ["A"]
            paths = " ".join(f"(IOPATH {pin} {out} ({delay}:{delay}:{delay}) ({delay}:{delay}:{delay}))"
                             for pin in pins)
            text.append(f'(CELL (CELLTYPE "{kind}") (INSTANCE {name}) (DELAY (ABSOLUTE {paths})))')
    text.append(")")
    path = os.path.join(folder, "delays.sdf")
    with open(path, "w") as f:
        f.write("\n".join(text))
    return path


def run(folder, top, sdf, changes=None):
    vvp = logic_bench.compile_bench(str(folder), top, [os.path.join(
        logic_bench.ROOT, "benches", "logic", top + ".sv")])
    figure = logic_bench.BENCHES[top]
    return logic_bench.run_bench(str(folder), vvp, top, write_parameters(str(folder), changes),
                                 sdf, figure)


def test_clean_phases_and_an_ideal_loop_pass(tmp_path):
    figures = run(tmp_path, "clkgen_tb", delays(str(tmp_path), 1.0))
    assert figures["failures"] == 0
    assert figures["lead_min_ns"] == pytest.approx(1.0 + 0.1 - 0.1, abs=0.05)


def test_a_lead_below_its_window_fails(tmp_path):
    figures = run(tmp_path, "clkgen_tb", delays(str(tmp_path), 0.2))
    assert figures["failures"] > 0


def test_a_gain_error_of_two_lsb_fails_the_held_samples(tmp_path):
    figures = run(tmp_path, "clkgen_tb", delays(str(tmp_path), 1.0), {"hold_a1": -0.004})
    assert figures["failures"] > 0


def test_the_reset_test_finds_every_output_known(tmp_path):
    figures = run(tmp_path, "clkgen_reset_tb", delays(str(tmp_path), 1.0))
    assert figures["unknown_outputs"] == 0


def test_an_sdf_that_does_not_annotate_fails(tmp_path):
    missing = os.path.join(str(tmp_path), "none.sdf")
    with pytest.raises(FitError):
        run(tmp_path, "clkgen_tb", missing)
