"""clearhold.budgets: a budget met passes; out of bounds, missing or garbled fails."""
import os

from clearhold import budgets


def write_logs(root, values):
    for bench, corners in values.items():
        for corner, figs in corners.items():
            d = os.path.join(root, bench, "spec", bench, corner)
            os.makedirs(d, exist_ok=True)
            with open(os.path.join(d, "run.log"), "w") as f:
                f.write("Circuit: test\n")
                for k, v in figs.items():
                    f.write(f"{k} = {v}\n")


GOOD = {
    "clkgen": {"delay_ns": 3.2, "gap_ns": 1.8, "lead_ns": 0.9, "gap2_ns": 0.9},
    "dac": {"worst_step_lsb": 0.05, "mono": 1},
    "bootsw": {"stress_over_vdd_v": 0.07},
    "bias": {"kick_vcmi_mv": 2.1, "kick_vcmo_mv": 3.5, "bias_mw": 0.19},
}


def every_corner(figs_of_bench):
    return {b: {c: dict(f) for c in budgets.CORNERS} for b, f in figs_of_bench.items()}


def test_all_met(tmp_path):
    write_logs(str(tmp_path), every_corner(GOOD))
    rows, failed = budgets.check(str(tmp_path))
    assert failed == 0 and rows


def test_out_of_bounds_fails(tmp_path):
    vals = every_corner(GOOD)
    vals["clkgen"]["ss_cold"]["lead_ns"] = 1.6
    write_logs(str(tmp_path), vals)
    rows, failed = budgets.check(str(tmp_path))
    assert failed == 1
    assert any(r[0] == "clkgen" and r[1] == "ss_cold" and r[4] == "FAIL" for r in rows)


def test_missing_figure_and_run_fail(tmp_path):
    vals = every_corner(GOOD)
    del vals["dac"]["tt"]["mono"]
    del vals["bias"]["ff_hot"]
    write_logs(str(tmp_path), vals)
    rows, failed = budgets.check(str(tmp_path))
    assert failed == 1 + 2      # mono missing at tt; ff_hot's two kicks: no run
    assert budgets.main([str(tmp_path)]) == 1


def test_garbled_value_fails(tmp_path):
    vals = every_corner(GOOD)
    vals["bootsw"]["tt"]["stress_over_vdd_v"] = "nan"
    write_logs(str(tmp_path), vals)
    _, failed = budgets.check(str(tmp_path))
    assert failed == 1
