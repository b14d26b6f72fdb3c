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
POINT_CONFIG = "benches/model_records.toml"
CORNERS = ("typical", "slow_cold", "fast_hot")
DEFAULT_OUTPUT = Path("build/records")
OUTPUT = ROOT / DEFAULT_OUTPUT
RUNS = OUTPUT / "model"
RECORDS = ROOT / "doc/records"
JOBS = 2                                   # signoff and ngspice runs at once, one core each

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

# TRANSISTOR POINTS
# both ends of the amplitude sweep and the top of the frequency sweep, with points between them, at every corner
TRANSISTOR_AMPLITUDES_VPP = (0.1, 0.3, 0.6, 0.9, 1.2, 1.5)
TRANSISTOR_FREQUENCIES_HZ = (1e3, 2e3, 3e3, 4e3, 5e3)
TRANSISTOR_POINTS = tuple(dict.fromkeys([*((vpp, TONE_HZ) for vpp in TRANSISTOR_AMPLITUDES_VPP),
                                         *((TONE_VPP, frequency) for frequency in TRANSISTOR_FREQUENCIES_HZ)]))
TRANSISTOR_WINDOW_S = 2e-3                 # end of thd_point.dat, whole periods of every tone above
AGREEMENT_DB = 3.0

# TRIM
MID_CODE = 16
CODES = tuple(range(32))
TRANSISTOR_CODES = (0, 8, 24, 31)
AGREEMENT_PCT = 3.0                        # the specification's agreement of the model's -3 dB corner
TARGET_HZ = 5000.0
PAIR_CURRENTS = ("i1", "i2", "i3", "i4", "i5")
MODELS = {"t": "palwell_gm_t", "q": "palwell_gm_q"}

# config and finished product of each signoff bench
BENCHES = {"model": (CONFIG, "model_params.spice"), "dac": (CONFIG, "dac.dat"),
           "thd_point": (POINT_CONFIG, "thd_point.dat"), "trim_codes": (POINT_CONFIG, f"code{TRANSISTOR_CODES[-1]}.dat")}

# the pair currents are a few nA, so abstol is set far below its 1 pA default
# interp writes the output on the fixed step, which the spectrum relies on
OPTIONS = (".options interp reltol=1e-6 abstol=1e-16 vntol=1e-9",)
STARTED = datetime.datetime.now(datetime.timezone.utc)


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


# TRANSISTOR POINTS

def point_figures(table, frequency, window=TRANSISTOR_WINDOW_S):
    """THD at OUTF and VOUT, OUTF's harmonics and the least pair well margin, over the end of a thd_point table."""
    cycles = window * frequency
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 2:
        raise RecordError(f"a window of {window:g} s holds {cycles:g} periods of {frequency:g} Hz, not two or more whole ones")
    periods = round(cycles)
    time, outf = measure.column(table, "time"), measure.column(table, "outf")
    harmonics = spectrum(time, outf, frequency, periods)["harmonics"]
    return {"thd_dbc": measure.thd_dbc(time, outf, frequency, periods),
            "vout_thd_dbc": measure.thd_dbc(time, measure.column(table, "vout"), frequency, periods),
            "harmonics": harmonics, "well_margin_mv": measure.well_margin(table) * 1e3, "periods": periods}


# AGREEMENT

def marks(values, checks, limit):
    """Mark of every point of one sweep from the model-minus-transistor differences at its checked points.

    A checked point agrees within limit or differs. A point between two neighbouring checks that both agree is
    bracketed, and every other point is unchecked. A check that gave no figure (None) counts as none.
    """
    values = list(values)
    if not limit > 0:
        raise RecordError(f"agreement limit {limit} is not positive")
    if len(set(values)) != len(values):
        raise RecordError("a sweep value is repeated")
    if set(checks) - set(values):
        raise RecordError(f"checks at {sorted(set(checks) - set(values))} lie off the sweep")
    judged = {}
    for value, difference in checks.items():
        if difference is None:
            continue
        if not math.isfinite(difference):
            raise RecordError(f"difference {difference} at {value} is not finite")
        judged[value] = abs(difference) <= limit
    found = {}
    for value in values:
        if value in judged:
            found[value] = "agrees" if judged[value] else "differs"
            continue
        below = [check for check in judged if check < value]
        above = [check for check in judged if check > value]
        both = below and above and judged[max(below)] and judged[min(above)]
        found[value] = "bracketed" if both else "unchecked"
    return found


def spans(values, chosen):
    """The chosen values of a sweep as (first, last) runs of neighbours in sweep order."""
    runs, current = [], None
    for value in sorted(values):
        if value in chosen:
            current = (value, value) if current is None else (current[0], value)
        elif current is not None:
            runs.append(current)
            current = None
    return runs + ([current] if current is not None else [])


def spans_text(values, chosen, form, unit):
    runs = spans(values, chosen)
    if not runs:
        return "none"
    return ", ".join(form.format(first) if first == last else f"{form.format(first)} to {form.format(last)}"
                     for first, last in runs) + f" {unit}"


def marked(value, mark, digits=1, difference=None, unit="dB"):
    """A model figure with its mark, and at a checked point its difference from the transistors; a bracketed
    figure stands bare."""
    if value is None or mark in (None, "bracketed"):
        return cell(value, digits)
    if mark in ("agrees", "differs") and difference is not None:
        return f"{cell(value, digits)} ({mark}, {difference:+.{1 if unit == 'dB' else 2}f} {unit})"
    return f"{cell(value, digits)} ({mark})"


def worst(rows, key):
    """The row with the highest value of key, the first one on a tie; rows without a value are passed over."""
    judged = [row for row in rows if row.get(key) is not None]
    if not judged:
        raise RecordError(f"no row holds {key}")
    return max(judged, key=lambda row: row[key])


def largest_size(rows, key):
    """The row whose value of key is largest in size, either sign, the first one on a tie."""
    judged = [row for row in rows if row.get(key) is not None]
    if not judged:
        raise RecordError(f"no row holds {key}")
    return max(judged, key=lambda row: abs(row[key]))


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

def point_name(point):
    vpp, frequency = point
    return f"{vpp * 1e3:.0f}mvpp_{frequency:g}hz"


def run_base(bench, corner, point=None):
    if bench == "model":
        return RUNS / corner
    return RUNS / bench / corner / point_name(point) if point else RUNS / bench / corner


def found_folder(base, bench, corner):
    """The one folder that signoff made for a bench at a corner, whose name grows with each --at setting."""
    found = [path for path in (base / "spec" / bench).glob(f"{corner}*") if path.is_dir()]
    if len(found) > 1:
        raise RecordError(f"{relative(base)} holds {len(found)} runs of {bench} at {corner}")
    return found[0] if found else None


def run_bench(bench, corner, reuse, point=None):
    """Folder of one `signoff sim` run of a bench, made anew unless reuse is asked and its product is there."""
    config, product = BENCHES[bench]
    base = run_base(bench, corner, point)
    folder = found_folder(base, bench, corner)
    if reuse and folder is not None and (folder / product).is_file():
        return {"folder": folder, "reused": True, "made": (folder / product).stat().st_mtime}
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", relative(base)]
    if point:
        command += ["--at", f"vpp={point[0]:g}", "--at", f"ftone={point[1]:g}"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    base.parent.mkdir(parents=True, exist_ok=True)
    Path(f"{base}.log").write_text(done.stdout + done.stderr)
    folder = found_folder(base, bench, corner)
    if done.returncode != 0 or folder is None or not (folder / product).is_file():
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


def load_point(run, point):
    """Figures of one thd_point run, after checking that it ran the asked tone."""
    folder = run["folder"]
    printed = read_figures(folder / "run.log")
    for name, asked in zip(("tone_vpp", "tone_hz"), point):
        ran = figure(printed, name, folder / "run.log")
        if not math.isclose(ran, asked, rel_tol=1e-6):
            raise RecordError(f"{relative(folder)} ran {name} = {ran:g}, not {asked:g}")
    return run | point_figures(measure.read_table(folder / "thd_point.dat"), point[1])


def load_codes(run):
    """{code: transistor corner in Hz} of one trim_codes run."""
    printed = read_figures(run["folder"] / "command.log")
    return {code: figure(printed, f"code{code}_corner_hz", run["folder"] / "command.log") for code in TRANSISTOR_CODES}


def parallel(jobs):
    """Results of (action, arguments) pairs, JOBS at a time, in order."""
    with ThreadPoolExecutor(JOBS) as pool:
        return list(pool.map(lambda job: job[0](*job[1:]), jobs))


def run_label(bench, corner, point):
    return f"{bench} at {corner}" + (f", {point[0] * 1e3:.0f} mVpp, {point[1]:g} Hz" if point else "")


def stage_runs(log, wanted, reuse):
    """Run (or reuse) the signoff benches; {(bench, corner, point): run or None}."""
    results = parallel([(log.attempt, run_label(*item), run_bench, item[0], item[1], reuse, item[2]) for item in wanted])
    return dict(zip(wanted, results))


def load_models(log, runs):
    models = {}
    for (bench, corner, _), run in runs.items():
        if bench == "model" and run is not None:
            models[corner] = log.attempt(f"model parameters at {corner}", load_model, corner, run)
    return models


def load_points(log, runs):
    """{(corner, vpp, frequency): figures or None} of every thd_point run asked."""
    points = {}
    for (bench, corner, point), run in runs.items():
        if bench == "thd_point":
            label = f"transistor figures at {corner}, {point[0] * 1e3:.0f} mVpp, {point[1]:g} Hz"
            points[(corner, *point)] = None if run is None else log.attempt(label, load_point, run, point)
    return points


# RECORD TEXT

def heading(title, record, arguments):
    stamp = datetime.datetime.now(datetime.timezone.utc)
    command = f"python3 benches/model_records.py {record}" + (" --reuse" if arguments.reuse else "")
    if Path(arguments.out) != DEFAULT_OUTPUT:
        command += f" --out {arguments.out}"
    if arguments.jobs != 2:
        command += f" --jobs {arguments.jobs}"
    minutes = (stamp - STARTED).total_seconds() / 60
    return [f"# {title}", "",
            f"Written by `{command}` (`make model-{record}`) on {stamp:%Y-%m-%d %H:%M} UTC at {source_state()}. It "
            f"took {minutes:.1f} min with {JOBS} runs at a time, one core each.", ""]


def source_state():
    """The commit, and the files in which the working tree differed from it."""
    described = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=all"], cwd=ROOT, capture_output=True, text=True)
    commit = described.stdout.strip() or "an unknown commit"
    changed = [line[3:] for line in status.stdout.splitlines() if line[3:] and not line[3:].startswith("doc/records/")]
    if described.returncode or status.returncode:
        return f"commit {commit}, with the state of its working tree unknown"
    return f"commit {commit}" + (f", whose working tree differed in {', '.join(f'`{name}`' for name in changed)}" if changed else
                                 ", with a clean working tree")


def run_rows(runs):
    rows = []
    for (bench, corner, point), run in runs.items():
        if run is None:
            rows.append((run_label(bench, corner, point), "failed", "see the failures below"))
            continue
        made = datetime.datetime.fromtimestamp(run["made"], datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        how = f"reused, made {made}" if run["reused"] else f"run for this record, {made}"
        rows.append((run_label(bench, corner, point), f"`{relative(run['folder'])}`", how))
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


def difference(model, transistor):
    return None if model is None or transistor is None else model - transistor


MARK_TEXT = ("A model figure marked *agrees* lies at a transistor point within {limit}, and one marked *differs* at a "
             "transistor point further off. Both carry the model's difference from the transistors, model minus "
             "transistors. A figure without a mark lies between two neighbouring transistor points "
             "that both agree. One marked *unchecked* has no such pair about it: it lies beyond the last transistor "
             "point, or between a point that agrees and one that differs, so it must not be quoted without the "
             "transistors.")


# THD RECORD

def record_thd(arguments):
    log = Log()
    wanted = [("model", corner, None) for corner in CORNERS]
    wanted += [("thd_point", corner, point) for corner in CORNERS for point in TRANSISTOR_POINTS]
    runs = stage_runs(log, wanted, arguments.reuse)
    models = load_models(log, runs)
    transistors = load_points(log, runs)
    folder = OUTPUT / "model_thd"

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
    rows = []
    for (corner, sweep, vpp, frequency), value in zip(points, values):
        found = transistors.get((corner, vpp, frequency))
        theirs = found["thd_dbc"] if found else None
        rows.append({"corner": corner, "sweep": sweep, "amplitude_vpp": vpp, "frequency_hz": frequency, "thd_dbc": value,
                     "transistor_thd_dbc": theirs, "difference_db": difference(value, theirs)})

    # MARKS
    axes = {"amplitude": "amplitude_vpp", "frequency": "frequency_hz"}
    for corner in CORNERS:
        for sweep, key in axes.items():
            chosen = [row for row in rows if row["corner"] == corner and row["sweep"] == sweep]
            checks = {row[key]: row["difference_db"] for row in chosen if (corner, row["amplitude_vpp"], row["frequency_hz"]) in transistors}
            found = marks([row[key] for row in chosen], checks, AGREEMENT_DB)
            for row in chosen:
                row["check"] = found[row[key]]

    lines = heading("THD of the behavioural model", "thd", arguments)
    lines += ["We drive the behavioural filter (model/palwell_filter.spice, three palwell_gm Verilog-A transconductors "
              "on c1 and c2) through the 10 kOhm source at a 0.9 V common mode, and take THD at OUTF from harmonics "
              "2 to 9. The model parameters of each corner come from its model bench run at code 16.", "",
              f"Each transient runs at a fixed step of 1/{POINTS_PER_PERIOD} of a period. The first {SETTLE_PERIODS} "
              f"periods are left to settle and the next {THD_PERIODS} are measured with measure.thd_dbc, so the "
              "record length follows the tone, not a fixed time.", "",
              "The transistor filter is run at every corner, code 16, by the thd_point bench of "
              "benches/model_records.toml (palwell_gm extracted, the other blocks schematic). It covers both ends "
              f"of the amplitude sweep ({', '.join(f'{vpp:g}' for vpp in TRANSISTOR_AMPLITUDES_VPP)} Vpp at "
              f"{TONE_HZ:g} Hz) and the frequency sweep from {TONE_HZ:g} Hz to its top "
              f"({', '.join(f'{frequency:g}' for frequency in TRANSISTOR_FREQUENCIES_HZ)} Hz at "
              f"{TONE_VPP * 1e3:.0f} mVpp). Its THD is taken at OUTF, as the model's, over the last "
              f"{TRANSISTOR_WINDOW_S * 1e3:g} ms of a 5 ms transient at a 1 us step. The frequencies below "
              f"{TONE_HZ:g} Hz are not run on transistors, since two whole periods there are longer than that "
              "window, so their model figures stay unchecked.", "",
              "## Runs", "", *run_rows(runs), "", f"Model transients are in `{relative(folder)}`.", ""]

    def sweep_table(sweep, key, label, digits):
        body = []
        for value in sorted({row[key] for row in rows if row["sweep"] == sweep}):
            found = {row["corner"]: row for row in rows if row["sweep"] == sweep and row[key] == value}
            body.append((f"{value:{digits}}", *(marked(found[corner]["thd_dbc"], found[corner]["check"], 1, found[corner]["difference_db"])
                                                   for corner in CORNERS)))
        return table([label, *(f"{corner} (dBc)" for corner in CORNERS)], body)

    lines += ["## THD against amplitude", "", f"The tone is at {TONE_HZ:g} Hz. "
              + MARK_TEXT.format(limit=f"{AGREEMENT_DB:g} dB"), "",
              *sweep_table("amplitude", "amplitude_vpp", "amplitude (Vpp)", ".1f"), "",
              "## THD against frequency", "", f"The tone is {TONE_VPP * 1e3:.0f} mVpp.", "",
              *sweep_table("frequency", "frequency_hz", "frequency (Hz)", ".0f"), ""]

    summary = []
    for corner in CORNERS:
        for sweep in axes:
            chosen = [row for row in rows if row["corner"] == corner and row["sweep"] == sweep]
            top = log.attempt(f"worst THD at {corner}, {sweep} sweep", worst, chosen, "thd_dbc")
            if top:
                summary.append((corner, sweep, f"{top['amplitude_vpp']:.1f}", f"{top['frequency_hz']:.0f}",
                                marked(top["thd_dbc"], top["check"], 1, top["difference_db"])))
    lines += ["## Worst points of the model", "", *table(["corner", "sweep", "Vpp", "Hz", "THD (dBc)"], summary), ""]

    compared = []
    for vpp, frequency in TRANSISTOR_POINTS:
        for corner in CORNERS:
            row = next(row for row in rows if row["corner"] == corner and row["amplitude_vpp"] == vpp and row["frequency_hz"] == frequency)
            found = transistors.get((corner, vpp, frequency))
            compared.append((f"{vpp * 1e3:.0f} mVpp, {frequency:g} Hz", corner, cell(row["thd_dbc"]), cell(row["transistor_thd_dbc"]),
                             cell(found["vout_thd_dbc"] if found else None), cell(row["difference_db"]), row["check"],
                             cell(found["well_margin_mv"] if found else None, 0)))
    lines += ["## Model against transistors", "",
              "The transistor THD is given at OUTF, the node that the model's figure is taken at, and at VOUT, after "
              "the output follower. The well margin is the least reverse bias of any pair source against its well "
              "over the measured window.", "",
              *table(["point", "corner", "model (dBc)", "transistors at OUTF (dBc)", "transistors at VOUT (dBc)",
                      "model - transistors (dB)", "mark", "well margin (mV)"], compared), ""]

    worst_rows = []
    for vpp, frequency in TRANSISTOR_POINTS:
        chosen = [row for row in rows if row["sweep"] == ("frequency" if frequency != TONE_HZ else "amplitude")
                  and row["amplitude_vpp"] == vpp and row["frequency_hz"] == frequency]
        theirs = log.attempt(f"worst transistor corner at {vpp * 1e3:.0f} mVpp, {frequency:g} Hz", worst, chosen, "transistor_thd_dbc")
        mine = log.attempt(f"worst model corner at {vpp * 1e3:.0f} mVpp, {frequency:g} Hz", worst, chosen, "thd_dbc")
        worst_rows.append((f"{vpp * 1e3:.0f} mVpp, {frequency:g} Hz",
                           f"{theirs['corner']}, {theirs['transistor_thd_dbc']:.1f} dBc" if theirs else "failed",
                           f"{mine['corner']}, {mine['thd_dbc']:.1f} dBc" if mine else "failed"))
    lines += ["## Worst corner at each transistor point", "",
              *table(["point", "worst on transistors", "worst on the model"], worst_rows), ""]

    regions = []
    for corner in CORNERS:
        for sweep, key in axes.items():
            chosen = [row for row in rows if row["corner"] == corner and row["sweep"] == sweep]
            values = [row[key] for row in chosen]
            form, unit = ("{:.1f}", "Vpp") if sweep == "amplitude" else ("{:.0f}", "Hz")
            regions.append((corner, sweep, *(spans_text(values, {row[key] for row in chosen if row["check"] in wanted_marks}, form, unit)
                                             for wanted_marks in (("agrees", "bracketed"), ("differs",), ("unchecked",)))))
    lines += ["## Regions", "",
              f"Along each sweep the model stands within {AGREEMENT_DB:g} dB of the transistors only where it agrees or is "
              "bracketed.", "",
              *table(["corner", "sweep", "agrees or bracketed", "differs", "unchecked"], regions), ""]
    columns = ["corner", "sweep", "amplitude_vpp", "frequency_hz", "thd_dbc", "transistor_thd_dbc", "difference_db", "check"]
    return finish(log, RECORDS / "model_thd", lines, columns, rows)


# TRIM RECORD

def record_trim(arguments):
    log = Log()
    wanted = [(bench, corner, None) for bench in ("model", "dac", "trim_codes") for corner in CORNERS]
    runs = stage_runs(log, wanted, arguments.reuse)
    models = load_models(log, runs)
    folder = OUTPUT / "model_trim"

    ratios, codes = {}, {}
    for corner in CORNERS:
        run = runs[("dac", corner, None)]
        if run is not None:
            ratios[corner] = log.attempt(f"tail ratios at {corner}", lambda path: tail_ratios(measure.read_table(path)),
                                         run["folder"] / "dac.dat")
        run = runs[("trim_codes", corner, None)]
        if run is not None:
            codes[corner] = log.attempt(f"transistor corners at {corner}", load_codes, run)

    def model_code(corner, code):
        label = f"model corner at {corner}, code {code}"
        if models.get(corner) is None or ratios.get(corner) is None:
            log.failures.append((label, f"no model parameters or tail ratios at {corner}"))
            return None
        model, (tail, quarter) = models[corner], ratios[corner][code]
        cards = {"t": scaled_card(model["cards"]["t"], tail), "q": scaled_card(model["cards"]["q"], quarter)}
        return log.attempt(label, ac_corner, folder / corner, f"code{code}", model, cards)

    points = [(corner, code) for corner in CORNERS for code in CODES]
    values = parallel([(model_code, *point) for point in points])
    rows = []
    for (corner, code), value in zip(points, values):
        theirs = (codes.get(corner) or {}).get(code)
        if code == MID_CODE and models.get(corner):
            theirs = models[corner]["bench_transistor_hz"]
        rows.append({"corner": corner, "code": code, "corner_hz": value, "transistor_hz": theirs,
                     "error_pct": error_pct(value, theirs)})

    # MARKS
    checked = (MID_CODE, *TRANSISTOR_CODES)
    for corner in CORNERS:
        chosen = [row for row in rows if row["corner"] == corner]
        found = marks(CODES, {row["code"]: row["error_pct"] for row in chosen if row["code"] in checked}, AGREEMENT_PCT)
        for row in chosen:
            row["check"] = found[row["code"]]

    lines = heading("Trim table of the behavioural model", "trim", arguments)
    lines += ["We take the -3 dB corner of the behavioural filter (gain from VIN to OUTF, AC from 100 Hz to 50 kHz at "
              "100 points a decade) at every trim code and corner. The model was fitted at code 16, so for each other "
              "code its cards are scaled as follows:", "",
              "- i1 to i5 and fmirror of palwell_gm_t are multiplied by the VBT tail current at that code over the one "
              "at code 16, from the dac bench at the same corner.",
              "- i1 to i5 and fmirror of palwell_gm_q are multiplied by the VBQ tail ratio in the same way.",
              "- The width w, the offsets, go, every capacitance and c1 and c2 are held at their code 16 values.", "",
              "These are assumptions of this record, not of the model bench. The transistor points below test them "
              f"at codes {', '.join(str(code) for code in sorted(checked))} at every corner.", "",
              "## Runs", "", *run_rows(runs), "", f"Model decks are in `{relative(folder)}`.", ""]

    body = []
    for code in CODES:
        found = {row["corner"]: row for row in rows if row["code"] == code}
        body.append((code, *(marked(found[corner]["corner_hz"], found[corner]["check"], 0, found[corner]["error_pct"], "%")
                             for corner in CORNERS)))
    lines += ["## Corner frequency against code", "",
              f"{MARK_TEXT.format(limit=f'{AGREEMENT_PCT:g} %')} The limit is the specification's agreement of the "
              "model's -3 dB corner. A corner "
              f"{AGREEMENT_PCT:g} % off moves the gain by 0.5 dB at most (40 dB a decade above the corner), well "
              "inside the 3 dB that the THD and spectrum records allow.", "",
              *table(["code", *(f"{corner} (Hz)" for corner in CORNERS)], body), ""]

    summary = []
    for corner in CORNERS:
        chosen = [row for row in rows if row["corner"] == corner and row["corner_hz"] is not None]
        if len(chosen) != len(CODES):
            summary.append((corner, "failed", "failed", "failed"))
            continue
        hertz = {row["code"]: row["corner_hz"] for row in chosen}
        code = measure.nearest_code(list(hertz), list(hertz.values()), TARGET_HZ)
        mark = next(row["check"] for row in chosen if row["code"] == code)
        error = next(row["error_pct"] for row in chosen if row["code"] == code)
        summary.append((corner, code, marked(hertz[code], mark, 0, error, "%"),
                        f"{min(hertz.values()):.0f} to {max(hertz.values()):.0f}"))
    lines += ["## Code nearest 5 kHz", "", *table(["corner", "code", "corner (Hz)", "range over codes (Hz)"], summary), ""]

    compared = []
    for corner in CORNERS:
        for code in sorted(checked):
            row = next(row for row in rows if row["corner"] == corner and row["code"] == code)
            run = runs[("model", corner, None)] if code == MID_CODE else runs[("trim_codes", corner, None)]
            compared.append((corner, code, cell(row["corner_hz"], 0), cell(row["transistor_hz"], 0),
                             cell(row["error_pct"], 2), row["check"], f"`{relative(run['folder'])}`" if run else "failed"))
    printed = ", ".join(f"{model['bench_model_hz']:.1f} Hz at {corner}" for corner, model in models.items() if model)
    lines += ["## Model against transistors", "",
              "The transistor corners are the gain from VIN to VOUT, after the output follower, through benches/host.sp "
              "at the corner's supply and temperature. At code 16 the transistor figure is the one printed by the "
              "model bench, and at the other codes it comes from the trim_codes bench of benches/model_records.toml. "
              "Both are palwell_gm extracted and the other blocks schematic. The model's gain is taken to OUTF. The "
              "model's corner at code 16 is recomputed here and can be checked against the model bench's own figure "
              f"({printed}).", "",
              *table(["corner", "code", "model (Hz)", "transistors (Hz)", "model error (%)", "mark", "transistor run"], compared), ""]

    largest = log.attempt("largest model error", largest_size, rows, "error_pct")
    if largest:
        lines += [f"The largest error is {largest['error_pct']:.2f} % at {largest['corner']}, code {largest['code']}.", ""]

    regions = []
    for corner in CORNERS:
        chosen = {row["code"]: row["check"] for row in rows if row["corner"] == corner}
        regions.append((corner, *(spans_text(CODES, {code for code, mark in chosen.items() if mark in wanted_marks}, "{}", "")
                                  for wanted_marks in (("agrees", "bracketed"), ("differs",), ("unchecked",)))))
    lines += ["## Regions", "", *table(["corner", "codes that agree or are bracketed", "differ", "unchecked"], regions), ""]
    columns = ["corner", "code", "corner_hz", "transistor_hz", "error_pct", "check"]
    return finish(log, RECORDS / "model_trim_table", lines, columns, rows)


def error_pct(model, transistor):
    return None if model is None or transistor is None else (model / transistor - 1) * 100


# SPECTRUM RECORD

def record_spectrum(arguments):
    log = Log()
    wanted = [("model", corner, None) for corner in CORNERS]
    wanted += [("thd_point", corner, (TONE_VPP, TONE_HZ)) for corner in CORNERS]
    runs = stage_runs(log, wanted, arguments.reuse)
    models = load_models(log, runs)
    transistors = load_points(log, runs)
    folder = OUTPUT / "model_spectrum"

    def model_spectrum(corner):
        if models.get(corner) is None:
            raise RecordError(f"no model parameters at {corner}")
        time, outf = tone_run(folder, f"tone_{corner}", models[corner], TONE_VPP, TONE_HZ, SPECTRUM_PERIODS)
        return spectrum(time, outf, TONE_HZ, SPECTRUM_PERIODS)

    found = dict(zip(CORNERS, parallel([(log.attempt, f"model spectrum at {corner}", model_spectrum, corner) for corner in CORNERS])))

    rows = []
    for corner in CORNERS:
        mine, theirs = found[corner], transistors.get((corner, TONE_VPP, TONE_HZ))
        chosen = []
        for k in SPECTRUM_HARMONICS:
            level = mine["harmonics"][k] if mine else None
            other = theirs["harmonics"][k] if theirs else None
            chosen.append({"corner": corner, "harmonic": k, "frequency_hz": k * TONE_HZ, "level_dbc": level,
                           "transistor_dbc": other, "difference_db": difference(level, other)})
        found_marks = marks(SPECTRUM_HARMONICS, {row["harmonic"]: row["difference_db"] for row in chosen}, AGREEMENT_DB)
        for row in chosen:
            row["check"] = found_marks[row["harmonic"]]
        chosen.append({"corner": corner, "harmonic": "floor", "frequency_hz": None,
                       "level_dbc": mine["floor_dbc"] if mine else None, "check": "model only"})
        chosen.append({"corner": corner, "harmonic": "spur", "frequency_hz": mine["spur_hz"] if mine else None,
                       "level_dbc": mine["spur_dbc"] if mine else None, "check": "model only"})
        rows += chosen

    lines = heading("Output spectrum of the behavioural model", "spectrum", arguments)
    lines += [f"We drive the behavioural filter at each corner with {TONE_VPP * 1e3:.0f} mVpp at {TONE_HZ:g} Hz "
              "through the 10 kOhm source, at a 0.9 V common mode, and take the spectrum of OUTF. The transient "
              f"runs at a fixed step of 1/{POINTS_PER_PERIOD} of a period. It settles for {SETTLE_PERIODS} periods, "
              f"and the next {SPECTRUM_PERIODS} are resampled on an even grid and transformed without a window, so "
              "each harmonic lies in a single bin.", "",
              f"The floor is the median level of the bins that hold no harmonic, from the first bin up to harmonic "
              f"{max(SPECTRUM_HARMONICS)}, and the spur is the largest of them. Both are levels of one bin of "
              f"{TONE_HZ / SPECTRUM_PERIODS:g} Hz, so they fall with a longer record. They show the numerical floor of "
              "the model deck, not circuit noise, which the model does not hold.", "",
              "Every harmonic is compared with the transistor filter at the same tone, corner and code 16, from the "
              "thd_point bench of benches/model_records.toml (palwell_gm extracted, the other blocks schematic). Its "
              f"harmonics are taken at OUTF, as the model's, over the last {TRANSISTOR_WINDOW_S * 1e3:g} ms of a 5 ms "
              f"transient at a 1 us step. A harmonic is marked *agrees* within {AGREEMENT_DB:g} dB of the transistors "
              "and *differs* beyond. The transistor levels far below the fundamental come from a run at the "
              "sign-off tolerances (reltol 1e-4) and were not checked at a finer step or tolerance.", "",
              "## Runs", "", *run_rows(runs), "", f"The model transients are in `{relative(folder)}`.", ""]
    for corner in CORNERS:
        chosen = [row for row in rows if row["corner"] == corner]
        lines += [f"## Spectrum at {corner}", "",
                  *table(["harmonic", "frequency (Hz)", "model at OUTF (dBc)", "transistors at OUTF (dBc)",
                          "model - transistors (dB)", "mark"],
                         [(row["harmonic"], "" if row["frequency_hz"] is None else f"{row['frequency_hz']:.0f}",
                           cell(row["level_dbc"]), "" if row["harmonic"] in ("floor", "spur") else cell(row["transistor_dbc"]),
                           "" if row["harmonic"] in ("floor", "spur") else cell(row["difference_db"]), row["check"])
                          for row in chosen]), ""]
        theirs = transistors.get((corner, TONE_VPP, TONE_HZ))
        if theirs:
            lines += [f"Transistor THD at OUTF {theirs['thd_dbc']:.2f} dBc, at VOUT {theirs['vout_thd_dbc']:.2f} dBc.", ""]
    columns = ["corner", "harmonic", "frequency_hz", "level_dbc", "transistor_dbc", "difference_db", "check"]
    return finish(log, RECORDS / "model_spectrum", lines, columns, rows)


# TRIM_CODES BENCH

def bench_codes():
    """Transistor corners at the end codes, at the supply and temperature of the run's corner."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    corners = trim.simulate(folder, "codes", [(f"code{code}", vdd, temp, code) for code in TRANSISTOR_CODES])
    for code in TRANSISTOR_CODES:
        print(f"code{code}_corner_hz = {corners[f'code{code}']:.1f}")
    return 0


RECORDS_OF = {"thd": record_thd, "trim": record_trim, "spectrum": record_spectrum}


def main():
    global OUTPUT, RUNS, JOBS
    parser = argparse.ArgumentParser()
    parser.add_argument("record", choices=[*sorted(RECORDS_OF), "codes"],
                        help="a record, or codes for the trim_codes bench of benches/model_records.toml")
    parser.add_argument("--reuse", action="store_true", help="keep the signoff runs already in OUT/model")
    parser.add_argument("--out", type=Path, default=DEFAULT_OUTPUT,
                        help="folder of the signoff runs and model decks, relative to the project (default build/records)")
    parser.add_argument("--jobs", type=int, default=2, help="runs at a time, one core each")
    arguments = parser.parse_args()
    if arguments.record == "codes":
        try:
            return bench_codes()
        except measure.MeasureError as error:
            sys.exit(f"model_records.py: {error}")
    if arguments.jobs < 1:
        parser.error("--jobs must be 1 or more")
    OUTPUT = ROOT / arguments.out
    RUNS, JOBS = OUTPUT / "model", arguments.jobs
    RECORDS.mkdir(parents=True, exist_ok=True)
    return RECORDS_OF[arguments.record](arguments)


if __name__ == "__main__":
    sys.exit(main())
