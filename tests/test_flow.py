import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import flow  # noqa: E402

CASES = Path(__file__).parent / "cases"

# A gate-level dump in the form Icarus writes, kept here as text: clk toggles every 10 ns from 1 ns,
# lock falls at 22 ns
WINDOW_DUMP = """$date
	Tue Dec 22 18:27:17 2026
$end
$version
	Icarus Verilog
$end
$timescale
	1ps
$end
$scope module karvel_activity $end
$scope module dut $end
$var wire 1 ! clk $end
$var wire 1 " lock $end
$upscope $end
$upscope $end
$enddefinitions $end
#1000
$dumpvars
1!
1"
$end
#11000
0!
#21000
1!
#22000
0"
#31000
0!
#41000
1!
"""


def analysis():
    return (CASES / "flow_analysis.log").read_text()


def test_figures_read_every_corner():
    found = flow.figures(analysis())
    assert found["setup_slack_slow_ns"] == pytest.approx(1.2345)
    assert found["hold_slack_fast_ns"] == pytest.approx(0.1448)
    assert found["cell_count"] == 5950
    assert found["core_area_um2"] == pytest.approx(104560.5)


def test_worst_slack_in_both_orders():
    found = flow.figures(analysis())
    assert flow.worst(found) == pytest.approx((1.2345, 0.1448))
    swapped = dict(found, setup_slack_slow_ns=9.87, setup_slack_fast_ns=1.2345,
                   hold_slack_slow_ns=0.1448, hold_slack_fast_ns=0.3004125921943103)
    assert flow.worst(swapped) == pytest.approx((1.2345, 0.1448))
    negative = dict(found, setup_slack_fast_ns=-0.5, hold_slack_slow_ns=-0.02)
    assert flow.worst(negative) == pytest.approx((-0.5, -0.02))


def test_figures_fail_when_missing_garbled_or_repeated():
    text = analysis()
    with pytest.raises(flow.FlowError, match="hold_slack_fast_ns"):
        flow.figures(text.replace("figure hold_slack_fast_ns 0.1448\n", ""))
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.figures(text.replace("figure setup_slack_slow_ns 1.2345", "figure setup_slack_slow_ns INF?"))
    with pytest.raises(flow.FlowError, match="twice"):
        flow.figures(text + "figure cell_count 12\n")
    with pytest.raises(flow.FlowError):
        flow.figures("")


def test_figures_read_the_clock_gates():
    found = flow.figures(analysis())
    assert found["clock_gates"] == 6
    assert found["gate_setup_slack_ns"] == pytest.approx(3.056028)
    assert found["gate_hold_slack_ns"] == pytest.approx(0.66346)
    with pytest.raises(flow.FlowError, match="gate_hold_slack_ns"):
        flow.figures(analysis().replace("figure gate_hold_slack_ns 0.66346\n", ""))


def test_power_reads_watts_by_group_in_each_section():
    parts = flow.sections(analysis())
    assumed = flow.power(parts["assumed"])
    tracked = flow.power(parts["activity"])
    assert assumed["Total"] == pytest.approx(5.26e-3)
    assert assumed["Clock"] == pytest.approx(1.15e-3)
    assert tracked["Total"] == pytest.approx(7.0e-4)
    assert tracked["Clock"] == pytest.approx(3.7e-4)
    for groups in (assumed, tracked):
        assert groups["Sequential"] + groups["Combinational"] + groups["Clock"] == pytest.approx(groups["Total"])


def test_power_fails_without_total_on_a_garbled_or_repeated_row():
    text = flow.sections(analysis())["assumed"]
    lines = [line for line in text.splitlines() if not line.startswith("Total")]
    with pytest.raises(flow.FlowError, match="Total"):
        flow.power("\n".join(lines))
    with pytest.raises(flow.FlowError, match="unreadable"):
        flow.power(text.replace("5.260000e-03", "-nan(x)"))
    with pytest.raises(flow.FlowError, match="twice"):
        flow.power(analysis())


def test_sections_fail_when_missing_repeated_or_swapped():
    text = analysis()
    with pytest.raises(flow.FlowError, match="sections"):
        flow.sections(text.replace("power activity\n", ""))
    with pytest.raises(flow.FlowError, match="unexpected"):
        flow.sections(text + "power assumed\n")
    swapped = text.replace("power assumed", "power swap").replace("power activity", "power assumed")
    with pytest.raises(flow.FlowError):
        flow.sections(swapped.replace("power swap", "power activity"))


def test_annotation_counts_pins():
    assert flow.annotation(flow.sections(analysis())["activity"]) == (20419, 4)


def test_annotation_fails_when_too_few_or_garbled():
    text = flow.sections(analysis())["activity"]
    with pytest.raises(flow.FlowError, match="only 20419 of 22419"):
        flow.annotation(text.replace("unannotated     4", "unannotated  2000"))
    with pytest.raises(flow.FlowError, match="annotated no pins"):
        flow.annotation(text.replace("Annotated 20419 pin activities.\n", ""))
    with pytest.raises(flow.FlowError, match="counts 20419"):
        flow.annotation(text.replace("Annotated 20419", "Annotated 20418"))
    with pytest.raises(flow.FlowError, match="clock period"):
        flow.annotation(text + "\n[WARNING STA-1452] clock clk vcd period 40.000 differs from SDC clock period 20.000\n")
    with pytest.raises(flow.FlowError):
        flow.annotation("")


def window_dump(folder):
    path = folder / "dump.vcd"
    path.write_text(WINDOW_DUMP)
    return path


def test_window_keeps_the_dump_up_to_its_end(tmp_path):
    target = tmp_path / "window.vcd"
    dump = window_dump(tmp_path)
    assert flow.window(dump, target, 1000, 21000) == 3
    text = target.read_text()
    assert text.startswith("$date")
    assert "$enddefinitions" in text
    assert text.rstrip().endswith("#21000\n1!")
    assert "#22000" not in text
    assert flow.window(dump, target, 1000, 41000) == 6


def test_window_fails_off_its_edges(tmp_path):
    target = tmp_path / "window.vcd"
    dump = window_dump(tmp_path)
    with pytest.raises(flow.FlowError, match="starts at 1000"):
        flow.window(dump, target, 11000, 21000)
    with pytest.raises(flow.FlowError, match="no change at the window's end 25000"):
        flow.window(dump, target, 1000, 25000)
    garbled = tmp_path / "garbled.vcd"
    garbled.write_text(WINDOW_DUMP.replace("#11000", "#11k"))
    with pytest.raises(flow.FlowError, match="unreadable"):
        flow.window(garbled, target, 1000, 21000)


def tracked_run(**changes):
    cycles = flow.TRIANGLE * flow.PERIODS
    result = {"locked": True, "tracking": True, "window_cycles": cycles, "window_start_ps": 190140000,
              "window_stop_ps": 190140000 + cycles * flow.REFERENCE_PS, "lock_held": True, "output_enabled": True,
              "after_state": "track", "after_lock": True, "after_lost": False, "pin_errors": []}
    result.update(changes)
    return result


def test_tracking_accepts_a_held_window_and_names_each_fault():
    assert flow.tracking(tracked_run()) == []
    assert flow.tracking(tracked_run(locked=False)) == ["no lock"]
    assert flow.tracking(tracked_run(tracking=False)) == ["no step to tracking"]
    assert "lock lost in the window" in flow.tracking(tracked_run(lock_held=False))
    assert any("reads acquire" in problem for problem in flow.tracking(tracked_run(after_state="acquire")))
    assert any("lost True" in problem for problem in flow.tracking(tracked_run(after_lost=True)))
    short = tracked_run(window_cycles=flow.TRIANGLE * flow.PERIODS - 1)
    assert any("reference cycles" in problem for problem in flow.tracking(short))
    long = tracked_run(window_stop_ps=190140000 + 2 * flow.TRIANGLE * flow.PERIODS * flow.REFERENCE_PS)
    assert any("spans" in problem for problem in flow.tracking(long))
    assert flow.tracking({}) == ["no lock"]


def test_route_violations_take_the_last_count():
    log = (CASES / "flow_route.log").read_text()
    report = (CASES / "flow_route_drc.rpt").read_text()
    assert flow.route_violations(log, report) == 2
    clean = log.replace("Number of violations = 2.", "Number of violations = 0.")
    assert flow.route_violations(clean, "") == 0


def test_route_violations_fail_on_disagreement_or_no_count():
    log = (CASES / "flow_route.log").read_text()
    report = (CASES / "flow_route_drc.rpt").read_text()
    with pytest.raises(flow.FlowError, match="log counts 2"):
        flow.route_violations(log, "")
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n", report)


def test_work_folder_stays_outside_the_project(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(flow.FlowError, match="SIGNOFF_DIR"):
        flow.run_folder(None)
    for folder in (flow.ROOT, flow.ROOT / "rtl", flow.ROOT / "build", Path(flow.CONFIG).parent):
        with pytest.raises(flow.FlowError, match="among the sources"):
            flow.run_folder(str(folder))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "orfs"))
    with pytest.raises(flow.FlowError, match="among the sources"):
        flow.run_folder(str(tmp_path / "orfs" / "designs"))
    run = flow.ROOT / "build" / "signoff" / "flow"
    assert flow.run_folder(str(run))[0] == run / "flow"
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    work, _ = flow.run_folder(None)
    assert work == tmp_path.resolve() / "flow"
