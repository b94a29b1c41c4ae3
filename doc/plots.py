import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lenif import measure
from lenif.sweep import CORNERS, read_figures

LABELS = {"1n": 1e-9, "10n": 10e-9, "100n": 100e-9, "1u": 1e-6}
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (6.4, 4.0)


def read_csv(path):
    with open(path) as stream:
        rows = [line for line in stream if not line.startswith("#")]
    return list(csv.DictReader(rows))


def linearity_figures(run):
    return {corner: read_figures(run / "linearity" / corner / "post.log") for corner in CORNERS}


def save(figure, path, title):
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def rate_plot(figures, name, output):
    figure, (rates, residuals) = plt.subplots(2, 1, figsize=(SIZE[0], 5.0), sharex=True)
    currents = np.array(list(LABELS.values()))
    for corner in CORNERS:
        values = figures[corner]
        rates.loglog(currents, [values[f"rate_{label}_khz"] * 1e3 for label in LABELS], "o-",
                     color=COLOURS[corner], label=corner)
        residuals.semilogx(currents, [values[f"residual_{label}_pct"] for label in LABELS], "o-",
                           color=COLOURS[corner], label=corner)
    residuals.axhspan(-2, 2, color="0.9", zorder=0)
    rates.set_ylabel("pulse rate (Hz)")
    residuals.set_ylabel("error of reading (%)")
    residuals.set_xlabel("input current (A)")
    rates.legend(fontsize=8)
    for axes in (rates, residuals):
        axes.grid(True, which="both", alpha=0.3)
    save(figure, output / "rate.png", f"Rate and error against the fitted line, extracted core, {name}")


def supply_plot(figures, name, output):
    figure, axes = plt.subplots(figsize=SIZE)
    currents = np.array(list(LABELS.values()))
    for corner in CORNERS:
        axes.semilogx(currents, [figures[corner][f"idd_{label}_ua"] for label in LABELS], "o-",
                      color=COLOURS[corner], label=corner)
    axes.axhline(12, color="0.5", linestyle="--", linewidth=1, label="limit, tt only")
    axes.set_xlabel("input current (A)")
    axes.set_ylabel("supply current (uA)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, output / "supply.png", f"Supply current, input and references excluded, extracted core, {name}")


def packet_window(table, vdd):
    """One whole period at 1 uA after lock, from 50 ns before a packet starts."""
    time = table["time"]
    edges = measure.rising_edges(time, table["pulse"], vdd / 2)
    if len(edges) < 4:
        raise SystemExit("plots: fewer than four packets in the 1 uA record")
    start = edges[-3] - 50e-9
    stop = start + (edges[-2] - edges[-3])
    inside = (time >= start) & (time <= stop)
    return (time[inside] - edges[-3]) * 1e9, (table["iin"][inside] - table["vref"][inside]) * 1e3


def ground_plot(run, name, output):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        table = measure.read_table(run / "linearity" / corner / "linearity_1u.txt", ["time", "pulse", "iin", "vref", "vdd"])
        time, error = packet_window(table, table["vdd"][0])
        axes.plot(time, error, color=COLOURS[corner], label=corner)
    axes.set_xlabel("time from the packet's pulse edge (ns)")
    axes.set_ylabel("v(iin) - vref (mV)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, output / "virtual_ground.png", f"Virtual ground over one period at 1 uA, extracted core, {name}")


def model_plot(folder, figures, name, output):
    sweep = read_csv(folder / "model_sweep.csv")
    spots = read_csv(folder / "model_spots.csv")
    currents = np.array([float(row["current_a"]) for row in sweep])
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        axes.semilogx(currents, [float(row[f"residual_{corner}_pct"]) for row in sweep], color=COLOURS[corner],
                      label=f"model, {corner}")
        axes.semilogx(list(LABELS.values()), [figures[corner][f"residual_{label}_pct"] for label in LABELS], "o",
                      color=COLOURS[corner], label=f"transistors, {corner}")
    axes.axhspan(-2, 2, color="0.9", zorder=0)
    axes.set_ylim(-4, 2)
    axes.set_xlabel("input current (A)")
    axes.set_ylabel("error of reading (%)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    spot = ", ".join(f"{float(row['current_a']) * 1e9:g} nA {float(row['model_error_pct']):+.2f} %" for row in spots)
    axes.set_title(f"model against transistors at tt: {spot}", fontsize=8)
    save(figure, output / "model_sweep.png", f"Model fine sweep against the decade points, {name}")


def decision_plot(folder, name, output):
    rows = [row for row in read_csv(folder / "model_decisions.csv") if row["corner"] == "tt"]
    figure, axes = plt.subplots(figsize=SIZE)
    for current, colour in (("1e-08", "tab:blue"), ("1e-06", "tab:orange")):
        for sign, marker, style in ((1, "^", "-"), (-1, "v", "--")):
            chosen = [row for row in rows if row["current_a"] == current and np.sign(float(row["step"])) == sign]
            steps = [abs(float(row["step"])) * 100 for row in chosen]
            errors = [float(row["error_pct"]) for row in chosen]
            label = f"{float(current) * 1e9:g} nA, step {'up' if sign > 0 else 'down'}"
            axes.plot(steps, errors, style, marker=marker, color=colour, label=label, markersize=4)

    # no error in all the draws plots as zero, below the linear part of the axis
    draws = int(rows[0]["draws"])
    axes.set_yscale("symlog", linthresh=100 / draws)
    axes.axvline(1, color="0.5", linestyle=":", linewidth=1)
    axes.set_xlabel("input step (%)")
    axes.set_ylabel("decision error rate (%)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, output / "model_decisions.png",
         f"Model decision error rate at tt, windows of 256 counts, {draws} draws, {name}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from a sign-off run and the model's tables")
    parser.add_argument("run", type=Path, help="the run's build/signoff/lenif/spec folder")
    parser.add_argument("--name", required=True, help="the run, as the plots name it")
    parser.add_argument("--model-name", required=True, help="the model runs, as the plots name them")
    parser.add_argument("--output", type=Path, default=Path(__file__).resolve().parent)
    arguments = parser.parse_args(argv)

    figures = linearity_figures(arguments.run)
    rate_plot(figures, arguments.name, arguments.output)
    supply_plot(figures, arguments.name, arguments.output)
    ground_plot(arguments.run, arguments.name, arguments.output)
    model_plot(arguments.output, figures, f"{arguments.model_name}; points from {arguments.name}", arguments.output)
    decision_plot(arguments.output, arguments.model_name, arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
