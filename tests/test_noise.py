import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lenif import noise
from lenif.measure import MeasureError

CASES = Path(__file__).with_name("cases")
KELVIN = 300.15


@pytest.fixture
def resistor(tmp_path):
    folder = tmp_path / "noise_resistor"
    shutil.copytree(CASES / "noise_resistor", folder)
    return folder


def read_resistor(folder):
    return noise.read_run(folder, noise.RESISTOR, *noise.RESISTOR_BAND, noise.RESISTOR_POINTS)


def write_spectrum(path, frequency, density):
    lines = [" frequency       onoise_spectrum"]
    lines += [f" {f:.8e}  {d:.8e} " for f, d in zip(frequency, density)]
    path.write_text("\n".join(lines) + "\n")


def spectrum(density, start=noise.START, stop=noise.STOP):
    frequency = noise.grid(start, stop, noise.POINTS)
    return noise.Spectrum(frequency, density(frequency))


def pole(level, corner):
    return lambda frequency: level / np.sqrt(1 + (frequency / corner) ** 2)


def run(spectra, temperature=27.0):
    return noise.Run({}, spectra, temperature)


# integration

def test_white_band_power():
    frequency = noise.grid(10, 1e3, 10)
    assert noise.band_power(frequency, np.full(len(frequency), 1e-16)) == pytest.approx(1e-16 * 990, rel=1e-9)


def test_flicker_band_power():
    frequency = noise.grid(1, 1e4, 20)
    assert noise.band_power(frequency, 1e-12 / frequency) == pytest.approx(1e-12 * math.log(1e4), rel=1e-9)


def test_single_pole_power_is_its_noise_bandwidth():
    # a pole at 1 MHz holds pi / 2 times its corner of white power
    assert spectrum(pole(1e-8, 1e6)).power == pytest.approx(1e-16 * math.pi / 2 * 1e6, rel=1e-3)


def test_band_power_rejects_a_zero_density():
    frequency = noise.grid(10, 1e3, 10)
    density = np.full(len(frequency), 1e-16)
    density[3] = 0
    with pytest.raises(MeasureError):
        noise.band_power(frequency, density)


def test_convergence_check():
    noise.check_converged({"settled": spectrum(pole(1e-8, 1e6))})
    with pytest.raises(MeasureError, match="not converged"):
        noise.check_converged({"white": spectrum(lambda frequency: np.full(len(frequency), 1e-8))})


# runs

def test_resistor_run_reads_4ktr(resistor):
    measured = read_resistor(resistor)
    assert measured.temperature == 27.0
    assert measured.figures["resistance_ohm"] == 1e5
    assert noise.resistor_ratio(measured) == pytest.approx(1.0, rel=1e-4)


def test_resistor_ratio_follows_the_resistance(resistor):
    log = resistor / "noise_resistor.log"
    log.write_text(log.read_text().replace("resistance_ohm = 100000", "resistance_ohm = 50000"))
    assert noise.resistor_ratio(read_resistor(resistor)) == pytest.approx(2.0, rel=1e-4)


def test_missing_spectrum_fails(resistor):
    (resistor / "resistor.txt").unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        read_resistor(resistor)


def test_garbled_spectrum_fails(resistor):
    path = resistor / "resistor.txt"
    lines = path.read_text().splitlines()
    lines[5] = " 3.98107171e+01  4.0713#224e-08"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        read_resistor(resistor)


def test_truncated_spectrum_fails(resistor):
    path = resistor / "resistor.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:-4]) + "\n")
    with pytest.raises(MeasureError, match="points"):
        read_resistor(resistor)


def test_spectrum_against_printed_total(resistor):
    log = resistor / "noise_resistor.log"
    log.write_text(log.read_text().replace("resistor_v = 1.28103e-06", "resistor_v = 2.56206e-06"))
    with pytest.raises(MeasureError, match="integrates"):
        read_resistor(resistor)


def test_missing_figure_fails(resistor):
    log = resistor / "noise_resistor.log"
    log.write_text(log.read_text().replace("resistance_ohm = 100000\n", ""))
    with pytest.raises(MeasureError, match="no resistance_ohm"):
        read_resistor(resistor)


def test_figure_printed_twice_fails(resistor):
    log = resistor / "noise_resistor.log"
    log.write_text(log.read_text() + "resistance_ohm = 100000\n")
    with pytest.raises(MeasureError, match="twice"):
        read_resistor(resistor)


def test_failed_noise_run_fails(tmp_path):
    shutil.copy(CASES / "noise_failed.log", tmp_path / "noise_ota.log")
    with pytest.raises(MeasureError, match="ngspice failed"):
        noise.read_run(tmp_path, noise.OTA)


def test_empty_figure_fails():
    with pytest.raises(MeasureError, match="no vint_between_v"):
        noise.read_figures("vint_between_v = \n", ("vint_between_v",))
    with pytest.raises(MeasureError, match="nan"):
        noise.read_figures("vint_between_v = nan\n", ("vint_between_v",))


# estimate

def test_comparator_parts_refer_through_low_frequency_gain():
    first_stage = spectrum(pole(1e-6, 1e6))
    vint = spectrum(pole(1e-7, 1e6))
    gain = 10 / np.sqrt(1 + (first_stage.frequency / 1e5) ** 2)
    comparator, vint_at_trip, first_stage_gain = noise.comparator_parts(
        run({"first_stage": first_stage}), gain, vint)
    assert first_stage_gain == pytest.approx(10, rel=1e-6)
    assert comparator == pytest.approx(first_stage.rms / 10, rel=1e-9)

    # a 1 MHz pole seen through a 100 kHz one: a tenth of its power, over 1 + 1/10
    assert vint_at_trip == pytest.approx(vint.rms * math.sqrt(0.1 / 1.1), rel=1e-2)


def test_packet_noise_adds_kt_over_c():
    dump = spectrum(pole(1e-8, 1e6))
    ota = run({"vint_between": spectrum(pole(1e-7, 1e6)), "cp_dump": dump,
               "iin_dump": dump, "cp_precharge": spectrum(pole(3e-9, 1e8))})
    comparator = run({"first_stage": spectrum(pole(1e-6, 1e6))})
    gain = np.full(len(dump.frequency), 5.0)
    resistor = noise.Run({"resistance_ohm": 1e5},
                         {"resistor": noise.Spectrum(noise.grid(10, 1e3, 10),
                                                     np.full(21, math.sqrt(4 * noise.BOLTZMANN * KELVIN * 1e5)))},
                         27.0)
    result = noise.combine(ota, comparator, gain, resistor)

    precharge = math.sqrt(noise.BOLTZMANN * KELVIN / 1e-12)
    assert precharge == pytest.approx(64.37e-6, rel=1e-3)
    assert result.precharge_v == pytest.approx(precharge, rel=1e-9)
    assert result.packet_noise_c == pytest.approx(1e-12 * math.hypot(dump.rms, precharge), rel=1e-9)
    assert result.trip_noise_v == pytest.approx(
        math.hypot(comparator.spectra["first_stage"].rms / 5, ota.spectra["vint_between"].rms), rel=1e-6)
    assert result.resistor_ratio == pytest.approx(1.0, rel=1e-4)


# jitter

