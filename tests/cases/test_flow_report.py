"""Flow report on written reports with known figures"""
import importlib.util
import os
import subprocess
import sys

import pytest

from clearhold import flow_report

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 7.
[INFO DRT-0199]   Number of violations = {drc}.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 4 pin violations.
[INFO ANT-0002] Found {antennas} net violations.
[INFO ANT-0001] Found {antennas} pin violations.
"""

DRC_ENTRY = """violation type: Short
\tsrcs: net1 net2
\tbbox = ( 1.0, 2.0 ) - ( 1.1, 2.1 ) on Layer met1
"""

SLACKS = {
    ("slow", "hold"): {"p1": 5.36, "p1b": 5.35, "p1e": 7.2, "p2": 1.2, "p2b": 1.6},
    ("slow", "track"): {"p1": 2.7, "p1b": 3.1, "p1e": 4.7, "p2": 7.1, "p2b": 7.1},
    ("fast", "hold"): {"p1": 6.9, "p1b": 6.9, "p1e": 7.6, "p2": 5.9, "p2b": 6.0},
    ("fast", "track"): {"p1": 6.3, "p1b": 6.4, "p1e": 6.8, "p2": 7.6, "p2b": 7.6},
}


def timing_log(slacks):
    lines = ["Startpoint: clk (input port)", "   0.00    0.00 v clk (in)"]
    for port, slack in slacks.items():
        lines.append(f"{port}_arrival_ns = {8 - slack:.6f}")
        lines.append(f"{port}_slack_ns = {slack:.6f}")
    return "\n".join(lines) + "\n"


def write_work(base, drc=0, antennas=0, slacks=SLACKS):
    reports = base / "reports" / flow_report.STAGE
    logs = base / "logs" / flow_report.STAGE
    timing = base / "timing"
    for folder in (reports, logs, timing):
        folder.mkdir(parents=True, exist_ok=True)
    (logs / "5_2_route.log").write_text(ROUTE_LOG.format(drc=drc, antennas=antennas))
    (reports / "5_route_drc.rpt").write_text(DRC_ENTRY * drc)
    (reports / "drt_antennas.log").write_text("")
    for (corner, edge), values in slacks.items():
        (timing / f"{corner}-{edge}.log").write_text(timing_log(values))
    return base


def test_known_reports(tmp_path):
    print("flow report: a clean block with known slacks")
    result, worst = flow_report.figures(str(write_work(tmp_path)))
    assert result["violations"] == 0
    assert result["slack_slow_ns"] == pytest.approx(1.2)
    assert result["slack_fast_ns"] == pytest.approx(5.9)
    assert result["slack_slow_track_ns"] == pytest.approx(2.7)
    assert worst["slow"] == "hold edge, clk to p2"
    assert worst["fast"] == "hold edge, clk to p2"


def test_violations_add_up(tmp_path):
    print("flow report: two routing and one antenna violation")
    result, _ = flow_report.figures(str(write_work(tmp_path, drc=2, antennas=1)))
    assert (result["drc_violations"], result["antenna_violations"]) == (2, 1)
    assert result["violations"] == 3


@pytest.mark.parametrize("order", ["hold_worse", "track_worse"])
def test_worst_edge_in_both_orders(tmp_path, order):
    print(f"flow report: worst slack on either edge ({order})")
    slacks = {key: dict(values) for key, values in SLACKS.items()}
    if order == "hold_worse":
        slacks[("fast", "hold")]["p1e"] = -0.3
        slacks[("fast", "track")]["p2"] = 0.4
        expected, where = -0.3, "hold edge, clk to p1e"
    else:
        slacks[("fast", "hold")]["p1e"] = 0.4
        slacks[("fast", "track")]["p2"] = -0.3
        expected, where = -0.3, "track edge, clk to p2"
    result, worst = flow_report.figures(str(write_work(tmp_path, slacks=slacks)))
    assert result["slack_fast_ns"] == pytest.approx(expected)
    assert worst["fast"] == where
    assert result["slack_slow_ns"] == pytest.approx(1.2)


def test_missing_timing_report_fails(tmp_path):
    print("flow report: a corner's timing report is missing")
    work = write_work(tmp_path)
    os.remove(work / "timing" / "fast-track.log")
    with pytest.raises(flow_report.ReportError, match="missing"):
        flow_report.figures(str(work))


def test_missing_phase_fails(tmp_path):
    print("flow report: a timing report without p2b")
    work = write_work(tmp_path)
    log = work / "timing" / "slow-hold.log"
    log.write_text("".join(line for line in log.read_text().splitlines(keepends=True)
                           if not line.startswith("p2b_")))
    with pytest.raises(flow_report.ReportError, match="p2b"):
        flow_report.figures(str(work))


def test_garbled_slack_fails(tmp_path):
    print("flow report: a slack that is no number")
    work = write_work(tmp_path)
    log = work / "timing" / "slow-track.log"
    log.write_text(log.read_text().replace("p1_slack_ns = 2.700000", "p1_slack_ns = nan ns"))
    with pytest.raises(flow_report.ReportError, match="p1"):
        flow_report.figures(str(work))


def test_timer_loop_cut_fails(tmp_path):
    print("flow report: the timer cut the phase loop itself")
    work = write_work(tmp_path)
    log = work / "timing" / "fast-hold.log"
    log.write_text("hold_gate B Y loop\n" + log.read_text())
    with pytest.raises(flow_report.ReportError, match="loop"):
        flow_report.figures(str(work))


def test_timer_error_fails(tmp_path):
    print("flow report: the timer stopped on an error")
    work = write_work(tmp_path)
    log = work / "timing" / "fast-track.log"
    log.write_text(log.read_text() + "Error: cannot read file x.lib.\n")
    with pytest.raises(flow_report.ReportError, match="Error"):
        flow_report.figures(str(work))


def test_drc_report_against_log_fails(tmp_path):
    print("flow report: the DRC report and the router's log disagree")
    work = write_work(tmp_path, drc=2)
    (work / "reports" / flow_report.STAGE / "5_route_drc.rpt").write_text(DRC_ENTRY)
    with pytest.raises(flow_report.ReportError, match="disagree|lists"):
        flow_report.figures(str(work))


def test_missing_antenna_count_fails(tmp_path):
    print("flow report: the router's log holds no antenna count")
    work = write_work(tmp_path)
    log = work / "logs" / flow_report.STAGE / "5_2_route.log"
    log.write_text("[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(flow_report.ReportError, match="ANT-0002"):
        flow_report.figures(str(work))


def test_command_exits_nonzero_on_missing_work(tmp_path):
    print("flow report: the command on an empty folder")
    run = subprocess.run([sys.executable, "-m", "clearhold.flow_report", "--work", str(tmp_path)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert "violations =" not in run.stdout


def test_command_prints_figures(tmp_path):
    print("flow report: the command on a clean block")
    work = write_work(tmp_path)
    run = subprocess.run([sys.executable, "-m", "clearhold.flow_report", "--work", str(work)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert "violations = 0" in lines
    assert "slack_slow_ns = 1.2" in lines
    assert "slack_fast_ns = 5.9" in lines


def load_merge():
    spec = importlib.util.spec_from_file_location("merge_sdf", os.path.join(ROOT, "flow", "merge_sdf.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def sdf(gate_b, buffer_a, wire):
    wire_line = f"    (INTERCONNECT buf/X gate/B ({wire}:{wire}:{wire}) ({wire}:{wire}:{wire}))\n"
    return ("(DELAYFILE\n (SDFVERSION \"3.0\")\n (VOLTAGE 1.800::1.800)\n"
            " (CELL\n  (CELLTYPE \"top\")\n  (INSTANCE)\n  (DELAY\n   (ABSOLUTE\n"
            "    (INTERCONNECT clk buf/A (0.0:0.0:0.0) (0.0:0.0:0.0))\n"
            + (wire_line if wire else "") +
            "   )\n  )\n )\n"
            " (CELL\n  (CELLTYPE \"nor2\")\n  (INSTANCE gate)\n  (DELAY\n   (ABSOLUTE\n"
            "    (IOPATH A Y (0.2:0.2:0.2) (0.1:0.1:0.1))\n"
            f"    (IOPATH B Y ({gate_b}:{gate_b}:{gate_b}) ({gate_b}:{gate_b}:{gate_b}))\n"
            "   )\n  )\n )\n"
            " (CELL\n  (CELLTYPE \"buf\")\n  (INSTANCE buf)\n  (DELAY\n   (ABSOLUTE\n"
            f"    (IOPATH A X ({buffer_a}:{buffer_a}:{buffer_a}) ({buffer_a}:{buffer_a}:{buffer_a}))\n"
            "   )\n  )\n )\n)\n")


def test_sdf_merge_takes_the_named_parts():
    print("SDF merge: the cut half's gate, buffer and wire come from the other half")
    merge_sdf = load_merge()
    cut, whole = sdf(0.0, 0.3, None), sdf(0.25, 0.5, 0.002)
    merged = merge_sdf.merge(cut, whole, ["gate", "buf"], ["gate/B"])
    assert "(IOPATH B Y (0.25:0.25:0.25)" in merged
    assert "(IOPATH A X (0.5:0.5:0.5)" in merged
    assert "(INTERCONNECT buf/X gate/B (0.002" in merged
    assert "(VOLTAGE 1.800:1.800:1.800)" in merged
    assert merged.rstrip().endswith(")") and merged.count("(CELL\n") == 3
    assert merge_sdf.zero_paths(merged) == []


def test_sdf_merge_refuses_a_zero_arc():
    print("SDF merge: a NOR arc that the timer left at zero is found")
    merge_sdf = load_merge()
    merged = merge_sdf.merge(sdf(0.0, 0.3, None), sdf(0.0, 0.5, 0.002), ["buf"], ["gate/B"])
    assert merge_sdf.zero_paths(merged) == ["(IOPATH B Y (0.0:0.0:0.0) (0.0:0.0:0.0))"]


def test_sdf_merge_refuses_a_missing_cell():
    print("SDF merge: a cell that is not in the SDF")
    merge_sdf = load_merge()
    with pytest.raises(ValueError, match="no cell"):
        merge_sdf.merge(sdf(0.0, 0.3, None), sdf(0.25, 0.5, 0.002), ["track_gate"], [])
