import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

from lenif import measure, model
from lenif.measure import MeasureError

CORNERS = ("tt", "ss_cold", "ff_hot")
DECADES = (1e-9, 10e-9, 100e-9, 1e-6)
POINTS_PER_DECADE = 40
SWEEP = (300e-12, 1.6e-6)
SPOTS = {"3n": 3e-9, "30n": 30e-9, "300n": 300e-9}
DECISION_CURRENTS = (10e-9, 1e-6)
DECISION_STEPS = (0.001, 0.002, 0.003, 0.004, 0.005, 0.0075, 0.01, 0.015, 0.02)

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_figures(path):
    """Every line of a model bench's log is a figure; anything else fails."""
    if not path.is_file():
        raise MeasureError(f"{path} does not exist; run the model bench at that corner first")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        found = FIGURE.match(line)
        if not found:
            raise MeasureError(f"{path}:{number}: not a figure: {line.strip()[:80]!r}")
        name, text = found.groups()
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}:{number}: {name} is not a number: {text!r}")
        if name in figures:
            raise MeasureError(f"{path}:{number}: {name} printed twice")
        figures[name] = value
    if not figures:
        raise MeasureError(f"{path} holds no figures")
    return figures


def read_parameters(path, corner):
    """Model parameters at one corner from the committed model_parameters.csv."""
    if not path.is_file():
        raise MeasureError(f"{path} does not exist; run make model")
    with open(path) as stream:
        rows = list(csv.DictReader(line for line in stream if not line.startswith("#")))
    if not rows or corner not in rows[0]:
        raise MeasureError(f"{path} has no column for corner {corner}")
    figures = {}
    for row in rows:
        try:
            figures[row["figure"]] = float(row[corner])
        except (KeyError, TypeError, ValueError):
            raise MeasureError(f"{path}: unreadable row {row}")
    return model.from_printed(figures)


def log_path(runs, corner):
    return runs / corner / "spec" / "model" / corner / "command.log"


def sweep_currents():
    low, high = (math.log10(value) for value in SWEEP)
    count = int(round((high - low) * POINTS_PER_DECADE)) + 1
    currents = np.logspace(low, high, count)
    return np.unique(np.concatenate((currents, DECADES)))


def fine_sweep(parameters):
    """Model rate over the sweep and its error of reading against the line fitted at the decade points."""
    currents = sweep_currents()
    rates = model.rate(currents, parameters)
    line = measure.relative_fit(DECADES, model.rate(np.array(DECADES), parameters))
    residuals = 100 * (rates - (line.slope * currents + line.intercept)) / rates
    return currents, rates, residuals, line


def spot_checks(figures, parameters):
    rows = []
    for label, current in SPOTS.items():
        name = f"rate_{label}_khz"
        if name not in figures:
            raise MeasureError(f"the tt run has no {name}; run it with MODEL_SPOTS={','.join(SPOTS)}")
        transistor = figures[name] * 1e3
        expected = float(model.rate(current, parameters))
        rows.append((current, transistor, expected, 100 * (expected / transistor - 1)))
    return rows


def decision_table(parameters):
    rows = []
    for current in DECISION_CURRENTS:
        for step in DECISION_STEPS:
            for sign in (1, -1):
                result = model.decisions(current, sign * step, parameters)
                rows.append((current, sign * step, result.errors, result.draws, result.error_pct))
    return rows


def write_csv(path, comment, header, rows):
    with open(path, "w", newline="") as stream:
        for line in comment:
            stream.write(f"# {line}\n")
        writer = csv.writer(stream)
        writer.writerow(header)
        for row in rows:
            writer.writerow([value if isinstance(value, (int, str)) else f"{value:.6g}" for value in row])


def main(argv=None):
    parser = argparse.ArgumentParser(description="model fine sweep and decision error rate from model bench runs")
    parser.add_argument("runs", type=Path, help="folder with one signoff sim output folder for each corner")
    parser.add_argument("output", type=Path, help="folder for the CSV files")
    parser.add_argument("--run", required=True, help="name of the run the figures come from, written into each file")
    arguments = parser.parse_args(argv)

    try:
        figures = {corner: read_figures(log_path(arguments.runs, corner)) for corner in CORNERS}
        parameters = {corner: model.from_printed(figures[corner]) for corner in CORNERS}
        sweeps = {corner: fine_sweep(parameters[corner]) for corner in CORNERS}
        spots = spot_checks(figures["tt"], parameters["tt"])
        decisions = {corner: decision_table(parameters[corner]) for corner in CORNERS}
    except MeasureError as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1

    source = f"generated by lenif/sweep.py (make model) from {arguments.run}"
    output = arguments.output
    output.mkdir(parents=True, exist_ok=True)

    write_csv(output / "model_parameters.csv", [source],
              ["figure", *CORNERS], [(name, *(figures[corner][name] for corner in CORNERS))
                                     for name in model.PRINTED])

    currents = sweeps["tt"][0]
    header = ["current_a"]
    columns = [currents]
    for corner in CORNERS:
        header += [f"rate_{corner}_hz", f"residual_{corner}_pct"]
        columns += [sweeps[corner][1], sweeps[corner][2]]
    write_csv(output / "model_sweep.csv", [source, "residual: error of reading against the line fitted at 1 nA, 10 nA, 100 nA and 1 uA"],
              header, zip(*columns))

    write_csv(output / "model_spots.csv", [source, "transistor rates of the whole circuit at tt against the tt model"],
              ["current_a", "transistor_hz", "model_hz", "model_error_pct"], spots)

    rows = [(corner, *row) for corner in CORNERS for row in decisions[corner]]
    write_csv(output / "model_decisions.csv",
              [source, f"windows of {model.DECISION_COUNTS} counts at the reference rate, "
                       f"{model.DECISION_DRAWS} draws from seed {model.DECISION_SEED} each"],
              ["corner", "current_a", "step", "errors", "draws", "error_pct"], rows)

    for corner in CORNERS:
        currents, rates, residuals, line = sweeps[corner]
        inside = (currents >= DECADES[0]) & (currents <= DECADES[-1])
        worst = measure.worst(residuals[inside])
        onset = model.saturation_current(parameters[corner])
        print(f"{corner}: gain {line.slope * 1e-12:.4f} kHz/nA, worst residual from 1 nA to 1 uA {worst:+.3f} %, "
              f"saturates from {onset * 1e6:.3g} uA")
    for current, transistor, expected, error in spots:
        print(f"tt {current * 1e9:g} nA: transistors {transistor / 1e3:.4f} kHz, model {expected / 1e3:.4f} kHz, {error:+.3f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
