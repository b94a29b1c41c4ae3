from dataclasses import dataclass
from pathlib import Path

import numpy as np

NOMINAL_BIAS = 0.25e-6
LOCK_TOLERANCE = 0.02
MIN_INTERVALS = 8
PLATEAU_RTOL = 1e-6

# setpoints below this count as zero input
ZERO_CURRENT = 1e-15

# two equal samples on a ramp are not a plateau
MIN_PLATEAU = 100e-9

# a larger phase step between sweep points leaves the direction of the turn a guess
MAX_PHASE_STEP = np.pi / 2


class MeasureError(Exception):
    pass


@dataclass
class Plateau:
    start: float
    end: float
    current: float


@dataclass
class Rate:
    rate: float
    first: float
    last: float
    intervals: int
    interval_ratio: float
    lock_time: float


@dataclass
class Line:
    slope: float
    intercept: float
    residuals: np.ndarray


@dataclass
class Dip:
    minimum: float
    recovery: float


@dataclass
class SupplyStep:
    step_time: float
    rate_before: float
    rate_after: float
    change_pct: float
    window_start: float
    window_end: float


@dataclass
class Settling:
    settle: float
    final: float
    ramp_end: float


@dataclass
class LoopGain:
    margin_deg: float
    crossover: float


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _parse_rows(path, rows, width):
    blocks = []
    chunk = 20000
    for offset in range(0, len(rows), chunk):
        tokens = []
        for number, line in enumerate(rows[offset:offset + chunk], start=offset + 2):
            fields = line.split()
            if len(fields) != width:
                raise MeasureError(
                    f"{path}:{number}: {len(fields)} fields where the header names {width}")
            tokens.extend(fields)
        try:
            blocks.append(np.array(tokens, dtype=float).reshape(-1, width))
        except ValueError:
            for number, line in enumerate(rows[offset:offset + chunk], start=offset + 2):
                if not all(_is_number(field) for field in line.split()):
                    raise MeasureError(f"{path}:{number}: not a number in '{line.strip()[:80]}'")
            raise
    return np.vstack(blocks)


def read_table(path, names):
    """Columns by name from a file that ngspice wrdata writes with wr_vecnames set."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})")
    while lines and not lines[-1].strip():
        lines.pop()
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")

    header = lines[0].split()
    if all(_is_number(name) for name in header):
        raise MeasureError(f"{path}: first line holds numbers, not vector names (wr_vecnames unset?)")

    data = _parse_rows(path, lines[1:], len(header))
    bad = np.nonzero(~np.all(np.isfinite(data), axis=1))[0]
    if len(bad):
        raise MeasureError(f"{path}:{bad[0] + 2}: value is not finite")

    # ngspice repeats a name for the real and imaginary parts of a complex vector,
    # and for the scale when a deck also names it, so copies must agree or be zero
    columns = {}
    for name in names:
        where = [index for index, label in enumerate(header) if label == name]
        if not where:
            raise MeasureError(f"{path}: no column '{name}' (header: {' '.join(header)})")
        first = data[:, where[0]]
        for index in where[1:]:
            copy = data[:, index]
            if np.any(copy) and not np.array_equal(copy, first):
                raise MeasureError(
                    f"{path}: column '{name}' appears twice with different values, as a complex vector does")
        columns[name] = first
    return columns


def check_scale(scale, name="time"):
    if len(scale) < 2:
        raise MeasureError(f"{name} has fewer than two points")
    if np.any(np.diff(scale) < 0):
        raise MeasureError(f"{name} runs backwards")


def rising_edges(time, signal, level):
    distance = np.asarray(signal, dtype=float) - level
    below = distance < 0
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    fraction = -distance[index] / (distance[index + 1] - distance[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def count_between(edges, first, last):
    return int(np.count_nonzero((edges >= first) & (edges < last)))


def extra_openings(openings, pulses):
    """Openings of ph1 other than exactly one between each pulse and the next."""
    pulses = np.asarray(pulses, dtype=float)
    if len(pulses) < 2:
        raise MeasureError(f"{len(pulses)} pulses, at least two needed to count ph1 openings between them")
    openings = np.asarray(openings, dtype=float)
    return sum(abs(count_between(openings, first, last) - 1) for first, last in zip(pulses[:-1], pulses[1:]))


def plateaus(time, current, rtol=PLATEAU_RTOL):
    current = np.asarray(current, dtype=float)
    steady = np.abs(np.diff(current)) <= rtol * np.maximum(np.abs(current[:-1]), np.abs(current[1:]))
    padded = np.concatenate(([False], steady, [False])).astype(int)
    starts = np.nonzero(np.diff(padded) == 1)[0]
    stops = np.nonzero(np.diff(padded) == -1)[0]
    found = []
    for start, stop in zip(starts, stops):
        value = float(np.median(current[start:stop + 1]))
        if abs(value) > ZERO_CURRENT and time[stop] - time[start] >= MIN_PLATEAU:
            found.append(Plateau(float(time[start]), float(time[stop]), value))
    return found


def plateau_rate(edges, plateau, settle=0.0):
    """Mean rate over whole intervals after lock, starting no earlier than settle after the plateau starts."""
    inside = edges[(edges >= plateau.start) & (edges <= plateau.end)]
    intervals = np.diff(inside)
    if len(intervals) < MIN_INTERVALS:
        raise MeasureError(
            f"{len(intervals)} pulse intervals in the {plateau.current:.3g} A plateau, "
            f"{MIN_INTERVALS} needed to find lock")

    # lock follows the last interval off the settled one
    settled = np.median(intervals[-MIN_INTERVALS:])
    off = np.nonzero(np.abs(intervals - settled) > LOCK_TOLERANCE * settled)[0]
    lock = int(off[-1]) + 1 if len(off) else 0
    lock_time = float(inside[lock] - plateau.start)

    settled_from = int(np.searchsorted(inside, plateau.start + settle))
    start = max(lock, settled_from)
    first = start + (len(intervals) - start) % 2
    window = intervals[first:]
    if len(window) < MIN_INTERVALS:
        raise MeasureError(
            f"{len(window)} whole intervals after lock in the {plateau.current:.3g} A plateau, "
            f"{MIN_INTERVALS} needed")
    span = inside[-1] - inside[first]
    return Rate(
        rate=len(window) / span,
        first=float(inside[first]),
        last=float(inside[-1]),
        intervals=len(window),
        interval_ratio=float(window.min() / window.max()),
        lock_time=lock_time,
    )


def window_average(time, values, first, last):
    if not time[0] <= first < last <= time[-1]:
        raise MeasureError(f"averaging window {first:.6g} s to {last:.6g} s lies outside the record")
    inner = (time > first) & (time < last)
    times = np.concatenate(([first], time[inner], [last]))
    samples = np.concatenate(
        ([np.interp(first, time, values)], values[inner], [np.interp(last, time, values)]))
    area = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(times))
    return float(area / (last - first))


def relative_fit(currents, rates):
    """Line a I + b through the rates, least squares in error of reading."""
    currents = np.asarray(currents, dtype=float)
    rates = np.asarray(rates, dtype=float)
    if len(rates) < 3:
        raise MeasureError(f"{len(rates)} points, a line with intercept needs at least 3 to test")
    if np.any(rates <= 0):
        raise MeasureError("a rate to fit is not positive")

    # columns are scaled to unit norm first because I/f and 1/f differ by twelve decades
    design = np.column_stack((currents / rates, 1 / rates))
    norms = np.linalg.norm(design, axis=0)
    solution, *_ = np.linalg.lstsq(design / norms, np.ones_like(rates), rcond=None)
    slope, intercept = solution / norms
    residuals = 100 * (rates - (slope * currents + intercept)) / rates
    return Line(float(slope), float(intercept), residuals)


def worst(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no figures to pick the worst from")
    return float(values[np.argmax(np.abs(values))])


def packet_dip(time, error, edges, tolerance=1e-3, tail=0.2, guard=0.05):
    """Deepest point of the error in the last whole interval, and the time from its
    first edge until the error stays within tolerance of its level before the next packet."""
    if len(edges) < 2:
        raise MeasureError(f"{len(edges)} pulse edges, a whole interval needs 2")
    start, stop = float(edges[-2]), float(edges[-1])

    # the next dump begins a little before its pulse edge crosses vdd/2
    end = stop - guard * (stop - start)
    inside = (time >= start) & (time < end)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"too few samples between {start:.6g} s and {stop:.6g} s")
    times, values = time[inside], error[inside]

    level = float(np.median(values[times >= end - tail * (stop - start)]))
    outside = np.nonzero(np.abs(values - level) > tolerance)[0]
    if not len(outside):
        return Dip(float(values.min()), 0.0)
    last = outside[-1]
    if last + 1 == len(values):
        raise MeasureError(f"the error is still {tolerance:g} from its level when the next packet starts")
    return Dip(float(values.min()), float(times[last + 1] - start))


def supply_step(time, stepped, edges, periods_after=4, intervals=MIN_INTERVALS):
    """Rates before and after the step of the stepped supply or reference."""
    initial, final = float(stepped[0]), float(stepped[-1])
    if abs(final - initial) < 1e-3:
        raise MeasureError(f"the stepped input does not step ({initial:.4g} V to {final:.4g} V)")
    share = (stepped - initial) / (final - initial)
    step_start = float(rising_edges(time, share, 0.01)[0])
    step_time = float(rising_edges(time, share, 0.5)[0])
    step_end = float(rising_edges(time, share, 0.99)[0])

    # a pulse that the ramp has already moved belongs to neither window
    before = edges[edges < step_start]
    if len(before) < intervals + 1:
        raise MeasureError(f"{len(before) - 1} pulse intervals before the supply step, {intervals} needed")
    before = before[-(intervals + 1):]
    rate_before = intervals / (before[-1] - before[0])

    after = edges[edges >= step_end + periods_after / rate_before]
    if len(after) < intervals + 1:
        raise MeasureError(
            f"{max(len(after) - 1, 0)} pulse intervals after the supply step settles, {intervals} needed")
    after = after[:intervals + 1]
    rate_after = intervals / (after[-1] - after[0])

    return SupplyStep(
        step_time=step_time,
        rate_before=float(rate_before),
        rate_after=float(rate_after),
        change_pct=float(100 * (rate_after - rate_before) / rate_before),
        window_start=float(before[0]),
        window_end=float(after[-1]),
    )


def settling(time, vdd, ibias, band=0.01, floor=0.4, nominal=NOMINAL_BIAS):
    final_vdd = float(vdd[-1])
    if final_vdd <= 0:
        raise MeasureError(f"vdd ends at {final_vdd:.4g} V")
    reached = np.nonzero(vdd >= 0.999 * final_vdd)[0]
    if reached[0] == 0:
        raise MeasureError("vdd starts at its final value, so there is no ramp")
    index = reached[0]
    target = 0.999 * final_vdd
    fraction = (target - vdd[index - 1]) / (vdd[index] - vdd[index - 1])
    ramp_end = float(time[index - 1] + fraction * (time[index] - time[index - 1]))

    final = float(ibias[-1])
    if final < floor * nominal:
        return Settling(1e-3, final, ramp_end)

    outside = np.nonzero(np.abs(ibias - final) > band * final)[0]
    if not len(outside):
        return Settling(0.0, final, ramp_end)

    # leave the band on the side where the last outlier sits
    last = outside[-1]
    edge = final + band * final if ibias[last] > final else final - band * final
    fraction = (ibias[last] - edge) / (ibias[last] - ibias[last + 1])
    leaves = time[last] + fraction * (time[last + 1] - time[last])
    return Settling(max(0.0, float(leaves - ramp_end)), final, ramp_end)


def loop_gain(tv, ti):
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, tv, ti):
    check_scale(frequency, "frequency")
    if frequency[0] <= 0:
        raise MeasureError("frequency must be positive")
    gain = loop_gain(np.asarray(tv), np.asarray(ti))
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise MeasureError("loop gain is zero or not finite")

    magnitude = np.abs(gain)
    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if not len(falls):
        raise MeasureError("loop gain never falls through 1")
    k = int(falls[0])

    steps = np.angle(gain[1:k + 2] / gain[:k + 1])
    if np.any(np.abs(steps) > MAX_PHASE_STEP):
        at = frequency[int(np.argmax(np.abs(steps)))]
        raise MeasureError(f"loop phase jumps more than 90 degrees near {at:.4g} Hz, sweep too coarse to unwrap")
    phase = np.angle(gain[0]) + np.concatenate(([0.0], np.cumsum(steps)))

    x = np.log10(frequency[k:k + 2])
    y = np.log10(magnitude[k:k + 2])
    fraction = -y[0] / (y[1] - y[0])
    crossover = 10 ** (x[0] + fraction * (x[1] - x[0]))
    crossing_phase = phase[k] + fraction * (phase[k + 1] - phase[k])
    return LoopGain(float(180 + np.degrees(crossing_phase)), float(crossover))
