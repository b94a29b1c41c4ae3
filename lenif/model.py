import math
from dataclasses import dataclass

import numpy as np

from lenif.measure import MeasureError

DECISION_COUNTS = 256
DECISION_STEP = 0.01
DECISION_DRAWS = 200_000
DECISION_SEED = 1


@dataclass(frozen=True)
class Parameters:
    packet_charge: float
    packet_capacitance: float
    gm: float
    gain: float
    leakage: float
    comparator_delay: float
    busy_time: float
    integrating_capacitance: float
    trip_noise: float = 0.0
    packet_noise: float = 0.0


# figure printed by the model bench, its parameter and the scale from the printed unit
PRINTED = {
    "q0_fc": ("packet_charge", 1e-15),
    "cp_pf": ("packet_capacitance", 1e-12),
    "gm_us": ("gm", 1e-6),
    "gain_db": ("gain", None),
    "leakage_pa": ("leakage", 1e-12),
    "comparator_delay_ns": ("comparator_delay", 1e-9),
    "busy_ns": ("busy_time", 1e-9),
    "cint_pf": ("integrating_capacitance", 1e-12),
    "trip_noise_uv": ("trip_noise", 1e-6),
    "packet_noise_fc": ("packet_noise", 1e-15),
}


def printed(parameters):
    """The parameters as the model bench prints them."""
    values = {}
    for name, (attribute, scale) in PRINTED.items():
        value = getattr(parameters, attribute)
        values[name] = 20 * math.log10(value) if scale is None else value / scale
    return values


def from_printed(figures):
    """Parameters from the model bench's printed figures; every one must be there."""
    missing = [name for name in PRINTED if name not in figures]
    if missing:
        raise MeasureError(f"model figures missing: {', '.join(missing)}")
    values = {}
    for name, (attribute, scale) in PRINTED.items():
        value = figures[name]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"model figure {name} is not a number: {value!r}")
        values[attribute] = 10 ** (value / 20) if scale is None else value * scale
    parameters = Parameters(**values)
    check(parameters)
    return parameters


def check(parameters):
    positive = ["packet_charge", "packet_capacitance", "gm", "gain", "busy_time", "integrating_capacitance"]
    for name in positive:
        if not getattr(parameters, name) > 0:
            raise MeasureError(f"model parameter {name} must be positive, not {getattr(parameters, name)!r}")
    for name in ["trip_noise", "packet_noise", "comparator_delay"]:
        if getattr(parameters, name) < 0:
            raise MeasureError(f"model parameter {name} must not be negative")


# rate

def dead_time(p):
    return p.packet_capacitance / p.gm


def packet(current, p):
    """Q0 + Cp Iin / Gm: the packet grows by the tracking error Iin / Gm at the end of each dump."""
    return p.packet_charge + p.packet_capacitance * current / p.gm


def rate(current, p):
    """f = (Iin + I_leak) / (Q0 + Cp Iin / Gm), saturating at 1 / t_busy."""
    current = np.asarray(current, dtype=float)
    linear = (current + p.leakage) / packet(current, p)
    return np.clip(linear, 0.0, 1 / p.busy_time)


def saturation_current(p):
    """Input at which the linear rate reaches 1 / t_busy."""
    return (p.packet_charge - p.leakage * p.busy_time) / (p.busy_time - dead_time(p))


# jitter, estimated from .noise

def trip_jitter(current, p):
    """Each comparator trip moves by its input noise over the slope Iin / Cint of vint."""
    return p.trip_noise * p.integrating_capacitance / current


def charge_jitter(current, p):
    """Each packet's charge error is integrated out by the input before the next trip."""
    return p.packet_noise / current


def period_jitter(current, p):
    """A period has a trip at each end, and one packet that it carries on to the next."""
    return math.sqrt(2 * trip_jitter(current, p) ** 2 + charge_jitter(current, p) ** 2)


# decisions

@dataclass(frozen=True)
class Decisions:
    current: float
    step: float
    counts: float
    errors: int
    draws: int

    @property
    def error_pct(self):
        return 100 * self.errors / self.draws


def window_counts(current, step, counts, p, draws=DECISION_DRAWS, seed=DECISION_SEED):
    """Counts of a reference window and of the window after a step of the input.

    Every window lasts counts periods at the reference rate. Packet phase runs on without
    a break, so the charge noise of each packet walks it, while trip noise moves only the
    edges at the window boundaries. The start phase is uniform over one period."""
    reference = float(rate(current, p))
    stepped = float(rate(current * (1 + step), p))
    if reference <= 0 or stepped <= 0:
        raise MeasureError(f"no packets at {current:.3g} A")

    generator = np.random.default_rng(seed)
    walk = math.sqrt(counts) * p.packet_noise / packet(current, p)
    edge = trip_jitter(current, p) * reference
    start = generator.uniform(0.0, 1.0, draws)
    middle = start + counts + walk * generator.standard_normal(draws)
    end = middle + counts * stepped / reference + walk * generator.standard_normal(draws)
    boundaries = [phase + edge * generator.standard_normal(draws) for phase in (start, middle, end)]
    first = np.floor(boundaries[1]) - np.floor(boundaries[0])
    second = np.floor(boundaries[2]) - np.floor(boundaries[1])
    return first, second


def decisions(current, step, p, counts=DECISION_COUNTS, draws=DECISION_DRAWS, seed=DECISION_SEED):
    """A rise is reported only for a count above the last one, so equal counts after a step up are an error."""
    if step == 0:
        raise MeasureError("a decision needs a step of the input")
    first, second = window_counts(current, step, counts, p, draws, seed)
    wrong = second <= first if step > 0 else second > first
    return Decisions(current, step, counts, int(np.count_nonzero(wrong)), draws)


def decision_error_pct(currents, p, step=DECISION_STEP, counts=DECISION_COUNTS):
    """Worst error rate over the currents and both signs of the step."""
    results = [decisions(current, sign * step, p, counts) for current in currents for sign in (1, -1)]
    return max(result.error_pct for result in results), results
