#!/usr/bin/env python3
# Datasheet curves from one sign-off run

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from dash_steer.linearity import endpoint_inl_dnl, read_staircase  # noqa: E402
from dash_steer.waveform import read_table  # noqa: E402

CORNERS = ["typical", "slow", "fast"]
SIZE = (6.4, 3.4)
DPI = 100


def run_folder(spec, bench, corner):
    folder = spec / bench / corner
    if not folder.is_dir():
        raise ValueError(f"no run folder {folder}")
    return folder


def sample_folders(spec, bench):
    """Return the sample folders of a bench, which must hold the same samples at every corner."""
    found = {corner: sorted((spec / bench).glob(f"{corner}_sample_*")) for corner in CORNERS}
    missing = [corner for corner, folders in found.items() if not folders]
    if missing:
        raise ValueError(f"no {bench} sample folders for {', '.join(missing)} under {spec / bench}")
    numbers = {corner: {folder.name.rpartition("_")[2] for folder in folders} for corner, folders in found.items()}
    if len({frozenset(samples) for samples in numbers.values()}) != 1:
        raise ValueError(f"the corners of {spec / bench} hold different samples: "
                         + ", ".join(f"{corner} {len(samples)}" for corner, samples in numbers.items()))
    return [folder for folders in found.values() for folder in folders]


def save(figure, path, source):
    figure.text(0.99, 0.01, source, ha="right", va="bottom", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def linearity(spec, out, label):
    # find the sample with the largest |INL| over every corner
    worst = None
    for folder in sample_folders(spec, "linearity"):
        currents, _ = read_staircase(folder / "staircase.txt")
        inl, dnl = endpoint_inl_dnl(currents)
        if worst is None or np.max(np.abs(inl)) > worst[0]:
            worst = (float(np.max(np.abs(inl))), folder.name, inl, dnl)
    _, name, inl, dnl = worst

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    top.plot(np.arange(256), inl, lw=0.9)
    top.set_ylabel("INL (LSB)")
    bottom.plot(np.arange(255) + 0.5, dnl, lw=0.9, color="C1")
    bottom.set_ylabel("DNL (LSB)")
    bottom.set_xlabel("code")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    top.set_title(f"Static linearity, worst sample ({name.replace('_', ' ')}), extracted array")
    save(figure, out / "inl_dnl.png", f"{label}, linearity bench")


def wakeup(spec, out, label):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        table = read_table(run_folder(spec, "wakeup", corner) / "wakeup.txt", ["i(vsense_p)", "i(vsense_n)"])
        time = table["time"] * 1e6
        line, = axis.plot(time, table["i(vsense_p)"] * 1e3, lw=0.9, label=f"{corner}, ioutp")
        axis.plot(time, (table["i(vsense_p)"] + table["i(vsense_n)"]) * 1e3, lw=0.9, ls="--",
                  color=line.get_color(), label=f"{corner}, ioutp + ioutn")
    axis.axvline(0.1, color="0.5", lw=0.7, ls=":")
    axis.set_xlabel("time (us), pd falls at 0.1 us")
    axis.set_ylabel("output current (mA)")
    axis.set_title("Wake-up at code 1023, logic acting, extracted array")
    axis.legend(fontsize=7, ncol=3, loc="lower right")
    axis.grid(alpha=0.3)
    save(figure, out / "wakeup.png", f"{label}, wakeup bench")


def powerdown(spec, out, label):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        table = read_table(run_folder(spec, "powerdown", corner) / "powerdown.txt", ["itotal"])
        axis.semilogy(table["time"] * 1e6, np.maximum(table["itotal"] * 1e6, 1e-3), lw=0.9, label=corner)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("analog supply current (uA)")
    axis.set_title("Power-down entry, reference removed and clock stopped")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3, which="both")
    save(figure, out / "powerdown.png", f"{label}, powerdown bench")


def read_columns(path, names):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path}: no rows")
    return {name: np.array([float(row[name]) for row in rows]) for name in names}


def spectrum(spec, out, label):
    table = read_columns(run_folder(spec, "model", "typical") / "spectrum.csv", ["frequency_hz", "level_dbc"])
    figure, axis = plt.subplots(figsize=SIZE)
    # leave out the DC bin, which holds the mid-scale current
    axis.plot(table["frequency_hz"][1:] / 1e6, np.maximum(table["level_dbc"][1:], -140), lw=0.7)
    axis.set_xlabel("frequency (MHz), 1.013 MHz tone at 50 MS/s")
    axis.set_ylabel("level (dBc)")
    axis.set_title("Model output spectrum of the array at the 99 % SFDR level")
    axis.set_ylim(-140, 5)
    axis.grid(alpha=0.3)
    save(figure, out / "spectrum.png", f"{label}, model bench at typical")


def population(spec, out, label):
    table = read_columns(run_folder(spec, "model", "typical") / "population.csv", ["inl_lsb", "dnl_lsb"])
    figure, axis = plt.subplots(figsize=SIZE)
    bins = np.linspace(0, 1.05, 43)
    axis.hist(np.abs(table["inl_lsb"]), bins=bins, alpha=0.7, label="worst |INL|")
    axis.hist(np.abs(table["dnl_lsb"]), bins=bins, alpha=0.7, label="worst |DNL|")
    axis.axvline(0.5, color="C1", lw=0.8, ls="--")
    axis.axvline(1.0, color="C0", lw=0.8, ls="--")
    axis.set_xlabel("LSB")
    axis.set_ylabel("arrays")
    axis.set_title(f"Model population of {len(table['inl_lsb'])} arrays at typical")
    axis.legend(fontsize=8)
    save(figure, out / "yield.png", f"{label}, model bench at typical")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="run folder of signoff run, e.g. build/signoff/dash_steer/spec")
    parser.add_argument("--label", required=True, help="name of the run, printed on every plot")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "plots")
    arguments = parser.parse_args()
    print(f"plots: drawing from {arguments.spec} into {arguments.out}", flush=True)

    # draw every curve, and fail on the first missing record
    try:
        if not arguments.spec.is_dir():
            raise ValueError(f"no run folder {arguments.spec}; the plots need the folders of a whole signoff run")
        arguments.out.mkdir(parents=True, exist_ok=True)
        for draw in (linearity, wakeup, powerdown, spectrum, population):
            draw(arguments.spec, arguments.out, arguments.label)
    except (OSError, ValueError) as error:
        print(f"plots: FAILED, {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
