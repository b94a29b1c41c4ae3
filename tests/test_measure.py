import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lenif import measure
from lenif.measure import MeasureError, Plateau

CASES = Path(__file__).parent / "cases"
VDD = 1.8


def pulse_train(edges, high=150e-9, rise=2e-9, vdd=VDD):
    """Breakpoints of a 0 to vdd pulse that crosses vdd/2 upward at each edge."""
    times, values = [0.0], [0.0]
    for edge in edges:
        times += [edge - rise / 2, edge + rise / 2, edge + high, edge + high + rise]
        values += [0.0, vdd, vdd, 0.0]
    return np.array(times), np.array(values)


def edges_from_periods(start, periods):
    return start + np.concatenate(([0.0], np.cumsum(periods)))


# ngspice wrdata files

def test_reads_ngspice_transient_by_name():
    table = measure.read_table(CASES / "wrdata_tran.txt", ["time", "iset", "v(x)"])
    assert len(table["time"]) == 79
    assert table["time"][0] == 0.0
    assert table["time"][-1] == pytest.approx(4e-6)
    assert np.all(table["iset"] == 1e-7)
    assert table["v(x)"].max() > 1.0


def test_op_file_extra_scale_column_is_ignored():
    table = measure.read_table(CASES / "wrdata_op.txt", ["vint_on", "vint_off"])
    assert table["vint_on"][0] == 0.9
    assert table["vint_off"][0] == 0.8


def test_complex_vector_is_refused():
    with pytest.raises(MeasureError, match="complex"):
        measure.read_table(CASES / "wrdata_ac.txt", ["tv"])


def test_named_scale_twice_is_accepted(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency frequency frequency tvr\n 1e3 1e3 0 2.0\n 1e4 1e4 0 1.5\n")
    table = measure.read_table(path, ["frequency", "tvr"])
    assert list(table["frequency"]) == [1e3, 1e4]


@pytest.mark.parametrize("text, message", [
    (" time pulse\n 0 0\n 1e-9 abc\n", "not a number"),
    (" time pulse\n 0 0\n 1e-9\n", "fields"),
    (" time pulse\n 0 0\n 1e-9 nan\n", "not finite"),
    (" 0 0\n 1e-9 1\n", "wr_vecnames"),
    (" time pulse\n", "no data"),
    (" time vdd\n 0 0\n 1e-9 1\n", "no column 'pulse'"),
])
def test_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "bench.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure.read_table(path, ["time", "pulse"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        measure.read_table(tmp_path / "absent.txt", ["time"])


def test_backward_time_fails():
    with pytest.raises(MeasureError, match="backwards"):
        measure.check_scale(np.array([0.0, 2.0, 1.0]))


# edges

def test_rising_edges_only_at_half_supply():
    edges = np.array([1e-6, 2.5e-6, 3.25e-6])
    time, pulse = pulse_train(edges)
    found = measure.rising_edges(time, pulse, VDD / 2)
    assert found == pytest.approx(edges, abs=1e-15)


def test_falling_edge_does_not_count():
    time = np.array([0.0, 1e-6, 1.01e-6, 2e-6, 2.01e-6])
    pulse = np.array([VDD, VDD, 0.0, 0.0, VDD])
    found = measure.rising_edges(time, pulse, VDD / 2)
    assert found == pytest.approx([2.005e-6], abs=1e-15)


def test_edge_level_follows_supply_samples():
    time = np.array([0.0, 1.0, 2.0])
    pulse = np.array([0.0, 1.0, 2.0])
    vdd = np.array([3.0, 3.0, 1.0])
    assert measure.rising_edges(time, pulse, vdd / 2) == pytest.approx([1.25])


# plateaus

def test_plateaus_skip_zero_and_ramps():
    time = np.array([0, 1, 2, 2.5, 3, 5, 6, 6.5, 7, 9]) * 1e-6
    iset = np.array([0, 0, 0, 5e-8, 1e-7, 1e-7, 1e-7, 5.5e-7, 1e-6, 1e-6])
    found = measure.plateaus(time, iset)
    assert found == [Plateau(3e-6, 6e-6, 1e-7), Plateau(7e-6, 9e-6, 1e-6)]


# rate and lock

def test_equal_samples_on_a_ramp_are_no_plateau():
    time = np.array([0, 1e-6, 1.0e-6 + 1e-12, 1.0e-6 + 2e-12, 1.5e-6, 2e-6, 10e-6])
    current = np.array([0, 0.5e-6, 0.5e-6, 0.5e-6, 0.75e-6, 1e-6, 1e-6])
    found = measure.plateaus(time, current)
    assert [plateau.current for plateau in found] == [1e-6]
    assert found[0].start == 2e-6


def test_rate_after_lock():
    periods = [7e-6, 6e-6, 5.5e-6] + [5e-6] * 10
    edges = edges_from_periods(12e-6, periods)
    rate = measure.plateau_rate(edges, Plateau(10e-6, 100e-6, 1e-7))
    assert rate.rate == pytest.approx(200e3, rel=1e-9)
    assert rate.intervals == 10
    assert rate.first == pytest.approx(12e-6 + 18.5e-6)
    assert rate.lock_time == pytest.approx(2e-6 + 18.5e-6)
    assert rate.interval_ratio == pytest.approx(1.0)


def test_odd_count_drops_earliest_interval():
    periods = [6e-6] + [5e-6, 5.05e-6] * 4 + [4.95e-6]
    edges = edges_from_periods(0.0, periods)
    rate = measure.plateau_rate(edges, Plateau(0.0, 100e-6, 1e-7))
    assert rate.intervals == 8
    assert rate.first == pytest.approx(edges[2])
    assert rate.rate == pytest.approx(8 / (edges[-1] - edges[2]))
    assert rate.interval_ratio == pytest.approx(4.95 / 5.05)


def test_rate_window_waits_for_the_settle_time():
    periods = [1.02e-6, 1.01e-6, 1.005e-6] + [1e-6] * 12
    edges = edges_from_periods(1e-6, periods)
    plateau = Plateau(0.0, 100e-6, 1e-6)
    loose = measure.plateau_rate(edges, plateau)
    settled = measure.plateau_rate(edges, plateau, settle=4e-6)
    assert loose.first == pytest.approx(edges[1])
    assert settled.first == pytest.approx(edges[3])
    assert settled.rate == pytest.approx(1e6, rel=1e-9)
    assert settled.intervals == 12
    assert settled.lock_time == loose.lock_time
    assert loose.rate < settled.rate


def test_settle_time_past_the_plateau_fails():
    edges = edges_from_periods(0.0, [1e-6] * 12)
    with pytest.raises(MeasureError, match="after lock"):
        measure.plateau_rate(edges, Plateau(0.0, 1e-3, 1e-6), settle=6e-6)


def test_edges_outside_plateau_are_ignored():
    edges = edges_from_periods(0.0, [1e-6] * 30)
    rate = measure.plateau_rate(edges, Plateau(5.5e-6, 20.5e-6, 1e-6))
    assert rate.first == pytest.approx(6e-6)
    assert rate.last == pytest.approx(20e-6)
    assert rate.intervals == 14


def test_too_few_intervals_fail():
    edges = edges_from_periods(0.0, [1e-6] * 7)
    with pytest.raises(MeasureError, match="7 pulse intervals"):
        measure.plateau_rate(edges, Plateau(0.0, 1e-3, 1e-6))


def test_too_few_intervals_after_lock_fail():
    edges = edges_from_periods(0.0, [2e-6] * 4 + [1e-6] * 7)
    with pytest.raises(MeasureError, match="after lock"):
        measure.plateau_rate(edges, Plateau(0.0, 1e-3, 1e-6))


def test_count_between_is_half_open():
    edges = np.array([1.0, 2.0, 3.0, 4.0])
    assert measure.count_between(edges, 2.0, 4.0) == 2


# period average

def test_window_average_of_ramp_and_offset():
    time = np.linspace(0, 10e-6, 101)
    ramp = time * 1e3
    assert measure.window_average(time, ramp, 2.05e-6, 6.05e-6) == pytest.approx(4.05e-3)
    fine = np.linspace(0, 10e-6, 20001)
    ripple = -2e-3 + 1e-3 * np.sin(2 * np.pi * fine / 2e-6)
    assert measure.window_average(fine, ripple, 1e-6, 9e-6) == pytest.approx(-2e-3, abs=1e-8)


def test_window_outside_record_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        measure.window_average(time, time, 0.5e-6, 2e-6)


# fit

CURRENTS = np.array([1e-9, 10e-9, 100e-9, 1e-6])


def test_fit_recovers_line():
    rates = 2e12 * CURRENTS + 150.0
    line = measure.relative_fit(CURRENTS, rates)
    assert line.slope == pytest.approx(2e12, rel=1e-9)
    assert line.intercept == pytest.approx(150.0, rel=1e-6)
    assert np.max(np.abs(line.residuals)) < 1e-7


@pytest.mark.parametrize("planted", [-0.01, 0.01])
def test_fit_planted_residual_keeps_sign(planted):
    rates = 2e12 * CURRENTS + 150.0
    rates[1] *= 1 + planted
    line = measure.relative_fit(CURRENTS, rates)
    assert np.argmax(np.abs(line.residuals)) == 1
    assert np.sign(line.residuals[1]) == np.sign(planted)
    assert 0.3 < abs(line.residuals[1]) < 1.0


def test_fit_is_relative_least_squares():
    rates = np.array([2.3e3, 19.5e3, 201e3, 1.98e6])
    line = measure.relative_fit(CURRENTS, rates)

    # normal equations of the relative fit
    relative = line.residuals / 100
    assert abs(np.sum(relative / rates) * rates[0]) < 1e-9
    assert abs(np.sum(relative * CURRENTS / rates) * rates[0] / CURRENTS[0]) < 1e-9


def test_fit_needs_three_points():
    with pytest.raises(MeasureError):
        measure.relative_fit(CURRENTS[:2], [2e3, 20e3])


# worst of several

def test_worst_negative_wins_over_smaller_positive():
    assert measure.worst([0.4, -1.2, 0.9]) == -1.2


def test_worst_positive_wins_over_smaller_negative():
    assert measure.worst([-0.4, 1.2, -0.9]) == 1.2


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        measure.worst([])


# supply step

def supply_record(change, step_up=True, count=40, step_at=100e-6, change_after=2):
    period = 5e-6
    edges = [3e-6]
    while len(edges) < count:
        late = edges[-1] > step_at + change_after * period
        edges.append(edges[-1] + (period * (1 + change) if late else period))
    vdd_time = np.array([0.0, step_at - 50e-9, step_at + 50e-9, edges[-1] + 1e-6])
    before, after = (1.8, 1.9) if step_up else (1.9, 1.8)
    vdd_values = np.array([before, before, after, after])
    return np.array(edges), vdd_time, vdd_values

# virtual ground dip in one packet

def dip_record(depth, recover, level=10e-3, start=1e-6, period=500e-9):
    """A dip of depth below zero at start, back at level after recover, sampled every ns."""
    time = np.arange(0, start + 2 * period, 1e-9)
    error = np.full(len(time), level)
    for edge in (start, start + period):
        after = (time >= edge) & (time < edge + recover)
        share = (time[after] - edge) / recover
        error[after] = depth + (level - depth) * share
    edges = np.array([start - period, start, start + period])
    return time, error, edges


def test_dip_depth_and_return():
    time, error, edges = dip_record(-0.19, 120e-9)
    dip = measure.packet_dip(time, error, edges[:2] + 500e-9)
    assert dip.minimum == pytest.approx(-0.19, abs=1e-3)
    assert dip.recovery == pytest.approx(120e-9 * (1 - 1e-3 / 0.2), abs=2e-9)


def test_dip_return_is_measured_from_its_own_level():
    shallow = measure.packet_dip(*dip_record(-0.05, 200e-9, level=-20e-3)[:2], np.array([1e-6, 1.5e-6]))
    deep = measure.packet_dip(*dip_record(-0.10, 200e-9, level=20e-3)[:2], np.array([1e-6, 1.5e-6]))
    assert shallow.minimum == pytest.approx(-0.05, abs=1e-3)
    assert deep.minimum == pytest.approx(-0.10, abs=1e-3)
    assert shallow.recovery == pytest.approx(200e-9 * (1 - 1e-3 / 0.03), abs=2e-9)
    assert deep.recovery == pytest.approx(200e-9 * (1 - 1e-3 / 0.12), abs=2e-9)


def test_dip_never_back_fails():
    time, error, _ = dip_record(-0.19, 600e-9)
    with pytest.raises(MeasureError, match="still"):
        measure.packet_dip(time, error, np.array([1e-6, 1.5e-6]))


def test_dip_needs_whole_interval():
    time, error, _ = dip_record(-0.19, 120e-9)
    with pytest.raises(MeasureError, match="whole interval"):
        measure.packet_dip(time, error, np.array([1e-6]))


@pytest.mark.parametrize("step_up", [True, False])
def test_supply_period_longer_reads_negative(step_up):
    edges, time, vdd = supply_record(0.003, step_up)
    step = measure.supply_step(time, vdd, edges)
    assert step.step_time == pytest.approx(100e-6)
    assert step.rate_before == pytest.approx(200e3)
    assert step.change_pct == pytest.approx(-0.30, abs=0.01)


def test_supply_period_shorter_reads_positive():
    edges, time, vdd = supply_record(-0.003)
    step = measure.supply_step(time, vdd, edges)
    assert step.change_pct == pytest.approx(0.30, abs=0.01)


def test_supply_after_window_waits_four_periods():
    edges, time, vdd = supply_record(0.003, change_after=2)
    step = measure.supply_step(time, vdd, edges)
    assert step.window_end - 8 * 5e-6 * 1.003 >= 100e-6 + 4 * 5e-6 - 1e-12


def test_supply_pulse_inside_the_ramp_is_left_out():
    period, step_at = 5e-6, 100e-6
    edges = list(3e-6 + period * np.arange(20))
    edges = [edge for edge in edges if edge < step_at]
    edges.append(step_at + 0.3e-6)
    while len(edges) < 40:
        edges.append(edges[-1] + period * 1.003)
    time = np.array([0.0, step_at, step_at + 1e-6, edges[-1] + 1e-6])
    vdd = np.array([1.8, 1.8, 1.9, 1.9])
    step = measure.supply_step(time, vdd, np.array(edges))
    assert step.rate_before == pytest.approx(200e3)
    assert step.window_start < step_at
    assert step.change_pct == pytest.approx(-0.30, abs=0.01)


def test_supply_without_step_fails():
    edges, time, _ = supply_record(0.0)
    with pytest.raises(MeasureError, match="does not step"):
        measure.supply_step(time, np.full(len(time), 1.8), edges)


def test_supply_too_few_edges_after_fails():
    edges, time, vdd = supply_record(0.003, count=26)
    with pytest.raises(MeasureError, match="after the supply step"):
        measure.supply_step(time, vdd, edges)


# start-up

def startup_record(final, tau=2e-6, overshoot=0.1):
    time = np.linspace(0, 100e-6, 20001)
    vdd = np.minimum(time / 10e-6, 1.0) * 1.8
    ibias = final * (1 + overshoot * np.exp(-np.maximum(time - 10e-6, 0) / tau))
    return time, vdd, ibias


@pytest.mark.parametrize("overshoot", [0.1, -0.1])
def test_settling_from_either_side(overshoot):
    time, vdd, ibias = startup_record(0.25e-6, overshoot=overshoot)
    result = measure.settling(time, vdd, ibias)
    assert result.ramp_end == pytest.approx(9.99e-6)
    assert result.settle == pytest.approx(10e-6 + 2e-6 * np.log(10) - 9.99e-6, rel=1e-3)
    assert result.final == pytest.approx(0.25e-6)


def test_settled_within_ramp_reads_zero():
    time, vdd, ibias = startup_record(0.25e-6, overshoot=0.0)
    assert measure.settling(time, vdd, ibias).settle == 0.0


def test_dead_bias_reads_1000_us():
    time, vdd, ibias = startup_record(0.09e-6, overshoot=0.0)
    assert measure.settling(time, vdd, ibias).settle == 1e-3


def test_settling_without_ramp_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError, match="no ramp"):
        measure.settling(time, np.full(11, 1.8), np.full(11, 0.25e-6))


# loop gain

def injection_pair(loop):
    """Tv and Ti, unequal, that give the wanted loop gain."""
    tv = 3 * loop + 5
    ti = (loop * tv + 2 * loop + 1) / (tv - loop)
    return tv, ti


def test_loop_gain_formula():
    loop = np.array([100.0 + 0j, -0.5 + 2j])
    tv, ti = injection_pair(loop)
    assert measure.loop_gain(tv, ti) == pytest.approx(loop)


def test_two_pole_margin():
    frequency = np.logspace(0, 9, 901)
    gain, first, second = 1000.0, 1e3, 1e6
    loop = gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
    result = measure.phase_margin(frequency, *injection_pair(loop))

    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    crossover = np.sqrt((-b + np.sqrt(b * b - 4 * a * (1 - gain ** 2))) / (2 * a))
    margin = 180 - np.degrees(np.arctan(crossover / first) + np.arctan(crossover / second))
    assert result.crossover == pytest.approx(crossover, rel=2e-3)
    assert result.margin_deg == pytest.approx(margin, abs=0.2)
    assert 50 < result.margin_deg < 55


def test_unstable_margin_stays_negative():
    frequency = np.logspace(0, 6, 601)
    loop = 100 / (1 + 1j * frequency / 100) ** 3
    result = measure.phase_margin(frequency, *injection_pair(loop))
    crossover = 100 * np.sqrt(100 ** (2 / 3) - 1)
    assert result.crossover == pytest.approx(crossover, rel=2e-3)
    assert result.margin_deg == pytest.approx(180 - 3 * np.degrees(np.arctan(crossover / 100)), abs=0.2)
    assert result.margin_deg < -50


def test_no_crossing_fails():
    frequency = np.logspace(0, 6, 61)
    loop = 0.5 / (1 + 1j * frequency / 100)
    with pytest.raises(MeasureError, match="never falls"):
        measure.phase_margin(frequency, *injection_pair(loop))


def test_coarse_sweep_fails():
    frequency = np.array([10.0, 1e4])
    loop = 1e5 / (1 + 1j * frequency / 100) ** 3
    with pytest.raises(MeasureError, match="unwrap"):
        measure.phase_margin(frequency, *injection_pair(loop))


# ph1 openings between pulses

def test_one_opening_a_packet_reads_zero():
    pulses = np.arange(5) * 5e-6
    assert measure.extra_openings(pulses - 20e-9, pulses) == 0


def test_second_and_missing_openings_both_count():
    pulses = np.arange(5) * 5e-6
    openings = np.concatenate((pulses - 20e-9, [pulses[2] - 90e-9]))
    assert measure.extra_openings(openings, pulses) == 1
    assert measure.extra_openings(np.delete(pulses - 20e-9, 3), pulses) == 1


def test_openings_need_two_pulses():
    with pytest.raises(MeasureError, match="pulses"):
        measure.extra_openings(np.array([1e-6]), np.array([2e-6]))
