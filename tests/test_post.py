import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lenif import post

VDD = 1.8
VREF = 0.65
PACKET = 0.5e-12
LOCK_STRETCH = (1.10, 1.05)
STEADY = 12


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


def on_grid(grid, points):
    times, values = zip(*sorted(points.items()))
    return np.interp(grid, times, values)


def settled_index(rate):
    """Index of the first edge in the rate window: after lock and no earlier than post.SETTLE."""
    return max(len(LOCK_STRETCH), math.ceil(post.SETTLE * rate - 0.45))


def rate_record(plateaus, extra_trip=None, late_last=False, double_crossing=None):
    """Plateaus as (current, rate, vg, idd); rate None leaves a plateau with two packets only.

    double_crossing numbers the packet, counted from the first, whose trip dips back below
    vdd/2 just after it rises."""
    iset, pulse, fire, iin, idd = {0.0: 0.0}, {0.0: 0.0}, {0.0: 0.0}, {0.0: VREF}, {0.0: 5e-6}
    now, previous = 1e-6, 0.0
    iset[now] = 0.0
    for current, rate, vg, supply in plateaus:
        iset[now + 1e-6] = current
        iin[now + 0.5e-6] = VREF + 0.05
        idd[now + 0.5e-6] = 20e-6
        start = now + 1e-6
        period = 1 / rate if rate else 1e-6
        settling = settled_index(rate) - len(LOCK_STRETCH) if rate else 0
        stretch = LOCK_STRETCH + (1.0,) * (settling + STEADY) if rate else (1.0, 1.0)
        edges = start + period * (0.3 + np.concatenate(([0.0], np.cumsum(stretch))))
        end = edges[-1] + 0.5 * period

        iin[start] = VREF + vg
        idd[start] = supply
        for number, edge in enumerate(edges):
            fire_lag = 20e-9 if late_last and edge == edges[-1] else -30e-9
            pulse.update({edge - 1e-9: 0.0, edge + 1e-9: VDD, edge + 100e-9: VDD, edge + 102e-9: 0.0})
            fire.update({edge + fire_lag - 1e-9: 0.0, edge + fire_lag + 1e-9: VDD,
                         edge + fire_lag + 60e-9: VDD, edge + fire_lag + 62e-9: 0.0})
            if number == double_crossing:
                fire.update({edge + fire_lag + 1.5e-9: 0.3 * VDD, edge + fire_lag + 2.5e-9: VDD})

            # sawtooth ripple with zero mean over every interval
            iin.update({edge - 1e-9: VREF + vg - 2e-3, edge: VREF + vg + 2e-3})
            idd.update({edge - 1e-9: supply - 1e-6, edge: supply + 1e-6})
        iset[end] = current
        iin[end] = VREF + vg
        idd[end] = supply
        now, previous = end, current
    iset[now + 1e-6] = previous

    if extra_trip is not None:
        fire.update({extra_trip: 0.0, extra_trip + 2e-9: VDD, extra_trip + 20e-9: VDD, extra_trip + 22e-9: 0.0})

    grid = np.unique(np.concatenate([list(points) for points in (iset, pulse, fire, iin, idd)]))
    columns = {
        "time": grid,
        "iset": on_grid(grid, iset),
        "pulse": on_grid(grid, pulse),
        "fire": on_grid(grid, fire),
        "iin": on_grid(grid, iin),
        "vref": np.full(len(grid), VREF),
        "idd": on_grid(grid, idd),
        "vdd": np.full(len(grid), VDD),
    }
    return columns


def run(bench, folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = post.main([bench])
    out, err = capsys.readouterr()
    figures = []
    for line in out.splitlines():
        name, value = line.split(" = ")
        figures.append((name, float(value)))
    return code, figures, err


def lock_us(rate):
    return (0.3 + sum(LOCK_STRETCH)) / rate * 1e6


# function

def test_function(tmp_path, monkeypatch, capsys):
    columns = rate_record([
        (100e-9, 200e3, -1.5e-3, 6e-6),
        (500e-9, None, 0.0, 7e-6),
        (1e-6, 2e6, 0.8e-3, 8e-6),
    ], extra_trip=1e-6 + 1e-6 + 40e-6 + 2.5e-6)
    write_table(tmp_path / "function.txt", columns)
    code, figures, err = run("function", tmp_path, monkeypatch, capsys)
    assert code == 0, err
    values = dict(figures)
    assert len(values) == len(figures)
    assert values["rate_100n_khz"] == pytest.approx(200, rel=1e-5)
    assert values["rate_1u_khz"] == pytest.approx(2000, rel=1e-5)
    assert values["rate_ratio"] == pytest.approx(10, rel=1e-5)
    assert values["idd_ua"] == pytest.approx(8, rel=1e-4)
    assert values["vg_100n_mv"] == pytest.approx(-1.5, abs=1e-4)
    assert values["vg_1u_mv"] == pytest.approx(0.8, abs=1e-4)
    assert values["lock_us_100n"] == pytest.approx(lock_us(200e3), rel=1e-5)
    assert values["lock_us_1u"] == pytest.approx(lock_us(2e6), rel=1e-5)
    assert values["interval_ratio_100n"] == pytest.approx(1, rel=1e-5)
    assert values["packets_100n"] == STEADY
    assert values["trips_100n"] == STEADY + 1
    assert values["packets_1u"] == values["trips_1u"] == STEADY


def test_function_on_command_line(tmp_path):
    columns = rate_record([(100e-9, 200e3, 0.0, 6e-6), (1e-6, 2e6, 0.0, 8e-6)])
    write_table(tmp_path / "function.txt", columns)
    done = subprocess.run(
        [sys.executable, "-m", "lenif.post", "function"], cwd=ROOT, capture_output=True, text=True,
        env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 0, done.stderr
    assert "rate_ratio = 10\n" in done.stdout


def test_function_missing_file(tmp_path, monkeypatch, capsys):
    code, figures, err = run("function", tmp_path, monkeypatch, capsys)
    assert code != 0
    assert figures == []
    assert "function.txt" in err


def test_function_missing_column(tmp_path, monkeypatch, capsys):
    columns = rate_record([(100e-9, 200e3, 0.0, 6e-6), (1e-6, 2e6, 0.0, 8e-6)])
    del columns["fire"]
    write_table(tmp_path / "function.txt", columns)
    code, figures, err = run("function", tmp_path, monkeypatch, capsys)
    assert code != 0
    assert figures == []
    assert "'fire'" in err


def test_function_garbled_line(tmp_path, monkeypatch, capsys):
    columns = rate_record([(100e-9, 200e3, 0.0, 6e-6), (1e-6, 2e6, 0.0, 8e-6)])
    path = tmp_path / "function.txt"
    write_table(path, columns)
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    code, figures, err = run("function", tmp_path, monkeypatch, capsys)
    assert code != 0
    assert "function.txt:41" in err


def test_function_too_few_intervals(tmp_path, monkeypatch, capsys):
    columns = rate_record([(100e-9, 200e3, 0.0, 6e-6), (1e-6, None, 0.0, 8e-6)])
    write_table(tmp_path / "function.txt", columns)
    code, figures, err = run("function", tmp_path, monkeypatch, capsys)
    assert code != 0
    assert "rate_ratio" not in dict(figures)
    assert "intervals" in err


def test_function_missing_plateau(tmp_path, monkeypatch, capsys):
    columns = rate_record([(100e-9, 200e3, 0.0, 6e-6), (900e-9, 1.8e6, 0.0, 8e-6)])
    write_table(tmp_path / "function.txt", columns)
    code, figures, err = run("function", tmp_path, monkeypatch, capsys)
    assert code != 0
    assert "plateaus of iset at 1e-06 A" in err


# linearity and range

def linear_rates(currents, planted):
    rates = [2e12 * current + 100 for current in currents]
    for index, factor in planted.items():
        rates[index] *= factor
    return rates


def polyfit_residuals(currents, rates):
    rates = np.asarray(rates)
    slope, intercept = np.polyfit(currents, rates, 1, w=1 / rates)
    return 100 * (rates - (slope * np.asarray(currents) + intercept)) / rates


@pytest.mark.parametrize("grounds, worst", [
    ((-3e-3, 1e-3, 2e-3, 0.5e-3), -3.0),
    ((3e-3, -1e-3, -2e-3, 0.5e-3), 3.0),
])
def test_linearity(tmp_path, monkeypatch, capsys, grounds, worst):
    currents = [1e-9, 10e-9, 100e-9, 1e-6]
    rates = linear_rates(currents, {1: 0.99})
    supplies = [5e-6, 6e-6, 7e-6, 9e-6]
    for label, current, rate, ground, supply in zip(["1n", "10n", "100n", "1u"], currents, rates, grounds, supplies):
        columns = rate_record([(current, rate, ground, supply)])
        write_table(tmp_path / f"linearity_{label}.txt", columns)
    code, figures, err = run("linearity", tmp_path, monkeypatch, capsys)
    assert code == 0, err
    values = dict(figures)
    for label, rate in zip(["1n", "10n", "100n", "1u"], rates):
        assert values[f"rate_{label}_khz"] == pytest.approx(rate / 1e3, rel=1e-5)
        assert values[f"packets_{label}"] == values[f"trips_{label}"] == STEADY
    expected = polyfit_residuals(currents, rates)
    for label, residual in zip(["1n", "10n", "100n", "1u"], expected):
        assert values[f"residual_{label}_pct"] == pytest.approx(residual, abs=1e-4)
    assert values["residual_10n_pct"] < -0.3
    assert values["error_signed_pct"] == values["residual_10n_pct"]
    assert values["error_pct"] == -values["error_signed_pct"]
    assert values["gain_khz_per_na"] == pytest.approx(2, rel=0.01)
    assert values["intercept_khz"] > 0
    assert values["vg_error_signed_mv"] == pytest.approx(worst, abs=1e-4)
    assert values["vg_error_mv"] == pytest.approx(abs(worst), abs=1e-4)
    assert values["vg_1n_mv"] == pytest.approx(1e3 * grounds[0], abs=1e-4)
    assert values["dip_min_mv"] == pytest.approx(1e3 * grounds[3] - 1.8, abs=0.05)
    assert values["unpaired_trips"] == 0
    assert values["fire_extra_crossings"] == 0
    assert values["interval_ratio_pct"] == pytest.approx(100, abs=1e-3)
    for label, supply in zip(["1n", "10n", "100n", "1u"], supplies):
        assert values[f"idd_{label}_ua"] == pytest.approx(supply * 1e6, rel=1e-4)


def test_linearity_pairs_a_trip_that_lags_its_packet(tmp_path, monkeypatch, capsys):
    for label, current in [("1n", 1e-9), ("10n", 10e-9), ("100n", 100e-9), ("1u", 1e-6)]:
        columns = rate_record([(current, 2e12 * current, 0.0, 6e-6)], late_last=label == "1n")
        write_table(tmp_path / f"linearity_{label}.txt", columns)
    code, figures, err = run("linearity", tmp_path, monkeypatch, capsys)
    assert code == 0, err
    values = dict(figures)
    assert values["trips_1n"] == values["packets_1n"] == STEADY
    assert values["unpaired_trips"] == 0


def test_linearity_counts_a_trip_without_packet(tmp_path, monkeypatch, capsys):
    for label, current in [("1n", 1e-9), ("10n", 10e-9), ("100n", 100e-9), ("1u", 1e-6)]:
        rate = 2e12 * current
        start = 2e-6 + 0.3 / rate + sum(LOCK_STRETCH) / rate
        extra = start + 4.5 / rate if label == "10n" else None
        columns = rate_record([(current, rate, 0.0, 6e-6)], extra_trip=extra)
        write_table(tmp_path / f"linearity_{label}.txt", columns)
    code, figures, err = run("linearity", tmp_path, monkeypatch, capsys)
    assert code == 0, err
    values = dict(figures)
    assert values["trips_10n"] == values["packets_10n"] + 1
    assert values["unpaired_trips"] == 1
    assert values["extra_crossings_10n"] == 1
    assert values["fire_extra_crossings"] == 1


@pytest.mark.parametrize("doubled", ["1n", "1u"])
def test_linearity_counts_a_double_crossing_of_fire(tmp_path, monkeypatch, capsys, doubled):
    for label, current in [("1n", 1e-9), ("10n", 10e-9), ("100n", 100e-9), ("1u", 1e-6)]:
        double = settled_index(2e12 * current) + 4 if label == doubled else None
        columns = rate_record([(current, 2e12 * current, 0.0, 6e-6)], double_crossing=double)
        write_table(tmp_path / f"linearity_{label}.txt", columns)
    code, figures, err = run("linearity", tmp_path, monkeypatch, capsys)
    assert code == 0, err
    values = dict(figures)
    assert values[f"extra_crossings_{doubled}"] == 1
    assert values[f"trips_{doubled}"] == values[f"packets_{doubled}"] + 1
    assert sum(values[f"extra_crossings_{label}"] for label in ["1n", "10n", "100n", "1u"]) == 1
    assert values["fire_extra_crossings"] == 1


def test_linearity_ignores_a_double_crossing_before_lock(tmp_path, monkeypatch, capsys):
    for label, current in [("1n", 1e-9), ("10n", 10e-9), ("100n", 100e-9), ("1u", 1e-6)]:
        columns = rate_record([(current, 2e12 * current, 0.0, 6e-6)], double_crossing=0)
        write_table(tmp_path / f"linearity_{label}.txt", columns)
    code, figures, err = run("linearity", tmp_path, monkeypatch, capsys)
    assert code == 0, err
    assert dict(figures)["fire_extra_crossings"] == 0


def test_linearity_missing_point_fails(tmp_path, monkeypatch, capsys):
    for label, current in [("1n", 1e-9), ("10n", 10e-9), ("1u", 1e-6)]:
        columns = rate_record([(current, 2e12 * current, 0.0, 6e-6)])
        write_table(tmp_path / f"linearity_{label}.txt", columns)
    code, figures, err = run("linearity", tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "linearity_100n.txt" in err
    assert not any(name == "error_pct" for name, _ in figures)


@pytest.mark.parametrize("planted, other", [(1.015, 1.02), (0.985, 0.98)])
def test_range_reads_residual_at_300p(tmp_path, monkeypatch, capsys, planted, other):
    currents = [300e-12, 1e-9, 10e-9, 100e-9, 1e-6]
    rates = linear_rates(currents, {0: planted, 3: other})
    for label, current, rate in zip(["300p", "1n", "10n", "100n", "1u"], currents, rates):
        columns = rate_record([(current, rate, 0.0, 6e-6)])
        del columns["iin"], columns["idd"]
        write_table(tmp_path / f"range_{label}.txt", columns)
    code, figures, err = run("range", tmp_path, monkeypatch, capsys)
    assert code == 0, err
    values = dict(figures)
    expected = polyfit_residuals(currents, rates)
    assert abs(expected[3]) > abs(expected[0]) > 0.2
    assert values["rate_300p_khz"] == pytest.approx(rates[0] / 1e3, rel=1e-5)
    assert values["error_signed_pct"] == values["residual_300p_pct"]
    assert values["error_signed_pct"] == pytest.approx(expected[0], abs=1e-4)
    assert np.sign(values["error_signed_pct"]) == np.sign(planted - 1)
    assert values["error_pct"] == abs(values["error_signed_pct"])


# supply step

@pytest.mark.parametrize("change, vstep, reference", [
    (0.003, 0.1, 0.0), (-0.003, 0.1, 0.0), (0.003, -0.1, 0.0), (-0.003, 0.0, 1.5e-3)])
def test_supply(tmp_path, monkeypatch, capsys, change, vstep, reference):
    period, step_at = 5e-6, 100e-6
    edges = [3e-6]
    while len(edges) < 40:
        late = edges[-1] > step_at + 2 * period
        edges.append(edges[-1] + period * (1 + change if late else 1))
    points = {0.0: 0.0}
    closed = {0.0: VDD}
    for edge in edges:
        points.update({edge - 1e-9: 0.0, edge + 1e-9: VDD, edge + 100e-9: VDD, edge + 102e-9: 0.0})
        closed.update({edge - 21e-9: VDD, edge - 19e-9: 0.0, edge + 120e-9: 0.0, edge + 122e-9: VDD})
    grid = np.unique(np.concatenate((list(points), list(closed), [1e-6, 2e-6, step_at - 50e-9, step_at + 50e-9])))
    columns = {
        "time": grid,
        "iset": np.interp(grid, [0, 1e-6, 2e-6], [0, 0, 100e-9]),
        "pulse": on_grid(grid, points),
        "vdd": np.interp(grid, [step_at - 50e-9, step_at + 50e-9], [VDD, VDD + vstep]),
    }
    columns["step"] = columns["vdd"] + 0.8 + np.interp(grid, [step_at - 50e-9, step_at + 50e-9], [0, reference])
    columns["ph1"] = on_grid(grid, closed)
    write_table(tmp_path / "supply.txt", columns)
    code, figures, err = run("supply", tmp_path, monkeypatch, capsys)
    assert code == 0, err
    values = dict(figures)
    assert values["rate_before_khz"] == pytest.approx(200, rel=1e-5)
    assert values["rate_change_signed_pct"] == pytest.approx(-100 * change, abs=0.01)
    assert values["rate_change_pct"] == abs(values["rate_change_signed_pct"])
    assert values["ph1_extra_openings"] == 0


def supply_columns(openings=(), step_at=100e-6, period=5e-6):
    edges = 3e-6 + period * np.arange(40)
    points = {0.0: 0.0}
    for edge in edges:
        points.update({edge - 1e-9: 0.0, edge + 1e-9: VDD, edge + 100e-9: VDD, edge + 102e-9: 0.0})
    closed = {0.0: VDD}
    for start in openings:
        closed.update({start - 1e-9: VDD, start + 1e-9: 0.0, start + 10e-9: 0.0, start + 12e-9: VDD})
    grid = np.unique(np.concatenate((list(points), list(closed), [1e-6, 2e-6, step_at - 50e-9, step_at + 50e-9])))
    vdd = np.interp(grid, [step_at - 50e-9, step_at + 50e-9], [VDD, VDD + 0.1])
    return edges, {
        "time": grid,
        "iset": np.interp(grid, [0, 1e-6, 2e-6], [0, 0, 100e-9]),
        "pulse": on_grid(grid, points),
        "vdd": vdd,
        "step": vdd + 0.8,
        "ph1": on_grid(grid, closed),
    }


def test_supply_second_opening_is_counted(tmp_path, monkeypatch, capsys):
    edges = 3e-6 + 5e-6 * np.arange(40)

    # ph1 opens 20 ns before each pulse, and once more 60 ns before the tenth
    _, columns = supply_columns(list(edges - 20e-9) + [edges[9] - 60e-9])
    write_table(tmp_path / "supply.txt", columns)
    code, figures, err = run("supply", tmp_path, monkeypatch, capsys)
    assert code == 0, err
    assert dict(figures)["ph1_extra_openings"] == 1


def test_supply_without_ph1_fails(tmp_path, monkeypatch, capsys):
    _, columns = supply_columns()
    del columns["ph1"]
    write_table(tmp_path / "supply.txt", columns)
    code, _, err = run("supply", tmp_path, monkeypatch, capsys)
    assert code != 0
    assert "ph1" in err


# start-up

def startup_table(path, ramp, final, tau, grid_step):
    time = np.concatenate((np.linspace(0, ramp, 201), np.arange(ramp, ramp + 100e-6, grid_step)[1:]))
    vdd = np.minimum(time / ramp, 1) * VDD
    ibias = final * (1 + 0.2 * np.exp(-np.maximum(time - ramp, 0) / tau))
    write_table(path, {"time": time, "vdd": vdd, "ibias": ibias})
    return ramp + tau * np.log(20) - 0.999 * ramp


def test_startup(tmp_path, monkeypatch, capsys):
    fast = startup_table(tmp_path / "startup_fast.txt", 10e-6, 0.25e-6, 2e-6, 10e-9)
    slow = startup_table(tmp_path / "startup_slow.txt", 1e-3, 0.24e-6, 5e-6, 10e-9)
    code, figures, err = run("startup", tmp_path, monkeypatch, capsys)
    assert code == 0, err
    values = dict(figures)
    assert values["settle_fast_us"] == pytest.approx(fast * 1e6, rel=1e-3)
    assert values["settle_slow_us"] == pytest.approx(slow * 1e6, rel=1e-3)
    assert values["settle_us"] == values["settle_slow_us"]
    assert values["final_slow_na"] == pytest.approx(240, rel=1e-6)


def test_startup_dead_bias(tmp_path, monkeypatch, capsys):
    startup_table(tmp_path / "startup_fast.txt", 10e-6, 0.25e-6, 2e-6, 10e-9)
    startup_table(tmp_path / "startup_slow.txt", 1e-3, 0.05e-6, 5e-6, 100e-9)
    code, figures, err = run("startup", tmp_path, monkeypatch, capsys)
    assert code == 0, err
    assert dict(figures)["settle_us"] == 1000


def test_startup_missing_ramp(tmp_path, monkeypatch, capsys):
    startup_table(tmp_path / "startup_fast.txt", 10e-6, 0.25e-6, 2e-6, 10e-9)
    code, figures, err = run("startup", tmp_path, monkeypatch, capsys)
    assert code != 0
    names = [name for name, _ in figures]
    assert "settle_fast_us" in names
    assert "settle_us" not in names
    assert "startup_slow.txt" in err


# ota

def write_loop(path, gain, first, second):
    frequency = np.logspace(0, 9, 451)
    loop = gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
    tv = 3 * loop + 5
    ti = (loop * tv + 2 * loop + 1) / (tv - loop)
    write_table(path, {
        "frequency": frequency, "tvr": tv.real, "tvi": tv.imag, "tir": ti.real, "tii": ti.imag})


def margin(gain, first, second):
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    crossover = np.sqrt((-b + np.sqrt(b * b - 4 * a * (1 - gain ** 2))) / (2 * a))
    return 180 - np.degrees(np.arctan(crossover / first) + np.arctan(crossover / second)), crossover


def write_ota(folder, vint_on, vint_off):
    write_loop(folder / "ota_on.txt", 1000, 1e3, 1e6)
    write_loop(folder / "ota_off.txt", 1000, 1e3, 3e6)
    write_table(folder / "ota_op.txt", {"vdd": [VDD], "vint_on": [vint_on], "vint_off": [vint_off]})


def test_ota(tmp_path, monkeypatch, capsys):
    write_ota(tmp_path, 0.9, 0.85)
    code, figures, err = run("ota", tmp_path, monkeypatch, capsys)
    assert code == 0, err
    values = dict(figures)
    on, crossover = margin(1000, 1e3, 1e6)
    off, _ = margin(1000, 1e3, 3e6)
    assert values["pm_on_deg"] == pytest.approx(on, abs=0.2)
    assert values["pm_off_deg"] == pytest.approx(off, abs=0.2)
    assert values["ugf_on_mhz"] == pytest.approx(crossover / 1e6, rel=0.01)
    assert [value for name, value in figures if name == "pm_deg"] == [values["pm_on_deg"], values["pm_off_deg"]]
    assert values["vint_on_v"] == 0.9


def test_ota_operating_point_out_of_range(tmp_path, monkeypatch, capsys):
    write_ota(tmp_path, 0.9, 1.35)
    code, figures, err = run("ota", tmp_path, monkeypatch, capsys)
    assert code != 0
    names = [name for name, _ in figures]
    assert names.count("pm_deg") == 1
    assert "pm_on_deg" in names
    assert "pm_off_deg" not in names
    assert dict(figures)["vint_off_v"] == 1.35
    assert "vint_off" in err


def test_ota_missing_sweep(tmp_path, monkeypatch, capsys):
    write_ota(tmp_path, 0.9, 0.85)
    (tmp_path / "ota_on.txt").unlink()
    code, figures, err = run("ota", tmp_path, monkeypatch, capsys)
    assert code != 0
    assert "pm_off_deg" in dict(figures)
    assert "pm_on_deg" not in dict(figures)


# command line

def test_unset_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["function"]) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_unknown_bench_fails(capsys):
    assert post.main(["noise"]) != 0
    assert "usage" in capsys.readouterr().err
