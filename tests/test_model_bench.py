import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lenif import measure
from lenif.measure import MeasureError

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

VDD = 1.8
EDGE = 1e-9


def square(time, rises, width, high=VDD):
    """A signal high for width after each rise, with 1 ns edges."""
    signal = np.zeros_like(time)
    for rise in rises:
        signal += high * np.clip((time - rise) / EDGE, 0, 1) * np.clip((rise + width + EDGE - time) / EDGE, 0, 1)
    return signal


def test_ota_figures_read_at_100_hz():
    operating = {"leakage": np.array([-2e-12])}
    frequency = np.array([10.0, 100.0, 1000.0])
    small_signal = {"frequency": frequency, "gm": np.array([1e-4, 1e-4, 0.9e-4]), "gout": np.array([1e-8, 1e-8, 2e-8])}
    figures = bench.ota_figures(operating, small_signal)
    assert figures["gm"] == pytest.approx(1e-4)
    assert figures["gain"] == pytest.approx(1e4)
    assert figures["leakage"] == pytest.approx(-2e-12)


def test_ota_figures_need_the_frequency_and_one_operating_point():
    small_signal = {"frequency": np.array([200.0, 1000.0]), "gm": np.ones(2), "gout": np.ones(2)}
    with pytest.raises(MeasureError, match="misses"):
        bench.ota_figures({"leakage": np.array([0.0])}, small_signal)
    small_signal["frequency"] = np.array([10.0, 1000.0])
    with pytest.raises(MeasureError, match="operating point"):
        bench.ota_figures({"leakage": np.array([0.0, 0.0])}, small_signal)
    small_signal["gout"] = np.array([-1.0, -1.0])
    with pytest.raises(MeasureError, match="positive"):
        bench.ota_figures({"leakage": np.array([0.0])}, small_signal)


def timing_table(busy=340e-9, delay=100e-9, trips=1):
    time = np.arange(0, 3e-6, 0.5e-9)
    opens = bench.HELD_REQUEST + 3e-9 + busy * np.arange(6)
    ph1 = VDD - square(time, opens, busy - 40e-9)
    vth = np.full_like(time, 0.9)
    crossing = 1.0e-6
    vint = 0.9 - (time - crossing) * 0.125e6
    trip = square(time, [crossing + delay + 0.3e-6 * number for number in range(trips)], 0.1e-6)
    return {"time": time, "ph1": ph1, "ph2": np.zeros_like(time), "vint": vint, "vth": vth, "trip": trip}


def test_timing_known_answer():
    figures = bench.timing_figures(timing_table(busy=340e-9, delay=100e-9), VDD)
    assert figures["busy_time"] == pytest.approx(340e-9, rel=1e-3)
    assert figures["comparator_delay"] == pytest.approx(100e-9 + EDGE / 2, rel=1e-2)


def test_timing_fails_on_a_second_trip_or_too_few_cycles():
    with pytest.raises(MeasureError, match="trips"):
        bench.timing_figures(timing_table(trips=2), VDD)
    with pytest.raises(MeasureError, match="openings"):
        bench.timing_figures(timing_table(busy=1e-6), VDD)


def packet_table(charge=0.5e-12, swing=0.5, cint=8.5e-12, dumps=None):
    time = np.arange(0, bench.request_times()[-1] + 1.6e-6, 0.5e-9)
    starts = bench.request_times() if dumps is None else dumps
    rises = [start + 30e-9 for start in starts]
    width = 180e-9
    ph2 = square(time, rises, width)

    # charge flows evenly through each dump, and cp and vint follow it until the precharge
    flowing = np.zeros_like(time)
    moved = np.zeros_like(time)
    cp = np.full_like(time, 0.15)
    for rise in rises:
        inside = (time >= rise) & (time < rise + width)
        flowing[inside] += charge / width
        share = np.clip((time - rise) / width, 0, 1)
        moved += share
        cp += swing * share * (time < rise + width + 50e-9)
    vint = 0.7 + charge / cint * moved
    zeros = np.zeros_like(time)
    return {"time": time, "charge": flowing, "cp": cp, "ph1": zeros, "ph2": ph2, "vint": vint,
            "iin": zeros + 0.65, "vref": zeros + 0.65}


def test_packet_known_answer():
    figures = bench.packet_figures(packet_table(charge=0.5e-12, swing=0.5, cint=8.5e-12), VDD)
    assert figures["packet_charge"] == pytest.approx(0.5e-12, rel=1e-3)
    assert figures["packet_capacitance"] == pytest.approx(1e-12, rel=1e-2)
    assert figures["integrating_capacitance"] == pytest.approx(8.5e-12, rel=1e-3)
    assert figures["dump"] == pytest.approx(180e-9, rel=1e-2)


def test_packet_fails_on_a_missing_dump():
    starts = bench.request_times()[:-1]
    with pytest.raises(MeasureError, match="dump starts"):
        bench.packet_figures(packet_table(dumps=starts), VDD)


def test_packet_fails_on_charge_the_wrong_way():
    with pytest.raises(MeasureError, match="took"):
        bench.packet_figures(packet_table(charge=-0.5e-12), VDD)


def loop_table(loop, rate):
    time = np.arange(0, loop.stop, 20e-9)
    points = loop.points()
    iset = np.interp(time, [point[0] for point in points], [point[1] for point in points])
    rises = np.arange(loop.start + 3e-6, loop.stop, 1 / rate)
    return {"time": time, "iset": iset, "pulse": square(time, rises, 150e-9)}


def test_loop_rate_known_answer():
    table = loop_table(bench.LOOP, 193.2e3)
    rate = bench.loop_rate(table, bench.LOOP, VDD)
    assert rate.rate == pytest.approx(193.2e3, rel=1e-3)
    assert rate.intervals >= measure.MIN_INTERVALS


def test_loop_rate_needs_its_plateau():
    table = loop_table(bench.LOOP, 193.2e3)
    table["iset"] = table["iset"] * 2
    with pytest.raises(MeasureError, match="plateaus"):
        bench.loop_rate(table, bench.LOOP, VDD)


def test_agreement_sign():
    assert bench.agreement_pct(101.0, 100.0) == pytest.approx(1.0)
    assert bench.agreement_pct(99.0, 100.0) == pytest.approx(-1.0)
    with pytest.raises(MeasureError):
        bench.agreement_pct(100.0, 0.0)


def test_spot_points_from_the_environment(monkeypatch):
    monkeypatch.setenv(bench.SPOT_VARIABLE, "3n, 300n")
    assert [loop.current for loop in bench.spots_from_environment()] == [3e-9, 300e-9]
    monkeypatch.setenv(bench.SPOT_VARIABLE, "3n,2n")
    with pytest.raises(MeasureError, match="2n"):
        bench.spots_from_environment()
    monkeypatch.delenv(bench.SPOT_VARIABLE)
    assert bench.spots_from_environment() == []


def test_spot_loops_hold_twenty_periods_after_lock():
    for loop in bench.SPOTS.values():
        assert loop.stop - loop.start > 20 * 0.5e-12 / loop.current
        assert loop.points()[-1] == (loop.start, loop.current)
