#!/usr/bin/env python3
import argparse
import csv
import datetime
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402
import model as model_bench  # noqa: E402
import trim  # noqa: E402
from fit import card_line  # noqa: E402

CONFIG = "signoff/palwell.toml"
CORNERS = ("typical", "slow_cold", "fast_hot")
RUNS = ROOT / "build/records/model"
RECORDS = ROOT / "doc/records"
JOBS = 3                                   # ngspice processes at once

# STIMULUS
AMPLITUDES_VPP = tuple(round(0.1 * step, 1) for step in range(1, 16))
FREQUENCIES_HZ = (100.0, 200.0, 500.0, 1e3, 2e3, 3e3, 4e3, 5e3)
TONE_VPP = 0.3
TONE_HZ = 1e3
POINTS_PER_PERIOD = 1000
SETTLE_PERIODS = 5
THD_PERIODS = 10
SPECTRUM_PERIODS = 200
SPECTRUM_HARMONICS = tuple(range(2, 11))
BENCH_THD_PERIODS = 2                      # as measure.py thd judges thd.dat

# TRIM
MID_CODE = 16
CODES = tuple(range(32))
TRANSISTOR_CODES = (0, 31)
TARGET_HZ = 5000.0
PAIR_CURRENTS = ("i1", "i2", "i3", "i4", "i5")
MODELS = {"t": "palwell_gm_t", "q": "palwell_gm_q"}

# the pair currents are a few nA, so abstol is set far below its 1 pA default
# interp writes the output on the fixed step, which the spectrum relies on
OPTIONS = (".options interp reltol=1e-6 abstol=1e-16 vntol=1e-9",)


class RecordError(Exception):
    pass


# PARSING

def read_params(path):
    """Both model cards as {name: value} under "t" and "q", and the capacitances c1 and c2, from model_params.spice."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    cards, capacitances = {}, {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".model" and len(words) > 3:
            key = next((key for key, name in MODELS.items() if name == words[1]), None)
            if key is None or key in cards or words[2] != "palwell_gm":
                raise RecordError(f"{path}: unexpected card {words[1]} {words[2]}")
            cards[key] = pairs_of(words[3:], path)
        elif words[0].lower() == ".param":
            capacitances |= pairs_of(words[1:], path)
        else:
            raise RecordError(f"{path}: unread line {line.strip()[:60]}")
    if sorted(cards) != sorted(MODELS):
        raise RecordError(f"{path}: the cards {', '.join(MODELS.values())} must both be present")
    for key, card in cards.items():
        missing = [name for name in (*PAIR_CURRENTS, "fmirror", "w") if name not in card]
        if missing:
            raise RecordError(f"{path}: {MODELS[key]} lacks {', '.join(missing)}")
    if sorted(capacitances) != ["c1", "c2"] or min(capacitances.values()) <= 0:
        raise RecordError(f"{path}: the .param line must give c1 and c2, both positive")
    return {"cards": cards, "c1": capacitances["c1"], "c2": capacitances["c2"]}


def pairs_of(words, path):
    values = {}
    for word in words:
        name, _, text = word.partition("=")
        try:
            values[name.lower()] = float(text)
        except ValueError:
            raise RecordError(f"{path}: unreadable setting {word}") from None
        if not math.isfinite(values[name.lower()]):
            raise RecordError(f"{path}: {word} is not finite")
    return values


def read_figures(path):
    """{name: value} of every "name = number" line a bench printed to its log."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such log")
    figures = {}
    for line in path.read_text().splitlines():
        found = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if found:
            try:
                figures[found[1]] = float(found[2])
            except ValueError:
                raise RecordError(f"{path}: unreadable figure {line.strip()}") from None
    return figures


def figure(figures, name, path):
    if name not in figures or not math.isfinite(figures[name]):
        raise RecordError(f"{path}: no figure {name}")
    return figures[name]


# TRIM SCALING

def tail_ratios(table, mid=MID_CODE):
    """{code: (VBT tail, VBQ tail)} over the tails at the mid code, from the dac bench's table."""
    codes = measure.column(table, "code")
    if not np.all(codes == np.round(codes)) or sorted(int(code) for code in codes) != list(CODES):
        raise RecordError("the DAC table must hold each code 0 to 31 once")
    tail, quarter = measure.column(table, "itail"), measure.column(table, "iquarter")
    if min(tail.min(), quarter.min()) <= 0:
        raise RecordError("a tail current in the DAC table is not positive")
    row = {int(code): index for index, code in enumerate(codes)}
    return {code: (tail[row[code]] / tail[row[mid]], quarter[row[code]] / quarter[row[mid]]) for code in CODES}


def scaled_card(values, ratio):
    """A card with its pair currents and mirror pole scaled by the tail ratio; widths, capacitances and go held."""
    if not ratio > 0:
        raise RecordError(f"tail ratio {ratio} is not positive")
    return {key: value * ratio if key in (*PAIR_CURRENTS, "fmirror") else value for key, value in values.items()}


# SPECTRA

def harmonic_dbc(time, signal, frequency, periods, harmonic):
    """Level of one harmonic against the fundamental over the last whole periods."""
    span = periods / frequency
    fundamental = measure.tone(time, signal, frequency, span)
    check_fundamental(fundamental, signal)
    level = measure.tone(time, signal, harmonic * frequency, span)
    return 20 * math.log10(max(level, 1e-30) / fundamental)


def check_fundamental(amplitude, signal):
    # rounding leaves a few aV in a flat record, so the tone must reach a share of the swing and 1 nV
    if not amplitude >= max(1e-9, 1e-3 * np.ptp(signal) / 2):
        raise measure.MeasureError(f"no fundamental: {amplitude:.3g} V against a swing of {np.ptp(signal):.3g} V")


def spectrum(time, signal, frequency, periods, harmonics=SPECTRUM_HARMONICS, points=POINTS_PER_PERIOD):
    """Harmonic levels, floor and largest spur, in dBc, over the last whole periods.

    The record is resampled on an even grid of whole periods, so every harmonic falls in one bin. The floor
    is the median of the other bins up to the highest harmonic asked, the spur the largest of them.
    """
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.shape != signal.shape or len(time) < 2 or not np.all(np.diff(time) > 0):
        raise measure.MeasureError("the record's time must rise, with one value for each point")
    if periods < 2 or int(periods) != periods:
        raise measure.MeasureError("the spectrum needs two whole periods or more")
    if max(harmonics) * 2 >= points:
        raise measure.MeasureError(f"{points} points a period cannot hold harmonic {max(harmonics)}")
    span = periods / frequency
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise measure.MeasureError(f"the record is {time[-1] - time[0]:.3g} s long, shorter than {periods} periods")
    count = int(periods * points)
    grid = time[-1] - span + span * np.arange(count) / count
    bins = np.abs(np.fft.rfft(np.interp(grid, time, signal))) * 2 / count
    fundamental = bins[int(periods)]
    check_fundamental(fundamental, signal)
    levels = 20 * np.log10(np.maximum(bins, 1e-300) / fundamental)

    top = int(periods) * max(harmonics)
    rest = np.arange(1, top + 1)
    rest = rest[rest % int(periods) != 0]
    spur = rest[np.argmax(levels[rest])]
    return {"harmonics": {k: levels[k * int(periods)] for k in harmonics},
            "floor_dbc": float(np.median(levels[rest])),
            "spur_dbc": float(levels[spur]), "spur_hz": spur * frequency / periods}


def worst(rows, key):
    """The row with the highest value of key, the first one on a tie; rows without a value are passed over."""
    judged = [row for row in rows if row.get(key) is not None]
    if not judged:
        raise RecordError(f"no row holds {key}")
    return max(judged, key=lambda row: row[key])


# OUTPUT

def write_csv(path, columns, rows):
    """One line a row; a value that is missing, as for a failed run, is left empty, never written as zero."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        for row in rows:
            if set(row) - set(columns):
                raise RecordError(f"unexpected columns {sorted(set(row) - set(columns))}")
            writer.writerow(["" if row.get(column) is None else text_of(row[column]) for column in columns])


def text_of(value):
    if isinstance(value, float):
        if not math.isfinite(value):
            raise RecordError(f"value {value} is not finite")
        return f"{value:.6g}"
    return str(value)


def cell(value, digits=1, suffix=""):
    return "failed" if value is None else f"{value:.{digits}f}{suffix}"


def table(header, rows):
    return [f"| {' | '.join(header)} |", f"|{'---|' * len(header)}", *(f"| {' | '.join(map(str, row))} |" for row in rows)]


def last_line(text):
    lines = [line.strip() for line in text.strip().splitlines() if line.strip()]
    return lines[-1] if lines else "no output"


def relative(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


class Log:
    """Failures of one record, each with its last error line."""

    def __init__(self):
        self.failures = []

    def attempt(self, label, action, *arguments):
        try:
            return action(*arguments)
        except (RecordError, measure.MeasureError) as error:
            self.failures.append((label, last_line(str(error))))
        except SystemExit as error:
            # trim.simulate leaves through sys.exit when ngspice fails
            self.failures.append((label, last_line(str(error.code))))
        except Exception as error:
            self.failures.append((label, f"{type(error).__name__}: {last_line(str(error))}"))
        return None


# SIGNOFF RUNS

def bench_folder(bench, corner):
    base = RUNS / corner if bench == "model" else RUNS / bench / corner
    return base, base / "spec" / bench / corner


def run_bench(bench, corner, reuse, product):
    """Folder of one `signoff sim` run of a bench, made anew unless reuse is asked and its product is there."""
    base, folder = bench_folder(bench, corner)
    if reuse and (folder / product).is_file():
        return {"folder": folder, "reused": True, "made": (folder / product).stat().st_mtime}
    (folder / product).unlink(missing_ok=True)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "--out", relative(base)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    base.parent.mkdir(parents=True, exist_ok=True)
    Path(f"{base}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not (folder / product).is_file():
        raise RecordError(f"{' '.join(command)} failed with exit code {done.returncode}: {last_line(done.stdout + done.stderr)}")
    return {"folder": folder, "reused": False, "made": (folder / product).stat().st_mtime}


def spice_init(corner):
    return {**os.environ, "SPICE_USERINIT_DIR": str(RUNS / corner / "spice")}


def run_ngspice(folder, name, text, corner):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.dat").unlink(missing_ok=True)
    try:
        measure.run_ngspice(folder, name, text, env=spice_init(corner))
    except measure.MeasureError as error:
        raise RecordError(str(error)) from None
    return measure.read_table(folder / f"{name}.dat")


# MODEL DECKS

def model_deck(title, model, cards, source, analysis, vectors):
    lines = [card_line(MODELS[key], values) for key, values in cards.items()]
    return model_bench.model_deck(title, lines, model["osdi"], model["c1"], model["c2"], source, analysis, vectors, OPTIONS)


def tone_run(folder, name, model, vpp, frequency, periods):
    """Time and OUTF of the behavioural filter over the measured periods and one before them."""
    step = 1 / (frequency * POINTS_PER_PERIOD)
    start, stop = (SETTLE_PERIODS - 1) / frequency, (SETTLE_PERIODS + periods) / frequency
    text = model_deck(f"model records: {vpp * 1e3:.0f} mVpp at {frequency:g} Hz", model, model["cards"],
                      f"VSRC vsrc 0 SIN(0.9 {vpp / 2:.6g} {frequency:.9g} 0)",
                      f"tran {step:.9e} {stop:.9e} {start:.9e} {step:.9e}", [f"wrdata {name}.dat v(outf)"])
    data = run_ngspice(folder, name, text, model["corner"])
    return measure.column(data, "time"), measure.column(data, "outf")


def ac_corner(folder, name, model, cards):
    text = model_deck("model records: trimmed response", model, cards, "VSRC vsrc 0 DC 0.9 AC 1",
                      "ac dec 100 100 50k", ["let gain = abs(v(outf)/v(vin))", f"wrdata {name}.dat gain"])
    data = run_ngspice(folder, name, text, model["corner"])
    return measure.corner_hz(measure.column(data, "frequency"), measure.column(data, "gain"))


def load_model(corner, run):
    folder = run["folder"]
    model = read_params(folder / "model_params.spice")
    osdi = folder / "palwell_gm.osdi"
    if not osdi.is_file():
        raise RecordError(f"{relative(osdi)}: no such file")
    settings = json.loads((folder / "model_params.json").read_text())
    bench = read_figures(folder / "command.log")
    return model | {"corner": corner, "osdi": osdi, "folder": folder, "reused": run["reused"],
                    "vdd": float(settings["vdd"]), "temp": float(settings["temp"]),
                    "bench_model_hz": figure(bench, "model_corner_hz", folder / "command.log"),
                    "bench_transistor_hz": figure(bench, "transistor_corner_hz", folder / "command.log")}


def parallel(jobs):
    """Results of (action, arguments) pairs, JOBS at a time, in order."""
    with ThreadPoolExecutor(JOBS) as pool:
        return list(pool.map(lambda job: job[0](*job[1:]), jobs))


def stage_runs(log, wanted, reuse):
    """Run (or reuse) the signoff benches; {(bench, corner): run or None}."""
    products = {"model": "model_params.spice", "dac": "dac.dat", "thd": "thd.dat"}
    results = parallel([(log.attempt, f"{bench} bench at {corner}", run_bench, bench, corner, reuse, products[bench])
                        for bench, corner in wanted])
    return dict(zip(wanted, results))


def load_models(log, runs):
    models = {}
    for (bench, corner), run in runs.items():
        if bench == "model" and run is not None:
            models[corner] = log.attempt(f"model parameters at {corner}", load_model, corner, run)
    return models


def transistor_thd(runs):
    run = runs[("thd", "typical")]
    if run is None:
        raise RecordError("the thd bench at typical gave no run")
    folder = run["folder"]
    data = measure.read_table(folder / "thd.dat")
    figures = read_figures(folder / "post.log")
    return {"folder": folder, "reused": run["reused"], "time": measure.column(data, "time"),
            "vout": measure.column(data, "vout"), "thd_dbc": figure(figures, "thd_dbc", folder / "post.log")}


# RECORD TEXT

def heading(title, record, arguments):
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    described = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    command = f"python3 benches/model_records.py {record}" + (" --reuse" if arguments.reuse else "")
    return [f"# {title}", "", f"Written by `{command}` on {stamp} at commit {described.stdout.strip() or 'unknown'}.", ""]


def run_rows(runs):
    rows = []
    for (bench, corner), run in runs.items():
        if run is None:
            rows.append((f"{bench} at {corner}", "failed", "see the failures below"))
            continue
        made = datetime.datetime.fromtimestamp(run["made"], datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        how = f"reused, made {made}" if run["reused"] else f"run for this record, {made}"
        rows.append((f"{bench} at {corner}", f"`{relative(run['folder'])}`", how))
    return table(["bench", "run folder", "source"], rows)


def failure_lines(log):
    lines = ["## Failures", ""]
    if not log.failures:
        return lines + ["Every run and measurement gave a figure.", ""]
    lines += [f"{len(log.failures)} runs or measurements gave no figure. Their values are left empty in the CSV table.", ""]
    return lines + [f"- {label}, failed: `{message}`" for label, message in log.failures] + [""]


def finish(log, path, lines, columns, rows):
    log.attempt("CSV table", write_csv, path.with_suffix(".csv"), columns, rows)
    path.with_suffix(".md").write_text("\n".join(lines + failure_lines(log)))
    print(f"model_records.py: wrote {relative(path.with_suffix('.md'))} and {path.with_suffix('.csv').name}; "
          f"{len(log.failures)} failures")
    return 1 if log.failures else 0


# THD RECORD

def record_thd(arguments):
    log = Log()
    wanted = [("model", corner) for corner in CORNERS] + [("thd", "typical")]
    runs = stage_runs(log, wanted, arguments.reuse)
    models = load_models(log, runs)
    folder = ROOT / "build/records/model_thd"

    points = [(corner, "amplitude", vpp, TONE_HZ) for corner in CORNERS for vpp in AMPLITUDES_VPP]
    points += [(corner, "frequency", TONE_VPP, frequency) for corner in CORNERS for frequency in FREQUENCIES_HZ]

    def measure_point(corner, sweep, vpp, frequency):
        label = f"model THD at {corner}, {vpp * 1e3:.0f} mVpp, {frequency:g} Hz"
        if models.get(corner) is None:
            log.failures.append((label, f"no model parameters at {corner}"))
            return None
        name = f"{corner}_{sweep}_{vpp * 1e3:.0f}mvpp_{frequency:g}hz"

        def one():
            time, outf = tone_run(folder / corner, name, models[corner], vpp, frequency, THD_PERIODS)
            return measure.thd_dbc(time, outf, frequency, THD_PERIODS)
        return log.attempt(label, one)

    values = parallel([(measure_point, *point) for point in points])
    rows = [{"corner": corner, "sweep": sweep, "amplitude_vpp": vpp, "frequency_hz": frequency, "thd_dbc": value}
            for (corner, sweep, vpp, frequency), value in zip(points, values)]
    transistor = log.attempt("transistor THD at typical", transistor_thd, runs)

    lines = heading("THD of the behavioural model", "thd", arguments)
    lines += ["We drive the behavioural filter (model/palwell_filter.spice, three palwell_gm Verilog-A transconductors "
              "on c1 and c2) through the 10 kOhm source at a 0.9 V common mode, and take THD at OUTF from harmonics "
              "2 to 9. The model parameters of each corner come from its model bench run at code 16.", "",
              f"Each transient runs at a fixed step of 1/{POINTS_PER_PERIOD} of a period. The first {SETTLE_PERIODS} "
              f"periods are left to settle and the next {THD_PERIODS} are measured with measure.thd_dbc, so the "
              "record length follows the tone, not a fixed time.", "",
              "## Runs", "", *run_rows(runs), "",
              f"Model transients are in `{relative(folder)}`.", ""]

    def sweep_table(sweep, key, label, digits):
        keys = sorted({row[key] for row in rows if row["sweep"] == sweep})
        body = []
        for value in keys:
            found = {row["corner"]: row["thd_dbc"] for row in rows if row["sweep"] == sweep and row[key] == value}
            body.append((f"{value:{digits}}", *(cell(found.get(corner)) for corner in CORNERS)))
        return table([label, *(f"{corner} (dBc)" for corner in CORNERS)], body)

    lines += ["## THD against amplitude", "", f"The tone is at {TONE_HZ:g} Hz.", "",
              *sweep_table("amplitude", "amplitude_vpp", "amplitude (Vpp)", ".1f"), "",
              "## THD against frequency", "", f"The tone is {TONE_VPP * 1e3:.0f} mVpp.", "",
              *sweep_table("frequency", "frequency_hz", "frequency (Hz)", ".0f"), ""]

    summary = []
    for corner in CORNERS:
        for sweep in ("amplitude", "frequency"):
            chosen = [row for row in rows if row["corner"] == corner and row["sweep"] == sweep]
            top = log.attempt(f"worst THD at {corner}, {sweep} sweep", worst, chosen, "thd_dbc")
            if top:
                summary.append((corner, sweep, f"{top['amplitude_vpp']:.1f}", f"{top['frequency_hz']:.0f}", cell(top["thd_dbc"])))
    lines += ["## Worst points", "", *table(["corner", "sweep", "Vpp", "Hz", "THD (dBc)"], summary), ""]

    model_point = next((row["thd_dbc"] for row in rows if row["corner"] == "typical" and row["sweep"] == "amplitude"
                        and row["amplitude_vpp"] == TONE_VPP and row["frequency_hz"] == TONE_HZ), None)
    bench = transistor["thd_dbc"] if transistor else None
    difference = model_point - bench if model_point is not None and bench is not None else None
    lines += ["## Model against transistors", "",
              f"The transistor figure is the thd bench at the typical corner, {TONE_VPP * 1e3:.0f} mVpp and "
              f"{TONE_HZ:g} Hz (harmonics 2 to 9 over its last {BENCH_THD_PERIODS} periods). It is taken at VOUT, after "
              "the output follower, while the model's output is OUTF, so the follower's own distortion is in the "
              "transistor figure only.", "",
              *table(["point", "model at OUTF (dBc)", "transistors at VOUT (dBc)", "model - transistors (dB)"],
                     [(f"typical, {TONE_VPP * 1e3:.0f} mVpp, {TONE_HZ:g} Hz", cell(model_point), cell(bench),
                       cell(difference))]), ""]
    if transistor:
        lines += [f"Transistor run: `{relative(transistor['folder'])}`.", ""]
    return finish(log, RECORDS / "model_thd", lines, ["corner", "sweep", "amplitude_vpp", "frequency_hz", "thd_dbc"], rows)


# TRIM RECORD

def record_trim(arguments):
    log = Log()
    wanted = [(bench, corner) for bench in ("model", "dac") for corner in CORNERS]
    runs = stage_runs(log, wanted, arguments.reuse)
    models = load_models(log, runs)
    folder = ROOT / "build/records/model_trim"

    ratios = {}
    for corner in CORNERS:
        run = runs[("dac", corner)]
        if run is not None:
            ratios[corner] = log.attempt(f"tail ratios at {corner}", lambda path: tail_ratios(measure.read_table(path)),
                                         run["folder"] / "dac.dat")

    def model_code(corner, code):
        label = f"model corner at {corner}, code {code}"
        if models.get(corner) is None or ratios.get(corner) is None:
            log.failures.append((label, f"no model parameters or tail ratios at {corner}"))
            return None
        model, (tail, quarter) = models[corner], ratios[corner][code]
        cards = {"t": scaled_card(model["cards"]["t"], tail), "q": scaled_card(model["cards"]["q"], quarter)}
        return log.attempt(label, ac_corner, folder / corner, f"code{code}", model, cards)

    def transistors():
        model = models.get("typical")
        if model is None:
            raise RecordError("no model run at typical, whose header and cells the transistor deck needs")
        target = folder / "transistors"
        target.mkdir(parents=True, exist_ok=True)
        runs_asked = [(f"code{code}", model["vdd"], model["temp"], code) for code in TRANSISTOR_CODES]
        return trim.simulate(target, "codes", runs_asked)

    # trim.simulate takes its deck's header and cells, and ngspice its start-up file, from the environment
    if models.get("typical") is not None:
        os.environ["SIGNOFF_HEADER"] = str(models["typical"]["folder"] / "header.spice")
        os.environ["SIGNOFF_NETLIST"] = str(models["typical"]["folder"] / "cells.spice")
        os.environ["SPICE_USERINIT_DIR"] = str(RUNS / "typical" / "spice")

    points = [(corner, code) for corner in CORNERS for code in CODES]
    jobs = [(log.attempt, "transistor corners at typical", transistors)] + [(model_code, *point) for point in points]
    results = parallel(jobs)
    transistor, values = results[0], results[1:]
    rows = [{"corner": corner, "code": code, "corner_hz": value} for (corner, code), value in zip(points, values)]

    lines = heading("Trim table of the behavioural model", "trim", arguments)
    lines += ["We take the -3 dB corner of the behavioural filter (gain from VIN to OUTF, AC from 100 Hz to 50 kHz at "
              "100 points a decade) at every trim code and corner. The model was fitted at code 16, so for each other "
              "code its cards are scaled as follows:", "",
              "- i1 to i5 and fmirror of palwell_gm_t are multiplied by the VBT tail current at that code over the one "
              "at code 16, from the dac bench at the same corner.",
              "- i1 to i5 and fmirror of palwell_gm_q are multiplied by the VBQ tail ratio in the same way.",
              "- The width w, the offsets, go, every capacitance and c1 and c2 are held at their code 16 values.", "",
              "These are assumptions of this record, not of the model bench. The transistor points below test them.", "",
              "## Runs", "", *run_rows(runs), "", f"Model decks are in `{relative(folder)}`.", ""]

    body = []
    for code in CODES:
        found = {row["corner"]: row["corner_hz"] for row in rows if row["code"] == code}
        body.append((code, *(cell(found.get(corner), 0) for corner in CORNERS)))
    lines += ["## Corner frequency against code", "", *table(["code", *(f"{corner} (Hz)" for corner in CORNERS)], body), ""]

    summary = []
    for corner in CORNERS:
        chosen = [row for row in rows if row["corner"] == corner and row["corner_hz"] is not None]
        if len(chosen) != len(CODES):
            summary.append((corner, "failed", "failed", "failed"))
            continue
        hertz = {row["code"]: row["corner_hz"] for row in chosen}
        code = measure.nearest_code(list(hertz), list(hertz.values()), TARGET_HZ)
        summary.append((corner, code, cell(hertz[code], 0), f"{min(hertz.values()):.0f} to {max(hertz.values()):.0f}"))
    lines += ["## Code nearest 5 kHz", "", *table(["corner", "code", "corner (Hz)", "range over codes (Hz)"], summary), ""]

    compared = []
    for corner in CORNERS:
        model = models.get(corner)
        mine = next((row["corner_hz"] for row in rows if row["corner"] == corner and row["code"] == MID_CODE), None)
        if model:
            compared.append((corner, MID_CODE, cell(mine, 0), cell(model["bench_transistor_hz"], 0),
                             cell(error_pct(mine, model["bench_transistor_hz"]), 2), f"`{relative(model['folder'])}`"))
    for code in TRANSISTOR_CODES:
        mine = next((row["corner_hz"] for row in rows if row["corner"] == "typical" and row["code"] == code), None)
        theirs = transistor.get(f"code{code}") if transistor else None
        compared.append(("typical", code, cell(mine, 0), cell(theirs, 0), cell(error_pct(mine, theirs), 2),
                         f"`{relative(folder / 'transistors')}`"))
    printed = ", ".join(f"{model['bench_model_hz']:.1f} Hz at {corner}" for corner, model in models.items() if model)
    lines += ["## Model against transistors", "",
              "The transistor corners are the gain from VIN to VOUT, after the output follower, through benches/host.sp "
              "with the header and cells of the typical model run. The model's gain is taken to OUTF. At code 16 the "
              "transistor figure is the one printed by the model bench, and at the other codes it comes from "
              "trim.simulate. The model's corner at code 16 is recomputed here and can be checked against the "
              f"model bench's own figure ({printed}).", "",
              *table(["corner", "code", "model (Hz)", "transistors (Hz)", "model error (%)", "transistor run"], compared), ""]
    return finish(log, RECORDS / "model_trim_table", lines, ["corner", "code", "corner_hz"], rows)


def error_pct(model, transistor):
    return None if model is None or transistor is None else (model / transistor - 1) * 100


# SPECTRUM RECORD

def record_spectrum(arguments):
    log = Log()
    wanted = [("model", "typical"), ("thd", "typical")]
    runs = stage_runs(log, wanted, arguments.reuse)
    models = load_models(log, runs)
    folder = ROOT / "build/records/model_spectrum"

    def model_spectrum():
        if models.get("typical") is None:
            raise RecordError("no model parameters at typical")
        time, outf = tone_run(folder, "tone", models["typical"], TONE_VPP, TONE_HZ, SPECTRUM_PERIODS)
        return spectrum(time, outf, TONE_HZ, SPECTRUM_PERIODS)

    def bench_harmonics():
        found = transistor_thd(runs)
        return found | {"levels": {k: harmonic_dbc(found["time"], found["vout"], TONE_HZ, BENCH_THD_PERIODS, k) for k in (2, 3)}}

    found, bench = parallel([(log.attempt, "model spectrum at typical", model_spectrum),
                             (log.attempt, "transistor harmonics at typical", bench_harmonics)])

    rows = [{"harmonic": k, "frequency_hz": k * TONE_HZ, "level_dbc": found["harmonics"][k] if found else None}
            for k in SPECTRUM_HARMONICS]
    rows.append({"harmonic": "floor", "frequency_hz": None, "level_dbc": found["floor_dbc"] if found else None})
    rows.append({"harmonic": "spur", "frequency_hz": found["spur_hz"] if found else None,
                 "level_dbc": found["spur_dbc"] if found else None})

    lines = heading("Output spectrum of the behavioural model", "spectrum", arguments)
    lines += [f"We drive the behavioural filter at the typical corner with {TONE_VPP * 1e3:.0f} mVpp at {TONE_HZ:g} Hz "
              "through the 10 kOhm source, at a 0.9 V common mode, and take the spectrum of OUTF. The transient "
              f"runs at a fixed step of 1/{POINTS_PER_PERIOD} of a period. It settles for {SETTLE_PERIODS} periods, "
              f"and the next {SPECTRUM_PERIODS} are resampled on an even grid and transformed without a window, so "
              "each harmonic lies in a single bin.", "",
              f"The floor is the median level of the bins that hold no harmonic, from the first bin up to harmonic "
              f"{max(SPECTRUM_HARMONICS)}, and the spur is the largest of them. Both are levels of one bin of "
              f"{TONE_HZ / SPECTRUM_PERIODS:g} Hz, so they fall with a longer record. They show the numerical floor of "
              "the model deck, not circuit noise, which the model does not hold.", "",
              "## Runs", "", *run_rows(runs), "", f"The model transient is in `{relative(folder)}`.", "",
              "## Spectrum", "",
              *table(["harmonic", "frequency (Hz)", "level (dBc)"],
                     [(row["harmonic"], "" if row["frequency_hz"] is None else f"{row['frequency_hz']:.0f}",
                       cell(row["level_dbc"])) for row in rows]), ""]

    compared = []
    for k in (2, 3):
        mine = found["harmonics"][k] if found else None
        theirs = bench["levels"][k] if bench else None
        compared.append((k, cell(mine), cell(theirs), cell(None if mine is None or theirs is None else mine - theirs)))
    lines += ["## Model against transistors", "",
              f"The transistor levels come from thd.dat of the thd bench at the typical corner, over its last "
              f"{BENCH_THD_PERIODS} periods, the window of the bench's own THD. They are taken at VOUT, after the "
              "output follower, while the model's output is OUTF.", "",
              *table(["harmonic", "model at OUTF (dBc)", "transistors at VOUT (dBc)", "model - transistors (dB)"], compared), ""]
    if bench:
        lines += [f"Transistor run: `{relative(bench['folder'])}` (bench THD {bench['thd_dbc']:.2f} dBc).", ""]
    return finish(log, RECORDS / "model_spectrum", lines, ["harmonic", "frequency_hz", "level_dbc"], rows)


RECORDS_OF = {"thd": record_thd, "trim": record_trim, "spectrum": record_spectrum}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", choices=sorted(RECORDS_OF))
    parser.add_argument("--reuse", action="store_true",
                        help="keep model, dac and thd runs already in build/records/model")
    arguments = parser.parse_args()
    RECORDS.mkdir(parents=True, exist_ok=True)
    return RECORDS_OF[arguments.record](arguments)


if __name__ == "__main__":
    sys.exit(main())
