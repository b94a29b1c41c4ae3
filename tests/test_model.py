import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lenif import model
from lenif.measure import MeasureError

TYPICAL = model.Parameters(
    packet_charge=500e-15, packet_capacitance=1e-12, gm=100e-6, gain=1e4, leakage=0.0,
    comparator_delay=100e-9, busy_time=400e-9, integrating_capacitance=8e-12)


def test_rate_is_current_over_charge_at_low_input():
    assert model.rate(1e-9, TYPICAL) == pytest.approx(2000, rel=1e-4)


def test_tracking_adds_the_dead_time():
    # 1 uA through Cp / Gm = 10 ns adds 10 fC to 500 fC
    assert model.packet(1e-6, TYPICAL) == pytest.approx(510e-15)
    assert model.rate(1e-6, TYPICAL) == pytest.approx(1e-6 / 510e-15)
    assert model.dead_time(TYPICAL) == pytest.approx(10e-9)


def test_leakage_adds_to_the_input():
    leaky = dataclasses.replace(TYPICAL, leakage=-0.1e-9)
    assert model.rate(1e-9, leaky) == pytest.approx(0.9e-9 / 500e-15, rel=1e-4)
    assert model.rate(0.05e-9, leaky) == 0


def test_rate_saturates_at_the_busy_time():
    assert model.rate(10e-6, TYPICAL) == pytest.approx(2.5e6)
    assert model.rate(1e-6, TYPICAL) < 2.5e6


def test_saturation_current_meets_the_busy_time():
    # 500 fC over 400 ns less the 10 ns dead time
    onset = model.saturation_current(TYPICAL)
    assert onset == pytest.approx(500e-15 / 390e-9)
    assert model.rate(onset * 0.999, TYPICAL) < 2.5e6
    assert model.rate(onset * 1.001, TYPICAL) == pytest.approx(2.5e6)


def test_trip_jitter_follows_the_slope():
    noisy = dataclasses.replace(TYPICAL, trip_noise=100e-6)
    # 100 uV at 1 uA / 8 pF = 0.125 V/us is 0.8 ns
    assert model.trip_jitter(1e-6, noisy) == pytest.approx(0.8e-9)
    assert model.period_jitter(1e-6, noisy) == pytest.approx(math.sqrt(2) * 0.8e-9)


def test_charge_jitter_is_carried_to_the_next_trip():
    noisy = dataclasses.replace(TYPICAL, packet_noise=1e-15)
    assert model.charge_jitter(1e-6, noisy) == pytest.approx(1e-9)
    assert model.period_jitter(1e-6, noisy) == pytest.approx(1e-9)


def test_counts_without_noise_are_quantised_only():
    first, second = model.window_counts(1e-9, 0.01, 256, TYPICAL, draws=2000)
    assert set(first) == {256}
    assert set(second) <= {258, 259}


def test_one_percent_at_256_counts_is_always_right_without_noise():
    for step in (0.01, -0.01):
        assert model.decisions(10e-9, step, TYPICAL, draws=5000).errors == 0


def test_small_steps_are_decided_by_quantisation():
    # +0.2% over 256 counts is 0.51 packets; a rise needs the next count up,
    # which comes about half the time
    result = model.decisions(10e-9, 0.002, TYPICAL, draws=20000)
    assert result.error_pct == pytest.approx(48.8, abs=2)


def test_equal_counts_are_an_error_only_after_a_step_up():
    # a step of 0.1% down gives equal counts most of the time, which is the right answer
    down = model.decisions(10e-9, -0.001, TYPICAL, draws=20000)
    up = model.decisions(10e-9, 0.001, TYPICAL, draws=20000)
    assert down.error_pct < 1
    assert up.error_pct > 70


def test_charge_noise_walks_the_counts():
    noisy = dataclasses.replace(TYPICAL, packet_noise=50e-15)
    quiet = model.decisions(10e-9, 0.01, TYPICAL, draws=20000)
    loud = model.decisions(10e-9, 0.01, noisy, draws=20000)
    assert quiet.errors == 0 and loud.errors > 0


@pytest.mark.parametrize("order", [(1e-6, 10e-9), (10e-9, 1e-6)])
def test_worst_decision_error_in_both_orders(order):
    # trip noise matters only where the trip jitter is a large share of the period
    noisy = dataclasses.replace(TYPICAL, trip_noise=0.4, packet_noise=20e-15)
    worst, results = model.decision_error_pct(order, noisy)
    assert len(results) == 4
    assert worst == max(result.error_pct for result in results)


def test_decision_needs_a_step():
    with pytest.raises(MeasureError):
        model.decisions(10e-9, 0.0, TYPICAL)


def test_printed_figures_round_trip():
    noisy = dataclasses.replace(TYPICAL, trip_noise=30e-6, packet_noise=0.1e-15, leakage=-2e-12)
    figures = model.printed(noisy)
    assert figures["q0_fc"] == pytest.approx(500)
    assert figures["gain_db"] == pytest.approx(80)
    assert figures["leakage_pa"] == pytest.approx(-2)
    again = model.from_printed(figures)
    for field in dataclasses.fields(model.Parameters):
        assert getattr(again, field.name) == pytest.approx(getattr(noisy, field.name))


def test_missing_printed_figure_fails():
    figures = model.printed(TYPICAL)
    del figures["gm_us"]
    with pytest.raises(MeasureError, match="gm_us"):
        model.from_printed(figures)


@pytest.mark.parametrize("name, value", [("q0_fc", "516"), ("cp_pf", float("nan")), ("busy_ns", -1.0)])
def test_garbled_printed_figure_fails(name, value):
    figures = model.printed(TYPICAL)
    figures[name] = value
    with pytest.raises(MeasureError):
        model.from_printed(figures)
