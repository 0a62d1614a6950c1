# ============================================================================
# plots.py   Datasheet curves from the recorded results
# ============================================================================
"""Draws the datasheet's plots into doc/plots from the records in results/.
`make curves` records the small-signal curves first (the `record` step), and
`make plots` draws every plot. Each plot is generated, never edited by hand."""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
RESULTS = ROOT / "results"
PLOTS = ROOT / "doc" / "plots"
CORNERS = ("tt", "ss", "ss_cold", "ff")
BAND_HZ = (2.40e9, 2.48e9)
COLOURS = {"tt": "#1f77b4", "ss": "#d62728", "ss_cold": "#9467bd", "ff": "#2ca02c"}


class PlotError(RuntimeError):
    """A record that is missing or cannot be read."""


# ---- Records ---------------------------------------------------------------------

def read_columns(path, width):
    """Rows of a wrdata file as an array, every row exactly `width` numbers."""
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        parts = line.split()
        if len(parts) != width:
            raise PlotError(f"{path}:{number}: {len(parts)} columns, expected {width}")
        try:
            rows.append([float(part) for part in parts])
        except ValueError:
            raise PlotError(f"{path}:{number}: garbled number") from None
    if len(rows) < 2:
        raise PlotError(f"{path}: fewer than two rows")
    return np.array(rows)


def record_curves(runs, output):
    """results/curves.csv from the run folders of the curves bench."""
    lines = []
    for corner in CORNERS:
        folder = runs / corner
        sp = read_columns(folder / "curves_sp.dat", 4)
        nf = read_columns(folder / "curves_nf.dat", 2)
        for freq, s21, s11 in zip(sp[:, 0], sp[:, 1], sp[:, 3]):
            lines.append(f"{corner},sp,{freq:.6e},{s21:.4f},{s11:.4f},")
        for freq, value in zip(nf[:, 0], nf[:, 1]):
            lines.append(f"{corner},noise,{freq:.6e},,,{value:.4f}")

    header = [
        "# made by: make curves (doc/plots.py record)",
        "# signoff sim: signoff sim signoff/lna.toml curves --corner tt,ss,ss_cold,ff",
        "# source: extracted layout, lna_rf from build/extracted/lna_rf_nf.spice, comparators "
        "schematic",
        "corner,analysis,freq_hz,s21_db,s11_db,nf_db",
    ]
    output.write_text("\n".join(header + lines) + "\n")
    print(f"{output}: {len(lines)} rows")


def read_csv(path):
    """Data rows of a results CSV as dictionaries, comment lines skipped."""
    if not path.is_file():
        raise PlotError(f"{path}: missing, run its make target first")
    text = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    rows = list(csv.DictReader(text))
    if not rows:
        raise PlotError(f"{path}: no data rows")
    return rows


def column(rows, name, path):
    try:
        return np.array([float(row[name]) for row in rows])
    except (KeyError, ValueError):
        raise PlotError(f"{path}: column {name} missing or garbled") from None


# ---- Plots -----------------------------------------------------------------------

def figure(plt, title):
    fig, axis = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    axis.set_title(title, fontsize=10)
    axis.grid(True, alpha=0.3)
    return fig, axis


def save(fig, name):
    fig.tight_layout()
    path = PLOTS / name
    fig.savefig(path)
    print(f"wrote {path}")


def shade_band(axis):
    axis.axvspan(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9, color="#cccccc", alpha=0.5, lw=0)


def corner_rows(rows, corner, path, what):
    part = [row for row in rows if row["corner"] == corner]
    if not part:
        raise PlotError(f"{path}: no {what} at {corner}")
    return part


def plot_sparameters(plt):
    path = RESULTS / "curves.csv"
    rows = [row for row in read_csv(path) if row["analysis"] == "sp"]
    fig, axis = figure(plt, "S21 and S11, extracted lna_rf")
    shade_band(axis)
    for corner in CORNERS:
        part = corner_rows(rows, corner, path, "S-parameters")
        freq = column(part, "freq_hz", path) / 1e9
        axis.plot(freq, column(part, "s21_db", path), color=COLOURS[corner], label=corner)
        axis.plot(freq, column(part, "s11_db", path), color=COLOURS[corner], ls="--")
    axis.axhline(11, color="k", lw=0.8, ls=":")
    axis.axhline(-9, color="k", lw=0.8, ls=":")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("S21 solid, S11 dashed (dB)")
    axis.legend(fontsize=8, ncol=2)
    save(fig, "s21_s11.png")


def plot_noise(plt):
    path = RESULTS / "curves.csv"
    rows = [row for row in read_csv(path) if row["analysis"] == "noise"]
    fig, axis = figure(plt, "Noise figure, extracted lna_rf")
    shade_band(axis)
    for corner in CORNERS:
        part = corner_rows(rows, corner, path, "noise figure")
        axis.plot(column(part, "freq_hz", path) / 1e9, column(part, "nf_db", path),
                  color=COLOURS[corner], label=corner)
    axis.axhline(4.5, color="k", lw=0.8, ls=":")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("NF (dB)")
    axis.legend(fontsize=8)
    save(fig, "nf.png")


def plot_iip3(plt):
    fig, axis = figure(plt, "Two-tone sweep, extracted lna_rf")
    for corner in CORNERS:
        path = RESULTS / f"iip3-{corner}.csv"
        steps = [row for row in read_csv(path) if row["item"] == "step"]
        pin = column(steps, "pin_dbm", path)
        axis.plot(pin, column(steps, "fund_dbm", path), color=COLOURS[corner], marker="o",
                  ms=3, label=corner)
        axis.plot(pin, column(steps, "im3_high_dbm", path), color=COLOURS[corner], marker="s",
                  ms=3, ls="--")
    axis.set_xlabel("input power per tone (dBm)")
    axis.set_ylabel("fundamental solid, IM3 dashed (dBm)")
    axis.legend(fontsize=8)
    save(fig, "iip3_sweep.png")


def plot_compression(plt):
    fig, axis = figure(plt, "Compression, model against transistors")
    for corner in ("tt", "ss"):
        path = RESULTS / f"model-compression-{corner}.csv"
        rows = read_csv(path)
        model = [row for row in rows if row["source"] == "model"]
        points = [row for row in rows if row["source"] == "transistor"]
        if not model or not points:
            raise PlotError(f"{path}: needs model rows and a transistor point")
        axis.plot(column(model, "pin_dbm", path), column(model, "gain_db", path),
                  color=COLOURS[corner], label=f"model, {corner}")
        axis.plot(column(points, "pin_dbm", path), column(points, "gain_db", path),
                  color=COLOURS[corner], marker="o", ls="none", label=f"transistors, {corner}")
    axis.set_xlabel("input power (dBm)")
    axis.set_ylabel("gain (dB)")
    axis.legend(fontsize=8)
    save(fig, "compression.png")


def plot_detector(plt):
    path = RESULTS / "model-detector-tt.csv"
    rows = read_csv(path)
    fig, axis = figure(plt, "Detector law at tt, model against transistors")
    styles = {"input": "#1f77b4", "output": "#d62728"}
    for tap, colour in styles.items():
        model = [row for row in rows if row["tap"] == tap and row["source"] == "model"]
        points = [row for row in rows if row["tap"] == tap and row["source"] == "transistor"]
        if not model or not points:
            raise PlotError(f"{path}: needs model rows and transistor points at the {tap} tap")
        axis.plot(column(model, "power_dbm", path), -column(model, "reading_mv", path),
                  color=colour, label=f"model, {tap} tap")
        axis.plot(column(points, "power_dbm", path), -column(points, "reading_mv", path),
                  color=colour, marker="o", ls="none", label=f"transistors, {tap} tap")
    axis.set_yscale("log")
    axis.set_xlabel("power at the tap's node (dBm)")
    axis.set_ylabel("-dV at VDET (mV)")
    axis.legend(fontsize=8)
    save(fig, "detector.png")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/plots.py")
    steps = parser.add_subparsers(dest="step", required=True)
    record = steps.add_parser("record", help="write results/curves.csv from the curves runs")
    record.add_argument("runs", type=Path, help="run folder of the curves bench, one "
                        "folder a corner")
    steps.add_parser("draw", help="draw every plot into doc/plots")
    arguments = parser.parse_args(argv)

    try:
        if arguments.step == "record":
            record_curves(arguments.runs, RESULTS / "curves.csv")
            return 0

        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        PLOTS.mkdir(parents=True, exist_ok=True)
        for draw in (plot_sparameters, plot_noise, plot_iip3, plot_compression, plot_detector):
            draw(plt)
            plt.close("all")
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
