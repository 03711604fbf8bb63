import importlib.util
import os

import pytest

from measure import icarus, logic_reset, logic_tb

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

spec = importlib.util.spec_from_file_location("logic_flow", os.path.join(ROOT, "flow", "logic_flow.py"))
logic_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_flow)


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# LOGIC_TB RUNS

def test_run_result_and_failures():
    result, failures = logic_tb.read_run(read_case("logic_tb_run.txt"))
    assert result["done"] == 1
    assert result["rcode"] == 7 and result["ccode"] == 5
    assert result["measurements"] == 8
    assert result["failures"] == 1
    assert failures == ["FAIL 1900 ns: wrong code order: measurement 3 at rcode 7 ccode 4, expected 6 4"]


def test_run_without_result_or_with_two_fails():
    text = read_case("logic_tb_run.txt")
    result = [line for line in text.splitlines() if line.startswith("result:")][0]
    with pytest.raises(icarus.SimulationError):
        logic_tb.read_run(text.replace(result, ""))
    with pytest.raises(icarus.SimulationError):
        logic_tb.read_run(text + result + "\n")
    with pytest.raises(icarus.SimulationError):
        logic_tb.read_run(text.replace("ccode 5", "ccode S"))
    with pytest.raises(icarus.SimulationError):
        logic_tb.read_run(text.replace("done 1", "done x"))


def test_counted_failures_must_be_printed():
    text = read_case("logic_tb_run.txt")
    without = "\n".join(line for line in text.splitlines() if not line.startswith("FAIL"))
    with pytest.raises(icarus.SimulationError):
        logic_tb.read_run(without)


def test_tuned_rc_from_the_bank_values():
    table = logic_tb.read_params(read_case("logic_tb_params.txt"))
    # 200 kOhm times 3.2 pF on a die at 1.0 against 4 Ts = 640 ns
    assert logic_tb.tuned_rc(table, 7, 5, 1.0) == pytest.approx(1.0)
    assert logic_tb.tuned_rc(table, 0, 0, 1.2) == pytest.approx(150e3 * 3.0e-12 * 1.2 / 640e-9)
    with pytest.raises(icarus.SimulationError):
        logic_tb.tuned_rc(table, 3, 5, 1.0)


def test_rc_outside_tolerance_is_a_failure():
    table = logic_tb.read_params(read_case("logic_tb_params.txt"))
    result = {"done": 1, "rcode": 7, "ccode": 5, "measurements": 8, "failures": 0}
    judged, failures = logic_tb.judge(table, result, 1.0)
    assert judged["failures"] == 0 and not failures
    judged, failures = logic_tb.judge(table, result, 1.031)
    assert judged["failures"] == 1 and len(failures) == 1
    judged, failures = logic_tb.judge(table, result, 0.969)
    assert judged["failures"] == 1 and len(failures) == 1
    judged, failures = logic_tb.judge(table, dict(result, done=0), 1.2)
    assert "tuned_rc" not in judged and not failures


def test_garbled_or_incomplete_parameters_fail():
    text = read_case("logic_tb_params.txt")
    with pytest.raises(icarus.SimulationError):
        logic_tb.read_params(text.replace("r1_7 = 200000", "r1_7 200000"))
    with pytest.raises(icarus.SimulationError):
        logic_tb.read_params(text.replace("r1_7 = 200000", "r1_7 = 2OOOOO"))
    table = logic_tb.read_params(text.replace("ts = 1.6e-07\n", ""))
    with pytest.raises(icarus.SimulationError):
        logic_tb.tuned_rc(table, 7, 5, 1.0)


def test_model_sources_leave_out_its_benches(tmp_path):
    for name in ("mekrctune_model.sv", "banks.sv", "tb_tune.sv", "params.svh", "tune.py"):
        (tmp_path / name).write_text("")
    names = [os.path.basename(path) for path in logic_tb.model_sources(str(tmp_path))]
    assert names == ["banks.sv", "mekrctune_model.sv"]
    (tmp_path / "mekrctune_model.sv").unlink()
    with pytest.raises(icarus.SimulationError):
        logic_tb.model_sources(str(tmp_path))


def summary(tuned_values, failures=(0, 0)):
    return [{"tuned_rc": tuned, "failures": count, "measurements": 5}
            for tuned, count in zip(tuned_values, failures)]


def test_worst_rc_error_in_both_orders():
    for values in ([0.98, 1.025], [1.025, 0.98]):
        assert logic_tb.summarize(summary(values))["worst_rc_error_pct"] == pytest.approx(2.5)
    for values in ([0.97, 1.01], [1.01, 0.97]):
        assert logic_tb.summarize(summary(values))["worst_rc_error_pct"] == pytest.approx(3.0)


def test_failures_add_up_and_unfinished_runs_are_left_out_of_the_worst():
    results = summary([1.0, 0.99], failures=(1, 2))
    del results[0]["tuned_rc"]
    figures = logic_tb.summarize(results)
    assert figures["failures"] == 3
    assert figures["runs"] == 2
    assert figures["worst_rc_error_pct"] == pytest.approx(1.0)


def test_no_runs_fails():
    with pytest.raises(icarus.SimulationError):
        logic_tb.summarize([])


def test_grid_covers_the_spread_and_every_offset_sign():
    points = logic_tb.grid(0.001)
    rc_values = sorted({point[0] for point in points})
    assert rc_values[0] <= 0.80 and rc_values[-1] >= 1.20
    three_sigma = [point for point in points if abs(point[1]) == pytest.approx(0.003)]
    signs = {(point[1] > 0, point[2] > 0) for point in three_sigma}
    assert signs == {(True, True), (True, False), (False, True), (False, False)}
    assert len(three_sigma) == 4 * len(logic_tb.RC_VALUES)
    assert all(abs(point[2]) == pytest.approx(abs(point[1])) for point in points)


def test_die_spread_is_shared_by_r_and_c():
    args = logic_tb.plusargs("p", 1, 0.81, 0.003, -0.003, 0.0, 0.0)
    assert "+r_scale=0.9" in args and "+c_scale=0.9" in args
    assert "+offset_fast=0.003" in args and "+offset_slow=-0.003" in args
    assert "+hold_start" not in args
    assert "+hold_start" in logic_tb.plusargs("p", 2, 0.81, 0.003, -0.003, 0.0, 0.0)


# LOGIC_RESET

def test_reset_figures():
    figures = logic_reset.read_figures(read_case("logic_reset_output.txt"))
    assert figures == {"reset_checks": 2419, "unknown_outputs": 256}


def test_reset_missing_garbled_or_empty_fails():
    text = read_case("logic_reset_output.txt")
    with pytest.raises(icarus.SimulationError):
        logic_reset.read_figures(text.replace("unknown_outputs = 256\n", ""))
    with pytest.raises(icarus.SimulationError):
        logic_reset.read_figures(text.replace("= 256", "= 25b"))
    with pytest.raises(icarus.SimulationError):
        logic_reset.read_figures(text + "unknown_outputs = 0\n")
    with pytest.raises(icarus.SimulationError):
        logic_reset.read_figures(text.replace("reset_checks = 2419", "reset_checks = 0"))
    with pytest.raises(icarus.SimulationError):
        logic_reset.read_figures("")


@pytest.mark.parametrize("unreset", [False, True])
def test_reset_bench_counts_a_flop_without_reset(tmp_path, unreset):
    # rcsearch with done left out of its reset: done is unknown in all 256
    # instances until the first search ends
    with open(os.path.join(ROOT, "rtl", "rcsearch.sv")) as handle:
        source = handle.read()
    if unreset:
        reset_done = "            busy <= 1'b0;\n            done <= 1'b0;\n        end else begin"
        assert source.count(reset_done) == 1
        source = source.replace(reset_done, "            busy <= 1'b0;\n        end else begin")
    search = tmp_path / "rcsearch.sv"
    search.write_text(source)
    sources = [logic_reset.BENCH, icarus.RTL[0], icarus.RTL[1], str(search)]
    vvp = icarus.compile_bench(sources, str(tmp_path / "reset.vvp"))
    figures = logic_reset.read_figures(icarus.run_bench(vvp))
    assert figures["unknown_outputs"] == (256 if unreset else 0)


def test_missing_source_or_bench_error_fails(tmp_path):
    with pytest.raises(icarus.SimulationError):
        icarus.compile_bench([str(tmp_path / "none.sv")], str(tmp_path / "none.vvp"))
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken; initial $fatal(1, \"stop\"); endmodule\n")
    vvp = icarus.compile_bench([str(broken)], str(tmp_path / "broken.vvp"))
    with pytest.raises(icarus.SimulationError):
        icarus.run_bench(vvp)


# LOGIC_FLOW

def test_slacks_of_both_corners():
    slacks = logic_flow.read_slacks(read_case("logic_flow_sta.txt"))
    assert slacks[("slow", "setup")] == pytest.approx(69.8204)
    assert slacks[("fast", "hold")] == pytest.approx(0.0892)
    assert logic_flow.worst(slacks, "setup") == pytest.approx(69.8204)
    assert logic_flow.worst(slacks, "hold") == pytest.approx(0.0892)


def test_worst_slack_in_both_orders():
    for slow, fast in ((-0.2, 0.3), (0.3, -0.2)):
        slacks = {("slow", "hold"): slow, ("fast", "hold"): fast}
        assert logic_flow.worst(slacks, "hold") == pytest.approx(-0.2)


def test_missing_repeated_garbled_or_untimed_slack_fails():
    text = read_case("logic_flow_sta.txt")
    with pytest.raises(logic_flow.FlowError):
        logic_flow.read_slacks(text.replace("slack fast hold 0.0892\n", ""))
    with pytest.raises(logic_flow.FlowError):
        logic_flow.read_slacks(text + "slack fast hold 0.0892\n")
    with pytest.raises(logic_flow.FlowError):
        logic_flow.read_slacks(text.replace("slack fast hold 0.0892", "slack fast hold O.0892"))
    with pytest.raises(logic_flow.FlowError):
        logic_flow.read_slacks(text.replace("slack fast hold 0.0892", "slack fast hold: 0.0892"))
    with pytest.raises(logic_flow.FlowError):
        logic_flow.read_slacks(text.replace("slack slow setup 69.8204", "slack slow setup 1e+30"))
    with pytest.raises(logic_flow.FlowError):
        logic_flow.read_slacks("")


def test_check_setup_findings():
    assert logic_flow.read_check_setup(read_case("logic_flow_sta.txt")) == []
    findings = logic_flow.read_check_setup(read_case("logic_flow_unconstrained.txt"))
    assert findings[0] == "Warning: There are 5 input ports missing set_input_delay."
    with pytest.raises(logic_flow.FlowError):
        logic_flow.read_check_setup(read_case("logic_flow_sta.txt").replace("check_setup end", ""))


def test_route_violations_from_metric_and_report():
    metrics = read_case("logic_flow_route.json")
    report = read_case("logic_flow_drc.rpt")
    assert logic_flow.read_route_violations(metrics, report) == 2
    clean = metrics.replace('"detailedroute__route__drc_errors": 2', '"detailedroute__route__drc_errors": 0')
    assert logic_flow.read_route_violations(clean, "") == 0


def test_route_report_and_metric_that_disagree_or_are_missing_fail():
    metrics = read_case("logic_flow_route.json")
    report = read_case("logic_flow_drc.rpt")
    with pytest.raises(logic_flow.FlowError):
        logic_flow.read_route_violations(metrics, "")
    with pytest.raises(logic_flow.FlowError):
        logic_flow.read_route_violations(metrics.replace('"detailedroute__route__drc_errors": 2,', ''), report)
    with pytest.raises(logic_flow.FlowError):
        logic_flow.read_route_violations(metrics[:40], report)
