import os

import pytest

from measure import det_window
from model import detref, params

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

CENTRE = 0.2444
SLOPE = -0.08           # V of hold per V of increment
SIGMA = 1e-3
HOLD_HI = 0.6000
HOLD_LO = 0.6010


def signal_hold(increment, base):
    """A signal hold that equals base at the tap centre."""
    return base + SLOPE * (increment - CENTRE)


def run(increment, fast, slow):
    return increment, {
        "fast": fast, "slow": slow, "hold_hi": HOLD_HI, "hold_lo": HOLD_LO,
        "hold_sf": signal_hold(increment, HOLD_HI), "hold_ss": signal_hold(increment, HOLD_LO),
        "window_mv": (HOLD_LO - HOLD_HI) * 1000, "avg_diff_pct": -50.0,
    }


def runs(low=(0.0, 1.0), high=(1.0, 0.0)):
    return {
        "centre": run(CENTRE, 0.0, 0.0),
        "low": run(det_window.LOW * CENTRE, *low),
        "high": run(det_window.HIGH * CENTRE, *high),
    }


# EDGE FIT

def test_fit_line_is_exact_on_a_line_in_either_order():
    points = [(0.24, 0.7 - 0.5 * 0.24), (0.245, 0.7 - 0.5 * 0.245), (0.25, 0.7 - 0.5 * 0.25)]
    for order in (points, points[::-1]):
        slope, intercept = det_window.fit_line(order)
        assert slope == pytest.approx(-0.5, rel=1e-9)
        assert intercept == pytest.approx(0.7, rel=1e-9)


def test_fit_line_needs_two_increments():
    with pytest.raises(ValueError):
        det_window.fit_line([(0.24, 0.6), (0.24, 0.61)])


def test_edges_sit_where_the_offset_moves_them():
    points = [(x, signal_hold(x, HOLD_HI)) for x in (0.24, 0.2444, 0.249)]
    # fast needs hold_sf 3 mV below hold_hi with offset -3 mV: 37.5 mV of increment at 0.08 V/V
    assert det_window.fast_edge(points, HOLD_HI, -3e-3) == pytest.approx(CENTRE + 0.0375, rel=1e-9)
    assert det_window.fast_edge(points, HOLD_HI, 3e-3) == pytest.approx(CENTRE - 0.0375, rel=1e-9)
    points = [(x, signal_hold(x, HOLD_LO)) for x in (0.24, 0.2444, 0.249)]
    assert det_window.slow_edge(points, HOLD_LO, -3e-3) == pytest.approx(CENTRE - 0.0375, rel=1e-9)
    assert det_window.slow_edge(points, HOLD_LO, 3e-3) == pytest.approx(CENTRE + 0.0375, rel=1e-9)


def test_rising_signal_hold_is_refused():
    points = [(0.24, 0.60), (0.25, 0.61)]
    with pytest.raises(ValueError):
        det_window.crossing(points, 0.605)


def test_rc_pct():
    assert det_window.rc_pct(CENTRE, CENTRE / 1.02) == pytest.approx(2.0, rel=1e-9)
    assert det_window.rc_pct(CENTRE, CENTRE / 0.98) == pytest.approx(-2.0, rel=1e-9)
    with pytest.raises(ValueError):
        det_window.rc_pct(CENTRE, -0.1)


# RUN CASES

def test_cases_move_the_window_each_way():
    centre, low, high = det_window.cases(CENTRE, SIGMA)
    assert centre[1:] == (CENTRE, 0.0, 0.0)
    assert low[1] == pytest.approx(0.98 * CENTRE) and low[2:] == (3e-3, -3e-3)
    assert high[1] == pytest.approx(1.02 * CENTRE) and high[2:] == (-3e-3, 3e-3)


# WINDOW FIGURES

def test_window_figures_of_a_known_case():
    figures = det_window.window(runs(), CENTRE, SIGMA)
    # each edge is 3 sigma / 0.08 V/V = 37.5 mV away from the centre
    assert figures["rc_high_pct"] == pytest.approx((CENTRE / (CENTRE - 0.0375) - 1) * 100, rel=1e-6)
    assert figures["rc_low_pct"] == pytest.approx((CENTRE / (CENTRE + 0.0375) - 1) * 100, rel=1e-6)
    assert figures["window_mv"] == pytest.approx(1.0)
    assert figures["avg_diff_pct"] == -50.0
    assert (figures["slow_at_low"], figures["fast_at_high"], figures["neither_at_centre"]) == (1, 1, 1)


def test_window_reads_each_decision_from_its_own_run():
    figures = det_window.window(runs(low=(1.0, 0.0), high=(0.0, 1.0)), CENTRE, SIGMA)
    assert (figures["slow_at_low"], figures["fast_at_high"]) == (0, 0)
    for fast, slow in ((1.0, 0.0), (0.0, 1.0)):
        cases = runs()
        cases["centre"] = (CENTRE, dict(cases["centre"][1], fast=fast, slow=slow))
        assert det_window.window(cases, CENTRE, SIGMA)["neither_at_centre"] == 0


def test_window_takes_each_edge_from_its_own_reference():
    cases = runs()
    for label in cases:
        increment, found = cases[label]
        # hold_lo 2 mV higher moves only the slow edge, by 25 mV
        cases[label] = (increment, dict(found, hold_lo=HOLD_LO + 2e-3))
    base = det_window.window(runs(), CENTRE, SIGMA)
    moved = det_window.window(cases, CENTRE, SIGMA)
    assert moved["rc_low_pct"] == pytest.approx(base["rc_low_pct"], rel=1e-9)
    assert moved["rc_high_pct"] == pytest.approx((CENTRE / (CENTRE - 0.0375 - 0.025) - 1) * 100, rel=1e-6)


def test_missing_or_garbled_runs_fail():
    cases = runs()
    del cases["high"]
    with pytest.raises(ValueError):
        det_window.window(cases, CENTRE, SIGMA)
    cases = runs()
    del cases["low"][1]["hold_ss"]
    with pytest.raises(ValueError):
        det_window.window(cases, CENTRE, SIGMA)
    cases = runs()
    cases["centre"][1]["hold_sf"] = float("nan")
    with pytest.raises(ValueError):
        det_window.window(cases, CENTRE, SIGMA)


def test_decision_must_be_zero_or_one():
    assert det_window.decision({"fast": 1.0}, "fast") == 1
    assert det_window.decision({"fast": 0.0}, "fast") == 0
    with pytest.raises(ValueError):
        det_window.decision({"fast": 0.5}, "fast")
    with pytest.raises(ValueError):
        det_window.decision({"slow": 1.0}, "fast")


# DECK GENERATOR

def test_offset_copy_puts_each_source_at_inp_with_the_model_sign():
    text = detref.offset_copy(1e-3, -2e-3)
    lines = text.splitlines()
    assert lines[0].startswith(".subckt detector_offset ")
    assert ".ends detector_offset" in lines
    # v(hold_hi_os) - v(hold_hi) = offset_fast, and hold_hi_os is dcomp's inp
    assert "vxcf_os hold_hi_os hold_hi dc 1.000000e-03" in lines
    assert "xcf hold_hi_os hold_sf cmpck cf vdd vss dcomp" in lines
    assert "vxcs_os hold_ss_os hold_ss dc -2.000000e-03" in lines
    assert "xcs hold_ss_os hold_lo cmpck cs vdd vss dcomp" in lines


def test_offset_copy_refuses_a_detector_without_both_comparators():
    with pytest.raises(params.BenchError):
        detref.offset_copy(0.0, 0.0, os.path.join(CASES, "detector_no_xcs.spice"))


def test_phase_cycles_follow_the_sequencer():
    assert detref.phase_cycles() == (32, 48, 96)
    with pytest.raises(params.BenchError):
        detref.phase_cycles(os.path.join(CASES, "detseq_no_ref_cycles.sv"))


def test_deck_runs_past_done_and_reads_every_figure(tmp_path):
    text = detref.deck(tmp_path / "copy.spice", 0.2444, phases=(32, 48, 96))
    stop = float(text.split("\ntran 10n ")[1].split("n")[0]) * 1e-9
    assert stop == pytest.approx(detref.falling(2 + 32 + 96 + 96 + 1 + detref.MARGIN))
    for name in detref.FIGURES:
        assert f'echo "{name} = ' in text
    assert ".param ts=162.76n inc=0.244400" in text
    assert "tran 10n" in text and " 0 2.000n uic" in detref.deck(tmp_path / "copy.spice", 0.2444, max_step=2e-9)
