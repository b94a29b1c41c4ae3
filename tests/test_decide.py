import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lenif.measure import MeasureError

spec = importlib.util.spec_from_file_location("decide", ROOT / "benches" / "decide.py")
decide = importlib.util.module_from_spec(spec)
spec.loader.exec_module(decide)

VDD = 1.8
HALF = {half.label: half for half in decide.HALVES}
EDGE = 2e-9
DELAY = 1.5e-9


def write_record(path, half, outputs, drop=(), end=None, override=None):
    """A wrdata record of the counter outputs, each output (count, rise) set from its valid edge."""
    schedule = decide.Schedule.of(half)
    period = schedule.period
    times = [0.0]
    for start, _, _ in outputs:
        times += [start - EDGE / 2, start + EDGE / 2, start + period - EDGE / 2, start + period + EDGE / 2]
    stop = schedule.stop if end is None else end
    times = np.array(sorted(set(time for time in times + [stop] if time <= stop)))

    def state(time):
        count, rise, valid = 0, 0, 0
        for start, new_count, new_rise in outputs:
            if time >= start + EDGE / 2:
                count, rise = new_count, new_rise
                valid = int(time <= start + period - EDGE / 2)
        return count, rise, valid

    columns = {"time": times}
    states = [state(time) for time in times]
    columns["valid"] = np.array([VDD * valid for _, _, valid in states])
    columns["rise"] = np.array([VDD * rise for _, rise, _ in states])
    for bit in range(decide.BITS):
        columns[f"count{bit}"] = np.array([VDD * (count >> bit & 1) for count, _, _ in states])
    if override:
        override(columns)

    names = [name for name in ["time", *decide.SIGNALS] if name not in drop]
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    for row in range(len(times)):
        lines.append(" " + " ".join(f"{columns[name][row]:.8e}" for name in names))
    path.write_text("\n".join(lines) + "\n")
    return path


def on_time(half, counts, rises):
    schedule = decide.Schedule.of(half)
    return [(schedule.decision(window) + DELAY, count, rise)
            for window, (count, rise) in enumerate(zip(counts, rises))]


# schedule

def test_schedule_of_each_half():
    fast = decide.Schedule.of(HALF["1u"])
    assert fast.period == pytest.approx(100e-9)
    assert fast.hold == 50
    assert fast.boundary(1) == pytest.approx(55e-6)
    assert fast.decision(0) == pytest.approx(55.2e-6)
    assert fast.decision(2) == pytest.approx(155.2e-6)
    assert fast.stop == pytest.approx(155.4e-6)

    slow = decide.Schedule.of(HALF["10n"])
    assert slow.hold == 20
    assert slow.boundary(0) == pytest.approx(200e-6)
    assert slow.decision(1) == pytest.approx(10.22e-3)


def test_windows_hold_about_one_hundred_counts():
    for half in decide.HALVES:
        schedule = decide.Schedule.of(half)
        packets = half.current / 0.5e-12 * decide.WINDOW * schedule.period
        assert packets == pytest.approx(100, rel=0.01)


def test_current_steps_are_centred_on_window_boundaries():
    half = HALF["1u"]
    schedule = decide.Schedule.of(half)
    points = decide.current_points(half, schedule)
    assert points[:2] == [(0.0, 0.0), (1e-6, 1e-6)]
    (up_start, before), (up_end, after) = points[2:4]
    assert (up_start + up_end) / 2 == pytest.approx(schedule.boundary(1))
    assert up_end - up_start == pytest.approx(decide.RAMP)
    assert (before, after) == (pytest.approx(1e-6), pytest.approx(1.04e-6))
    (down_start, _), (_, down) = points[4:6]
    assert down_start + decide.RAMP / 2 == pytest.approx(schedule.boundary(2))
    assert down / after == pytest.approx(0.96)


def test_reset_starts_high_falls_and_releases_between_clk_edges():
    half = HALF["1u"]
    schedule = decide.Schedule.of(half)
    points = decide.reset_points(half, schedule, VDD)
    assert points[0] == (0.0, VDD)
    assert 0 < points[2][0] < schedule.period and points[2][1] == 0.0
    middle = (points[3][0] + points[4][0]) / 2
    assert middle == pytest.approx(50.5 * schedule.period)
    assert points[4][1] == VDD


def test_window_pins_pass_msb_first(tmp_path):
    settings = {
        "vdd": VDD, "seed": "", "header_text": "", "corner": "tt", "header": tmp_path / "h",
        "netlist": tmp_path / "n", "root": ROOT, "vvp": tmp_path / "v", "step_scale": 1.0,
    }
    text = decide.deck(HALF["1u"], settings)
    pins = text.split("awindow [")[1].split("]")[0].split()
    assert pins == ["vss"] * 7 + ["vdd"] * 5 + ["vss", "vdd", "vss", "vss"]
    assert "tran 1e-08 0.0001554 0 2e-08" in text
    assert ".ic v(xdut.vint)=1.05 v(iin)=0.65" in text


# levels

@pytest.mark.parametrize("value, bit", [(0.05, 0), (1.75, 1)])
def test_level_at_rails(value, bit):
    assert decide.level(value, VDD, "rise", 0.0) == bit


def test_level_between_rails_fails():
    with pytest.raises(MeasureError, match="neither low nor high"):
        decide.level(0.9, VDD, "count3", 1e-6)


# records

def test_known_record_gives_known_counts_and_bits(tmp_path):
    half = HALF["1u"]
    path = write_record(tmp_path / "record.txt", half, on_time(half, [98, 103, 99], [1, 1, 0]))
    result = decide.read_half(path, half, VDD)
    assert result.counts == {"ref": 98, "up": 103, "down": 99}
    assert result.rises == {"ref": 1, "up": 1, "down": 0}
    assert result.correct == 2


@pytest.mark.parametrize("rises, correct", [([1, 0, 0], 1), ([1, 1, 1], 1), ([0, 0, 1], 0)])
def test_wrong_bits_are_not_counted(tmp_path, rises, correct):
    half = HALF["10n"]
    path = write_record(tmp_path / "record.txt", half, on_time(half, [100, 96, 101], rises))
    assert decide.read_half(path, half, VDD).correct == correct


def test_report_prints_counts_and_total():
    lines = []

    class Stream:
        def write(self, text):
            lines.append(text)

    results = {
        "10n": decide.Result({"ref": 99, "up": 104, "down": 100}, {"ref": 1, "up": 1, "down": 0}),
        "1u": decide.Result({"ref": 97, "up": 101, "down": 102}, {"ref": 1, "up": 1, "down": 1}),
    }
    decide.report(results, Stream())
    text = "".join(lines)
    assert "counts_1u_down = 102\n" in text
    assert "counts_10n_up = 104\n" in text
    assert text.endswith("correct_bits = 3\n")
    assert text.count("correct_bits") == 1


def test_missing_window_fails(tmp_path):
    half = HALF["1u"]
    outputs = on_time(half, [98, 103, 99], [1, 1, 0])
    path = write_record(tmp_path / "record.txt", half, outputs[:1] + outputs[2:])
    with pytest.raises(MeasureError, match="2 decisions"):
        decide.read_half(path, half, VDD)


def test_extra_decision_fails(tmp_path):
    half = HALF["1u"]
    outputs = on_time(half, [98, 103, 99], [1, 1, 0])
    extra = (outputs[1][0] + 10e-6, 50, 0)
    path = write_record(tmp_path / "record.txt", half, sorted(outputs + [extra]))
    with pytest.raises(MeasureError, match="4 decisions"):
        decide.read_half(path, half, VDD)


def test_decision_one_clk_period_late_fails(tmp_path):
    half = HALF["1u"]
    outputs = on_time(half, [98, 103, 99], [1, 1, 0])
    late = [(time + 100e-9, count, rise) for time, count, rise in outputs]
    path = write_record(tmp_path / "record.txt", half, late)
    with pytest.raises(MeasureError, match="the ref decision came at"):
        decide.read_half(path, half, VDD)


def test_count_bit_between_rails_fails(tmp_path):
    half = HALF["1u"]

    def halfway(columns):
        columns["count4"][:] = VDD / 2

    path = write_record(tmp_path / "record.txt", half, on_time(half, [98, 103, 99], [1, 1, 0]),
                        override=halfway)
    with pytest.raises(MeasureError, match="count4 reads 0.9 V"):
        decide.read_half(path, half, VDD)


def test_missing_column_fails(tmp_path):
    half = HALF["1u"]
    path = write_record(tmp_path / "record.txt", half, on_time(half, [98, 103, 99], [1, 1, 0]),
                        drop=["count7"])
    with pytest.raises(MeasureError, match="no column 'count7'"):
        decide.read_half(path, half, VDD)


def test_truncated_record_fails(tmp_path):
    half = HALF["1u"]
    schedule = decide.Schedule.of(half)
    outputs = on_time(half, [98, 103, 99], [1, 1, 0])
    path = write_record(tmp_path / "record.txt", half, outputs, end=schedule.decision(2) - 1e-6)
    with pytest.raises(MeasureError, match="before"):
        decide.read_half(path, half, VDD)


def test_record_cut_inside_valid_fails(tmp_path):
    half = HALF["1u"]
    schedule = decide.Schedule.of(half)
    outputs = on_time(half, [98, 103, 99], [1, 1, 0])
    path = write_record(tmp_path / "record.txt", half, outputs, end=schedule.decision(2) + 20e-9)
    with pytest.raises(MeasureError, match="inside the valid pulse"):
        decide.decisions(decide.measure.read_table(path, ["time", *decide.SIGNALS]),
                         schedule.period, VDD)


def test_garbled_row_fails(tmp_path):
    half = HALF["1u"]
    path = write_record(tmp_path / "record.txt", half, on_time(half, [98, 103, 99], [1, 1, 0]))
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace("e+00", "e+0x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        decide.read_half(path, half, VDD)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        decide.read_half(tmp_path / "record.txt", HALF["1u"], VDD)


# environment

def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_HEADER"):
        decide.settings_from_environment(ROOT)


@pytest.mark.parametrize("line, failed", [
    ("Error: unknown subckt: xdut lenif_top", True),
    ("Error: time reversal (2e-6->1e-6) in Icarus Shim VPI!", False),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-6", True),
    ("Warning: Dynamic gmin stepping failed", False),
    ("Total analysis time (seconds) = 12.3", False),
])
def test_log_errors(line, failed):
    assert bool(decide.log_errors(line)) == failed


def test_current_ends_flat_past_the_stop():
    half = HALF["10n"]
    schedule = decide.Schedule.of(half)
    points = decide.current_points(half, schedule)
    (last_ramp, level), (end, final) = points[-2:]
    assert end > schedule.stop > last_ramp
    assert final == level == pytest.approx(10e-9 * 1.04 * 0.96)


def test_short_reversals_are_counted():
    text = ("Error: time reversal (0.000105300108->0.0001053000555) in Icarus Shim VPI!\n"
            "Instance: acounter   Message: XSPICE time is behind vtime:\n")
    assert decide.log_errors(text) == []
    assert decide.reversals(text) == [pytest.approx(52.5e-12, rel=1e-3)]


def test_long_reversal_fails():
    with pytest.raises(MeasureError, match="ahead of ngspice"):
        decide.reversals("Error: time reversal (1.00002e-3->1e-3) in Icarus Shim VPI!\n")
