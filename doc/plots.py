#!/usr/bin/env python3
import csv
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import FormatStrFormatter  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

OUT = ROOT / "build/plots"
RECORDS = ROOT / "doc/records"
TARGET_HZ = 5e3

# supply and temperature of each corner
CORNERS = {"typical": (3.3, 27), "slow_cold": (3.0, 0), "fast_hot": (3.6, 70)}
RUNS = [("signoff/palwell.toml", "gm_dc", "typical"),
        ("benches/datasheet.toml", "noise_spectrum", "typical")]
RUNS += [("signoff/palwell.toml", "trim", corner) for corner in CORNERS]


class PlotError(Exception):
    pass


def run(config, bench, corner):
    """One signoff sim run, nominal sample only; the folder of its tables."""
    folder = OUT / f"{bench}_{corner}"
    subprocess.run(["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", str(folder)],
                   cwd=ROOT, check=True)
    return folder / "spec" / bench / corner


def save(figure, name, source):
    """Write doc/NAME with the run that made it in small print at the foot."""
    figure.text(0.01, 0.01, source, fontsize=5.5, color="grey", va="bottom")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(ROOT / "doc" / name)
    plt.close(figure)
    print(f"plots.py: wrote doc/{name}")


def relative(path):
    return str(path.relative_to(ROOT))


def new_axes():
    return plt.subplots(figsize=(5, 3.2), dpi=110)


# SIMULATED

def plot_gm(folder):
    table = measure.read_table(folder / "gm_dc.dat")
    vdiff, current = measure.column(table, "v-sweep"), measure.column(table, "iout")
    gm = np.gradient(current, vdiff)
    figure, axis = new_axes()
    axis.plot(vdiff * 1e3, gm * 1e9)
    axis.axhline(0.9 * gm.max() * 1e9, color="grey", linestyle=":")
    axis.set_xlabel("differential input (mV)")
    axis.set_ylabel("gm (nS)")
    axis.set_title("palwell_gm extracted, typical, mid code")
    axis.grid(True, alpha=0.3)
    save(figure, "gm_dc.png", f"signoff sim signoff/palwell.toml gm_dc, {relative(folder)}")


def response_axes(axis, title):
    axis.axhline(-3.01, color="grey", linestyle=":")
    axis.axvline(TARGET_HZ, color="grey", linestyle=":")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("VOUT / VIN (dB)")
    axis.set_ylim(-40, 3)
    axis.set_title(title)
    axis.legend(fontsize=7)
    axis.grid(True, which="both", alpha=0.3)


def plot_codes(folder):
    figure, axis = new_axes()
    for path in sorted(folder.glob("code*.dat"), key=lambda one: int(one.stem[4:])):
        data = measure.read_table(path)
        frequency, gain = measure.column(data, "frequency"), measure.column(data, "gain")
        axis.semilogx(frequency, 20 * np.log10(gain / gain[0]), label=path.stem.replace("code", "code "))
    response_axes(axis, "whole filter, typical (palwell_gm extracted)")
    save(figure, "response.png", f"signoff sim signoff/palwell.toml trim, {relative(folder)}")


def trim_code(folder):
    found = re.findall(r"^trim_code = (\d+)$", (folder / "command.log").read_text(), re.M)
    if len(found) != 1:
        raise PlotError(f"{relative(folder)}/command.log does not give one trim_code")
    return int(found[0])


def plot_trimmed(folders):
    figure, axis = new_axes()
    for corner, folder in folders.items():
        vdd, temp = CORNERS[corner]
        code = trim_code(folder)
        # the trim bench keeps its supply runs at 27 C and its temperature runs at 0 and 70 C
        name = f"v{vdd}.dat" if temp == 27 else f"t{temp}v{vdd}.dat"
        data = measure.read_table(folder / name)
        frequency, gain = measure.column(data, "frequency"), measure.column(data, "gain")
        corner_hz = measure.corner_hz(frequency, gain)
        axis.semilogx(frequency, 20 * np.log10(gain / gain[0]),
                      label=f"{corner}, code {code}: {corner_hz / 1e3:.3f} kHz")
    response_axes(axis, "whole filter at each corner's trim code")
    save(figure, "response_trimmed.png", f"signoff sim signoff/palwell.toml trim, {relative(OUT)}/trim_CORNER at each corner")


def plot_noise(folder):
    table = measure.read_table(folder / "noise_spectrum.dat")
    frequency, density = measure.column(table, "frequency"), measure.column(table, "inoise_spectrum")
    band = frequency <= TARGET_HZ
    total = np.sqrt(np.trapezoid(density[band] ** 2, frequency[band]))
    figure, axis = new_axes()
    axis.loglog(frequency, density * 1e6, label=f"10 Hz to 5 kHz: {total * 1e6:.1f} uV rms")
    axis.axvline(TARGET_HZ, color="grey", linestyle=":")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (uV/sqrt(Hz))")
    axis.yaxis.set_major_formatter(FormatStrFormatter("%g"))
    axis.yaxis.set_minor_formatter(FormatStrFormatter("%g"))
    axis.set_title("input-referred noise, typical, mid code")
    axis.legend(fontsize=7)
    axis.grid(True, which="both", alpha=0.3)
    save(figure, "noise.png", f"signoff sim benches/datasheet.toml noise_spectrum, {relative(folder)}")


# FROM THE MODEL RECORDS

TEXT_COLUMNS = ("corner", "sweep", "check")
QUALIFIED = ("agrees", "bracketed")          # marks under which a model figure stands against the transistors


def read_csv(path, columns):
    """Rows of a record table, numbers as floats; an empty cell (a failed point) stays None."""
    if not path.is_file():
        raise FileNotFoundError(path)
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or set(columns) - set(reader.fieldnames):
            raise PlotError(f"{relative(path)}: the header must hold {', '.join(columns)}")
        rows = list(reader)
    if not rows:
        raise PlotError(f"{relative(path)}: no rows")
    for row in rows:
        for column in columns:
            if column in TEXT_COLUMNS:
                continue
            try:
                row[column] = float(row[column]) if row[column] not in ("", None) else None
            except ValueError:
                raise PlotError(f"{relative(path)}: unreadable {column} {row[column]!r}") from None
    return rows


def plot_series(rows, x_key, y_key, select, axis, transistor_key=None):
    """One line a corner, open markers where the model is not qualified by the transistors; returns how many
    points had no value."""
    missing = 0
    selected = [row for row in rows if select(row)]
    if any(row[x_key] is None for row in selected):
        raise PlotError(f"a row has no {x_key}")
    if any(row.get("check") not in ("agrees", "differs", "bracketed", "unchecked") for row in selected):
        raise PlotError("a row has no mark of its check against the transistors")
    for corner in dict.fromkeys(row["corner"] for row in selected):
        series = sorted((row for row in selected if row["corner"] == corner), key=lambda row: row[x_key])
        missing += sum(row[y_key] is None for row in series)
        points = [row for row in series if row[y_key] is not None]
        if not points:
            continue
        line, = axis.plot([row[x_key] for row in points], [row[y_key] for row in points], label=corner)
        for qualified in (True, False):
            chosen = [row for row in points if (row["check"] in QUALIFIED) == qualified]
            axis.plot([row[x_key] for row in chosen], [row[y_key] for row in chosen], linestyle="none", marker="o",
                      markersize=3.5, color=line.get_color(), markerfacecolor=line.get_color() if qualified else "white")
        if transistor_key:
            checked = [row for row in series if row[transistor_key] is not None]
            axis.plot([row[x_key] for row in checked], [row[transistor_key] for row in checked], linestyle="none",
                      marker="x", markersize=6, color=line.get_color())
    if not axis.lines:
        raise PlotError(f"no {y_key} value to plot")
    return missing


def legend(axis):
    """Corners, then the meaning of the markers."""
    handles, labels = axis.get_legend_handles_labels()
    handles += [plt.Line2D([], [], color="grey", marker="o", linestyle="none", markersize=3.5),
                plt.Line2D([], [], color="grey", marker="o", markerfacecolor="white", linestyle="none", markersize=3.5),
                plt.Line2D([], [], color="grey", marker="x", linestyle="none", markersize=6)]
    labels += ["model, qualified", "model, differs or unchecked", "transistors"]
    axis.legend(handles, labels, fontsize=6)


def plot_thd():
    path = RECORDS / "model_thd.csv"
    rows = read_csv(path, ["corner", "sweep", "amplitude_vpp", "frequency_hz", "thd_dbc", "transistor_thd_dbc", "check"])
    sweeps = (("amplitude", "amplitude_vpp", "input amplitude (Vpp)", "thd_amplitude.png", "frequency_hz", "{:g} Hz"),
              ("frequency", "frequency_hz", "input frequency (Hz)", "thd_frequency.png", "amplitude_vpp", "{:g} Vpp"))
    for sweep, key, label, name, other, unit in sweeps:
        held = {row[other] for row in rows if row["sweep"] == sweep}
        at = f" at {unit.format(held.pop())}" if len(held) == 1 else ""
        figure, axis = new_axes()
        missing = plot_series(rows, key, "thd_dbc", lambda row: row["sweep"] == sweep, axis, "transistor_thd_dbc")
        if sweep == "frequency":
            axis.set_xscale("log")
        axis.set_xlabel(label)
        axis.set_ylabel("THD (dBc)")
        axis.set_title(f"THD against {sweep}{at}, model and transistors", fontsize=10)
        legend(axis)
        axis.grid(True, which="both", alpha=0.3)
        note = f", {missing} failed points not shown" if missing else ""
        save(figure, name, f"{relative(path)}{note}")
        if missing:
            print(f"plots.py: {relative(path)} has {missing} {sweep} points without a value")


def plot_trim_table():
    path = RECORDS / "model_trim_table.csv"
    rows = read_csv(path, ["corner", "code", "corner_hz", "transistor_hz", "check"])
    for row in rows:
        for key in ("corner_hz", "transistor_hz"):
            row[key.replace("_hz", "_khz")] = None if row[key] is None else row[key] / 1e3
    figure, axis = new_axes()
    missing = plot_series(rows, "code", "corner_khz", lambda row: True, axis, "transistor_khz")
    axis.axhline(TARGET_HZ / 1e3, color="grey", linestyle=":")
    axis.set_xlabel("trim code")
    axis.set_ylabel("-3 dB corner (kHz)")
    axis.set_title("corner frequency against trim code, model and transistors", fontsize=10)
    legend(axis)
    axis.grid(True, alpha=0.3)
    note = f", {missing} failed points not shown" if missing else ""
    save(figure, "trim_table.png", f"{relative(path)}{note}")
    if missing:
        print(f"plots.py: {relative(path)} has {missing} codes without a value")


def main():
    failures = []
    for maker, name in ((plot_thd, "thd_amplitude.png and thd_frequency.png were"), (plot_trim_table, "trim_table.png was")):
        try:
            maker()
        except FileNotFoundError as error:
            failures.append(f"{relative(Path(error.args[0]))} is not there, so {name} not made")
            print(f"plots.py: {failures[-1]}")
        except PlotError as error:
            failures.append(f"{error}, so {name} not made")
            print(f"plots.py: {failures[-1]}")

    with ThreadPoolExecutor(3) as pool:
        folders = dict(zip(RUNS, pool.map(lambda item: run(*item), RUNS)))
    plot_gm(folders[RUNS[0]])
    plot_noise(folders[RUNS[1]])
    trims = {corner: folders[("signoff/palwell.toml", "trim", corner)] for corner in CORNERS}
    plot_codes(trims["typical"])
    plot_trimmed(trims)

    for failure in failures:
        print(f"plots.py: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PlotError, measure.MeasureError, subprocess.CalledProcessError) as error:
        sys.exit(f"plots.py: {error}")
