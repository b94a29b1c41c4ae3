"""Noise of the oscillator, an estimate from ngspice .noise runs of its blocks.

ngspice has no periodic noise analysis and its devices are silent in transient,
so every figure here comes from small-signal noise at an operating point that
stands for one moment of the packet cycle, and is an estimate.
"""
import math
import re
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np

from lenif import measure, ngspice
from lenif.measure import MeasureError

BENCHES = Path(__file__).resolve().parents[1] / "benches"
BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

# drawn packet capacitor, as in the dump bench
CP = 1e-12

# band of every noise run, points a decade
START = 1.0
STOP = 1e11
POINTS = 20

# an integral whose top decade holds more than this share of its power has not converged
MAX_TOP_SHARE = 0.01

# own integral of a spectrum against ngspice's onoise_total
TOTAL_RTOL = 0.02

# integrator at the model's agreement point, vint 0.3 V above the virtual ground
CURRENT = 100e-9
HOLD = 0.3

# comparator held this far above its falling trip, found by a sweep of this step
ABOVE = 1e-3
SWEEP_STEP = 0.25e-3

# res_high_po check over a band well below the unit's own RC corner
RESISTOR_BAND = (10.0, 1e3)
RESISTOR_POINTS = 10
RESISTOR_TOLERANCE = 0.1

FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.I)
TEMPERATURE = re.compile(r"Doing analysis at TEMP = ([-+0-9.eE]+)")


@dataclass(frozen=True)
class Deck:
    name: str
    template: str
    figures: tuple
    spectra: tuple


OTA = Deck("noise_ota", "noise_ota.sp",
           ("between_vint_v", "between_cp_v", "dump_iin_v", "dump_cp_v",
            "vint_between_v", "cp_precharge_v", "cp_dump_v", "iin_dump_v"),
           ("vint_between", "cp_precharge", "cp_dump", "iin_dump"))
COMPARATOR = Deck("noise_comp", "noise_comp.sp",
                  ("trip_v", "level_v", "fire_v", "vth_v", "first_stage_v"),
                  ("first_stage",))
RESISTOR = Deck("noise_resistor", "noise_resistor.sp", ("resistance_ohm", "resistor_v"), ("resistor",))


@dataclass(frozen=True)
class Spectrum:
    frequency: np.ndarray
    density: np.ndarray

    @property
    def power(self):
        return band_power(self.frequency, self.density ** 2)

    @property
    def rms(self):
        return math.sqrt(self.power)

    @property
    def top_share(self):
        """Share of the power in the top decade of the band."""
        top = self.frequency >= self.frequency[-1] / 10 * (1 - 1e-9)
        return band_power(self.frequency[top], self.density[top] ** 2) / self.power


@dataclass(frozen=True)
class Run:
    figures: dict
    spectra: dict
    temperature: float


@dataclass(frozen=True)
class Estimate:
    trip_noise_v: float
    packet_noise_c: float
    resistor_ratio: float
    comparator_v: float
    vint_at_trip_v: float
    first_stage_gain: float
    dump_v: float
    precharge_v: float
    precharge_model_v: float
    temperature: float


def band_power(frequency, power):
    """Integral of a power density between its points, each segment a power law as ngspice takes it."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(power, dtype=float)
    if len(frequency) < 2 or len(frequency) != len(power):
        raise MeasureError("a spectrum needs two or more points, each with a density")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("spectrum frequencies must be positive and rising")
    if np.any(power <= 0) or not np.all(np.isfinite(power)):
        raise MeasureError("a noise density is zero, negative or not finite")
    low, high = frequency[:-1], frequency[1:]
    ratio = high / low
    exponent = np.log(power[1:] / power[:-1]) / np.log(ratio)
    flat = np.abs(exponent + 1) < 1e-9
    safe = np.where(flat, 0.0, exponent + 1)
    segment = np.where(flat, power[:-1] * low * np.log(ratio),
                       power[:-1] * low / np.where(flat, 1.0, safe) * (ratio ** safe - 1))
    return float(np.sum(segment))


def grid(start, stop, points):
    decades = math.log10(stop / start)
    count = round(decades * points)
    if abs(count - decades * points) > 1e-6:
        raise MeasureError(f"{start:g} Hz to {stop:g} Hz is not a whole number of steps at {points} a decade")
    return start * 10 ** (np.arange(count + 1) / points)


def read_spectrum(path, column, start, stop, points):
    table = measure.read_table(path, ["frequency", column])
    expected = grid(start, stop, points)
    frequency = table["frequency"]
    if len(frequency) != len(expected) or not np.allclose(frequency, expected, rtol=1e-6):
        raise MeasureError(
            f"{path}: {len(frequency)} points from {frequency[0]:g} Hz to {frequency[-1]:g} Hz, "
            f"not {len(expected)} from {start:g} Hz to {stop:g} Hz")
    density = table[column]
    if np.any(density <= 0):
        raise MeasureError(f"{path}: {column} is zero or negative")
    return Spectrum(frequency, density)


def read_figures(text, names):
    """Each name printed once as 'name = number'; a missing, repeated or garbled one fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"{name} reads '{value}', not a number")
        if not math.isfinite(number):
            raise MeasureError(f"{name} reads {value}")
        if name in found:
            raise MeasureError(f"{name} is printed twice")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"no {', '.join(missing)} in the log")
    return found


def read_temperature(text):
    values = {float(value) for value in TEMPERATURE.findall(text)}
    if len(values) != 1:
        raise MeasureError(f"the log gives {len(values)} analysis temperatures, not one")
    return values.pop()


def read_run(folder, deck, start=START, stop=STOP, points=POINTS):
    folder = Path(folder)
    log = folder / f"{deck.name}.log"
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"{log}: cannot read ({error.strerror})")
    errors = ngspice.log_errors(text)
    if errors:
        raise MeasureError(f"ngspice failed ({errors[0][:160]}); see {log}")
    figures = read_figures(text, deck.figures)
    spectra = {}
    for name in deck.spectra:
        spectrum = read_spectrum(folder / f"{name}.txt", "onoise_spectrum", start, stop, points)
        printed = figures.get(f"{name}_v")
        if printed is not None and not math.isclose(spectrum.rms, printed, rel_tol=TOTAL_RTOL):
            raise MeasureError(
                f"{name}: the spectrum integrates to {spectrum.rms:.4g} V, ngspice gives {printed:.4g} V")
        spectra[name] = spectrum
    return Run(figures, spectra, read_temperature(text))


def deck_text(deck, settings, **fields):
    values = ngspice.deck_fields(settings) | {"points": POINTS, "start": f"{START:g}", "stop": f"{STOP:g}"}
    values.update(fields)
    return Template((BENCHES / deck.template).read_text()).substitute(values)


def simulate(deck, text, folder):
    """One ngspice process on one thread in its own folder, with no spectrum left from an older run."""
    folder = Path(folder)
    for name in deck.spectra:
        (folder / f"{name}.txt").unlink(missing_ok=True)
    ngspice.run(folder, deck.name, text)


def resistor_ratio(run):
    """Noise power of the res_high_po unit over 4kTR in the same band."""
    start, stop = RESISTOR_BAND
    kelvin = run.temperature + ZERO_CELSIUS
    expected = 4 * BOLTZMANN * kelvin * run.figures["resistance_ohm"] * (stop - start)
    return run.spectra["resistor"].power / expected


def comparator_parts(run, gain, vint):
    """Input-referred comparator noise, and the integrator's vint noise through the first stage."""
    first_stage_gain = float(gain[0])
    comparator = run.spectra["first_stage"].rms / first_stage_gain
    shape = (gain / first_stage_gain) ** 2
    vint_at_trip = math.sqrt(band_power(vint.frequency, vint.density ** 2 * shape))
    return comparator, vint_at_trip, first_stage_gain


def read_gain(folder):
    table = measure.read_table(Path(folder) / "gain.txt", ["frequency", "gain"])
    expected = grid(START, STOP, POINTS)
    if len(table["frequency"]) != len(expected) or not np.allclose(table["frequency"], expected, rtol=1e-6):
        raise MeasureError(f"{folder}/gain.txt: frequencies are not those of the noise runs")
    if np.any(table["gain"] <= 0):
        raise MeasureError(f"{folder}/gain.txt: a gain is zero or negative")
    return table["gain"]


def check_converged(spectra):
    for name, spectrum in spectra.items():
        if spectrum.top_share > MAX_TOP_SHARE:
            raise MeasureError(
                f"{name}: {100 * spectrum.top_share:.2g}% of its noise power lies in the top decade "
                f"below {STOP:g} Hz, so the integral has not converged")


def combine(ota, comparator, gain, resistor):
    """The estimate from the three runs."""
    # the precharge run is only compared with kT/C, and its switch pole leaves a tail above the band
    check_converged({name: ota.spectra[name] for name in ("vint_between", "cp_dump", "iin_dump")}
                    | comparator.spectra)
    comparator_v, vint_at_trip_v, first_stage_gain = comparator_parts(
        comparator, gain, ota.spectra["vint_between"])
    trip_noise_v = math.hypot(comparator_v, vint_at_trip_v)

    # kT/C is exact for any switch in equilibrium, and the kit's MOS model gives
    # less at zero drain voltage, so the precharge term is taken by hand
    kelvin = ota.temperature + ZERO_CELSIUS
    precharge_v = math.sqrt(BOLTZMANN * kelvin / CP)
    dump_v = ota.spectra["cp_dump"].rms
    packet_noise_c = CP * math.hypot(dump_v, precharge_v)

    return Estimate(
        trip_noise_v=trip_noise_v,
        packet_noise_c=packet_noise_c,
        resistor_ratio=resistor_ratio(resistor),
        comparator_v=comparator_v,
        vint_at_trip_v=vint_at_trip_v,
        first_stage_gain=first_stage_gain,
        dump_v=dump_v,
        precharge_v=precharge_v,
        precharge_model_v=ota.spectra["cp_precharge"].rms,
        temperature=ota.temperature,
    )


def estimate(settings):
    """Run the resistor check, the integrator and the comparator one after the other."""
    folder = Path(settings["folder"])
    runs = {}
    jobs = (
        (RESISTOR, {"points": RESISTOR_POINTS, "start": f"{RESISTOR_BAND[0]:g}", "stop": f"{RESISTOR_BAND[1]:g}"},
         RESISTOR_BAND + (RESISTOR_POINTS,)),
        (OTA, {"current": f"{CURRENT:g}", "hold": f"{HOLD:g}"}, (START, STOP, POINTS)),
        (COMPARATOR, {"above": f"{ABOVE:g}", "sweep_step": f"{SWEEP_STEP:g}"}, (START, STOP, POINTS)),
    )
    for deck, fields, band in jobs:
        place = folder / deck.name
        simulate(deck, deck_text(deck, settings, **fields), place)
        runs[deck.name] = read_run(place, deck, *band)
    ratio = resistor_ratio(runs[RESISTOR.name])
    if abs(ratio - 1) > RESISTOR_TOLERANCE:
        raise MeasureError(f"res_high_po gives {ratio:.3f} of 4kTR, so the kit's resistors do not make noise")
    gain = read_gain(folder / COMPARATOR.name)
    return combine(runs[OTA.name], runs[COMPARATOR.name], gain, runs[RESISTOR.name])
