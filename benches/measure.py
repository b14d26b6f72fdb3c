#!/usr/bin/env python3
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

# pair sources of palwell_gm and the two wells of each pair
PAIR_WELLS = {"sp2": ("w2p", "w2n"), "sp1": ("w1p", "w1n"), "s0": ("w0", "w0"), "sm1": ("w1n", "w1p"), "sm2": ("w2n", "w2p")}


class MeasureError(Exception):
    pass


# TABLES

def read_table(path):
    """{column name: array} of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows")
    names = lines[0].split()
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the header {names}")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name.lower(): rows[:, index] for index, name in enumerate(names)}


def column(table, name):
    for key, values in table.items():
        if key == name or key.endswith(f".{name}") or key == f"v({name})" or key.endswith(f".{name})"):
            return values
    raise MeasureError(f"no column {name} among {sorted(table)}")


# TRANSCONDUCTOR

def linear_range(vdiff, current, band=0.1):
    """Smaller side, in V, of the input range about zero where gm stays within band of its peak."""
    order = np.argsort(vdiff)
    vdiff, current = np.asarray(vdiff, float)[order], np.asarray(current, float)[order]
    if len(vdiff) < 5 or vdiff[0] >= 0 or vdiff[-1] <= 0:
        raise MeasureError("the sweep must cross zero with at least five points")
    gm = np.gradient(current, vdiff)
    peak = gm.max()
    if peak <= 0:
        raise MeasureError("gm is nowhere positive: output sign or connection is wrong")
    centre = int(np.argmin(np.abs(vdiff)))
    error = 1 - gm / peak
    if error[centre] > band:
        return 0.0
    low, high = band_edges(vdiff, error, band, centre, "gm")
    return min(abs(low), abs(high))


def band_edges(x, error, band, centre, what):
    """Lower and upper x, interpolated, where error first passes band on each side of the index centre."""
    edges = []
    for step in (-1, 1):
        index = centre
        while 0 <= index + step < len(x) and error[index + step] <= band:
            index += step
        if index + step < 0 or index + step >= len(x):
            raise MeasureError(f"{what} stays within the band up to the end of the sweep: widen the sweep")
        inside, outside = index, index + step
        share = (band - error[inside]) / (error[outside] - error[inside])
        edges.append(x[inside] + share * (x[outside] - x[inside]))
    return edges[0], edges[1]


# pair columns of the pairs bench, from the lowest offset to the highest
PAIR_ORDER = ("p2", "p1", "p0", "m1", "m2")


def pair_transfer(vdiff, current):
    """Offset and transfer width, in V, of one pair from its INP device's current.

    The current falls as I_T (1 - tanh((v - d) / w)) / 2, so d is where it crosses the middle of its swing
    and w is I_T over twice the steepest slope.
    """
    order = np.argsort(vdiff)
    vdiff, current = np.asarray(vdiff, float)[order], np.asarray(current, float)[order]
    swing = current.max() - current.min()
    if len(vdiff) < 5 or swing <= 0:
        raise MeasureError("the pair's current does not move over the sweep")
    slope = -np.gradient(current, vdiff)
    if current[0] - current[-1] < 0.9 * swing or max(slope[0], slope[-1]) > 0.2 * slope.max():
        raise MeasureError("the pair does not steer from one side to the other inside the sweep")
    middle = current.min() + swing / 2
    index = int(np.nonzero(current <= middle)[0][0])
    share = (current[index - 1] - middle) / (current[index - 1] - current[index])
    offset = vdiff[index - 1] + share * (vdiff[index] - vdiff[index - 1])
    return offset, swing / (2 * slope.max())


def pair_figures(vdiff, currents):
    """Spacing figures of the five pairs, given as {name: INP current} in PAIR_ORDER."""
    if sorted(currents) != sorted(PAIR_ORDER):
        raise MeasureError(f"the pairs must be {', '.join(PAIR_ORDER)}")
    fits = {name: pair_transfer(vdiff, currents[name]) for name in PAIR_ORDER}
    spacings = np.diff([fits[name][0] for name in PAIR_ORDER])
    mean = np.mean(spacings)
    if np.min(spacings) <= 0:
        raise MeasureError(f"the pair offsets are out of order: spacings {np.round(spacings * 1e3, 1)} mV")
    width = fits["p0"][1]
    return {
        "width_mv": width * 1e3,
        "spacing_mv": mean * 1e3,
        "spacing_over_width": mean / width,
        "spacing_spread_pct": np.max(np.abs(spacings / mean - 1)) * 100,
    }


# SPECTRA

def tone(time, signal, frequency, span):
    """Amplitude of one tone over the last span seconds of a record, which must hold whole periods of it."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    cycles = frequency * span
    if cycles < 0.999 or abs(cycles - round(cycles)) > 1e-6:
        raise MeasureError(f"a window of {span:.4g} s holds {cycles:.4g} periods of {frequency:.4g} Hz, not a whole number")
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise MeasureError(f"the record is {time[-1] - time[0]:.3g} s long, shorter than the {span:.3g} s window")
    points = max(4096, int(64 * cycles))
    grid = time[-1] - span + span * np.arange(points) / points
    values = np.interp(grid, time, signal)
    phase = 2 * np.pi * frequency * (grid - grid[0])
    return 2 * abs(np.mean(values * np.exp(-1j * phase)))


def thd_dbc(time, signal, frequency, periods, harmonics=9):
    """Harmonics 2 to 9 against the fundamental, over the last whole periods."""
    span = periods / frequency
    fundamental = tone(time, signal, frequency, span)
    if fundamental <= 0:
        raise MeasureError("no fundamental")
    rest = math.sqrt(sum(tone(time, signal, k * frequency, span) ** 2 for k in range(2, harmonics + 1)))
    return 20 * math.log10(max(rest, 1e-30) / fundamental)


def rejection_db(time, source, output, low, high, periods):
    """Gain at the low tone over gain at the high tone, in dB, over whole periods of the low tone."""
    span = periods / low
    gains = [tone(time, output, f, span) / tone(time, source, f, span) for f in (low, high)]
    return 20 * math.log10(gains[0] / gains[1])


# WELLS

def pair_margins(table):
    """Least well-minus-source voltage of any pair device at each point of a table."""
    margins = []
    for key in table:
        name = key.strip("v()").split(".")
        if len(name) < 2 or name[-1] not in PAIR_WELLS:
            continue
        source = table[key]
        for well in PAIR_WELLS[name[-1]]:
            margins.append(column(table, well) - source)
    if not margins:
        raise MeasureError("the table holds no pair source")
    return np.min(margins, axis=0)


def well_margin(table):
    """Least well-minus-source voltage of any pair device, over every transconductor and sample."""
    return np.min(pair_margins(table))


# transconductor instances and the node that each one drives
TRANSCONDUCTOR_OUTPUTS = {"xgm1": "v1", "xgm2": "outf", "xgm3": "v1"}
TAPS = ("w2p", "w1p", "w0", "w1n", "w2n")


def junctions(table):
    """(name, well, P+ terminal) of every pair, replica and follower junction in a whole-filter table.

    Pair drains and the transconductor outputs meet every tap, so they are held against the lowest one.
    The foot followers and the output follower have their wells on their sources, so only the drain at
    ground can go forward.
    """
    wells = {tap: column(table, tap) for tap in TAPS}
    lowest = np.min(np.vstack(list(wells.values())), axis=0)
    ground = np.zeros(len(lowest))
    rows = []
    for instance, output in TRANSCONDUCTOR_OUTPUTS.items():
        for source, pair in PAIR_WELLS.items():
            rows += [(f"{instance}.{source} in {well}", wells[well], column(table, f"{instance}.{source}")) for well in pair]
        rows.append((f"{instance}.dp", lowest, column(table, f"{instance}.dp")))
        rows.append((f"{instance} drain on {output}", lowest, column(table, output)))
    source = column(table, "xservo.sr")
    rows += [("xservo.sr in w1p", wells["w1p"], source), ("xservo.sr in w1n", wells["w1n"], source),
             ("xservo drain vlg", wells["w1p"], column(table, "vlg")), ("xservo.du", wells["w1n"], column(table, "xservo.du"))]
    rows += [(f"{node} drain", column(table, node), ground) for node in ("xladder.fa", "xladder.fb", "vout")]
    return rows


def span(table, start=-math.inf, end=math.inf):
    """The points of a table from time start to time end, as a mask; fewer than two of them fail."""
    time = column(table, "time")
    window = (time >= start) & (time <= end)
    if np.count_nonzero(window) < 2:
        raise MeasureError(f"fewer than two points between {start:.4g} and {end:.4g} s")
    return window


def least_reverse_bias(table, until, since=-math.inf):
    """Least well-minus-terminal voltage of any junction from time since up to time until, with its name."""
    window = span(table, since, until)
    return min((np.min((well - terminal)[window]), name) for name, well, terminal in junctions(table))


# STEPS

def overshoot_pct(time, signal, start):
    """Overshoot past the final value as a share of the step, for a step up or down at start."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    before = signal[time < start]
    if len(before) < 2:
        raise MeasureError("no record before the step")
    initial = before[-1]
    final = np.mean(signal[time >= time[-1] - 0.05 * (time[-1] - start)])
    step = final - initial
    if abs(step) < 1e-9 or abs(step) < 1e-3 * np.ptp(signal):
        raise MeasureError("the output did not step")
    after = signal[time >= start]
    return max(0.0, (np.max(after * np.sign(step)) - final * np.sign(step)) / abs(step) * 100)


def ring_back_pct(time, signal, start):
    """Swing past the settled value after the first excursion beyond it, as a share of that excursion.

    The excursion is taken in the direction in which the signal first moves away from its value before the
    step, so a settled value that differs from the starting one is not mistaken for an excursion.
    """
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    before = signal[time < start]
    if len(before) < 1:
        raise MeasureError("no record before the step")
    final = np.mean(signal[time >= time[-1] - 0.05 * (time[-1] - start)])
    after = signal[time >= start]
    moved = after - before[-1]
    if np.max(np.abs(moved)) < 1e-9:
        raise MeasureError("the signal did not move")
    sign = np.sign(moved[int(np.argmax(np.abs(moved) > 0.1 * np.max(np.abs(moved))))])
    beyond = (after - final) * sign
    past = np.nonzero(beyond > 0)[0]
    if not len(past):
        return 0.0
    back = np.nonzero(beyond[past[0]:] <= 0)[0]
    if not len(back):
        return 0.0
    end = past[0] + back[0]
    return max(0.0, -np.min(beyond[end:])) / np.max(beyond[past[0]:end]) * 100


# FREQUENCY RESPONSE

def corner_hz(frequency, magnitude):
    """-3 dB frequency against the gain at the lowest frequency, interpolated in log frequency."""
    order = np.argsort(frequency)
    frequency, magnitude = np.asarray(frequency, float)[order], np.asarray(magnitude, float)[order]
    if frequency[0] <= 0 or magnitude[0] <= 0:
        raise MeasureError("frequency and gain must be positive")
    level = 20 * np.log10(np.maximum(magnitude, 1e-30) / magnitude[0])
    below = np.nonzero(level <= -3.0103)[0]
    if not len(below) or below[0] == 0:
        raise MeasureError("the response never falls 3 dB inside the sweep")
    index = below[0]
    share = (level[index - 1] + 3.0103) / (level[index - 1] - level[index])
    logs = np.log10(frequency[index - 1:index + 1])
    return 10 ** (logs[0] + share * (logs[1] - logs[0]))


def worst_error_pct(frequencies, target):
    """Largest absolute deviation from target, in percent."""
    if not len(frequencies):
        raise MeasureError("no frequency to judge")
    return max(abs(value / target - 1) * 100 for value in frequencies)


def nearest_code(codes, corners, target):
    """The code whose corner lies nearest the target; the lower code on a tie."""
    if len(codes) != len(corners) or not len(codes):
        raise MeasureError("codes and corners differ in number")
    return min(zip(codes, corners), key=lambda pair: (abs(pair[1] - target), pair[0]))[0]


# TRIM DAC

def dac_figures(codes, tail, quarter_tail, ratio=5 / 12):
    """Figures of the tail-current DAC from the VBT and VBQ tail currents at every code."""
    codes = [int(code) for code in codes]
    if sorted(codes) != list(range(32)):
        raise MeasureError("the DAC table must hold each code 0 to 31 once")
    tail = dict(zip(codes, np.asarray(tail, float)))
    quarter = dict(zip(codes, np.asarray(quarter_tail, float)))
    if min(tail.values()) <= 0 or min(quarter.values()) <= 0:
        raise MeasureError("a tail current is not positive")
    weights, steps = [], []
    for line in (tail, quarter):
        step = (line[31] - line[0]) / 31
        if step <= 0:
            raise MeasureError("the DAC does not rise from code 0 to code 31")
        weights += [abs((line[1 << bit] - line[0]) / ((1 << bit) * step) - 1) * 100 for bit in range(5)]
        steps += [(line[code + 1] - line[code]) / step for code in range(31)]
    return {
        "dac_low_ratio": tail[0] / tail[16],
        "dac_high_ratio": tail[31] / tail[16],
        "dac_weight_error_pct": max(weights),
        "dac_step_min_lsb": min(steps),
        "dac_ratio_error_pct": max(abs(quarter[code] / tail[code] / ratio - 1) * 100 for code in range(32)),
    }


# MODES

def fitted_tone(time, signal, frequency, start, end):
    """Offset and sine and cosine amplitudes of one tone fitted by least squares to the record on [start, end]."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    window = (time >= start) & (time <= end)
    if end <= start or np.count_nonzero(window) < 20 or (end - start) * frequency < 0.49:
        raise MeasureError(f"the fit window {start:.4g} to {end:.4g} s holds too little of {frequency:.4g} Hz")
    phase = 2 * np.pi * frequency * time[window]
    basis = np.vstack([np.ones(len(phase)), np.sin(phase), np.cos(phase)]).T
    return np.linalg.lstsq(basis, signal[window], rcond=None)[0]


def settle_time(time, signal, start, end, frequency, window, tolerance, relative=False):
    """Time from start until the signal last lies more than tolerance from the tone that it settles to.

    The settled tone is fitted over the last window seconds before end. With relative, the tolerance is a
    share of the fitted amplitude. A signal that never leaves the tolerance after start gives zero.
    """
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if not time[0] <= start < end <= time[-1] * (1 + 1e-9):
        raise MeasureError(f"the record {time[0]:.4g} to {time[-1]:.4g} s does not hold {start:.4g} to {end:.4g} s")
    offset, sine, cosine = fitted_tone(time, signal, frequency, end - window, end)
    amplitude = math.hypot(sine, cosine)
    if relative:
        if amplitude < 1e-6:
            raise MeasureError(f"the settled tone has no amplitude ({amplitude:.3g} V)")
        tolerance *= amplitude
    phase = 2 * np.pi * frequency * time
    error = np.abs(signal - (offset + sine * np.sin(phase) + cosine * np.cos(phase)))
    outside = np.nonzero((time >= start) & (time <= end) & (error > tolerance))[0]
    return time[outside[-1]] - start if len(outside) else 0.0


def crossing_time(time, signal, level, after=-math.inf):
    """First time after the given one at which the signal reaches level, interpolated."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    above = np.nonzero((signal >= level) & (time > after))[0]
    if not len(above):
        raise MeasureError(f"the signal never reaches {level:.4g} after {after:.4g} s")
    index = above[0]
    if index == 0:
        return time[0]
    share = (level - signal[index - 1]) / (signal[index] - signal[index - 1])
    return time[index - 1] + share * (time[index] - time[index - 1])


def least_pair_margin(table, start, end=math.inf):
    """Least well-minus-source voltage of any pair device between start and end."""
    return np.min(pair_margins(table)[span(table, start, end)])


def supply_current(table, start):
    """Largest current drawn from the supply pin and the IBIAS pin together, from start on."""
    current = column(table, "vip#branch") + column(table, "vib#branch")
    return np.max(current[span(table, start)])


# NGSPICE

NGSPICE_FAILURE = re.compile(r"(?im)^\s*(error|fatal).*$|^.*timestep too small.*$|^.*simulation\(s\) aborted.*$")


def run_ngspice(folder, name, text, env=None):
    """Write NAME.sp in folder, run it in batch beside NAME.log, and return the log; an error line fails the run."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True, env=env)
    log = done.stdout + done.stderr
    path.with_suffix(".log").write_text(log)
    failure = NGSPICE_FAILURE.search(log)
    if done.returncode != 0 or failure:
        raise MeasureError(f"ngspice failed in {path}" + (f": {failure[0].strip()}" if failure else ""))
    return log


# COMMAND LINE

# mode benches: the test tone, the window over which its settled form is fitted, the supply at which the
# power-up margin starts to count, the time allowed to settle into power-down and after a release
TONE_HZ = 1e3
SETTLED_WINDOW = 0.5e-3
POWERUP_VDD = 3.0
POWERDOWN_SETTLE = 0.2e-3
MARGIN_DELAY = 100e-6

def main(argv):
    if len(argv) < 3:
        raise MeasureError("usage: measure.py KIND TABLE [options]")
    kind, table = argv[1], read_table(argv[2])
    if kind == "linear-range":
        print(f"linear_range_mv = {linear_range(column(table, 'v-sweep'), column(table, 'iout')) * 1e3:.2f}")
    elif kind == "thd":
        time, out = column(table, "time"), column(table, "vout")
        print(f"thd_dbc = {thd_dbc(time, out, 1e3, 2):.2f}")
        print(f"well_margin_mv = {well_margin(table) * 1e3:.1f}")
    elif kind == "well":
        for path in argv[2:]:
            print(f"well_margin_mv = {well_margin(read_table(path)) * 1e3:.1f}")
    elif kind == "response":
        # TABLE TONE_START, one pair for each power-up order
        runs = [(argv[index], float(argv[index + 1])) for index in range(2, len(argv) - 1, 2)]
        if len(argv) % 2 or not runs:
            raise MeasureError("usage: measure.py response TABLE TONE_START [TABLE TONE_START ...]")
        for path, start in runs:
            run = read_table(path)
            time = column(run, "time")
            print(f"rejection_db = {rejection_db(time, column(run, 'vin'), column(run, 'vout'), 1e3, 20e3, 2):.2f}")
            margin, name = least_reverse_bias(run, start, crossing_time(time, column(run, "vdd"), POWERUP_VDD))
            print(f"powerup_margin_mv = {margin * 1e3:.1f}")
            print(f"measure.py: least reverse bias in {Path(path).name} at {name}", file=sys.stderr)
    elif kind == "step":
        print(f"overshoot_pct = {overshoot_pct(column(table, 'time'), column(table, 'vout'), float(argv[3])):.2f}")
    elif kind == "servo":
        # TABLE STEP [STEP ...]: each step is judged up to the next one
        time, spacing = column(table, "time"), column(table, "w1p") - column(table, "w1n")
        steps = [float(word) for word in argv[3:]]
        if not steps or steps != sorted(steps):
            raise MeasureError("give the step times in order")
        print(f"vlg_v = {np.interp(steps[0], time, column(table, 'vlg')):.3f}")
        for start, end in zip(steps, steps[1:] + [time[-1] + 1]):
            window = time < end
            print(f"overshoot_pct = {ring_back_pct(time[window], spacing[window], start):.2f}")
    elif kind == "pairs":
        sweep = column(table, "v-sweep")
        for name, value in pair_figures(sweep, {name: column(table, name) for name in PAIR_ORDER}).items():
            print(f"{name} = {value:.3f}")
    elif kind == "dac":
        figures = dac_figures(column(table, "code"), column(table, "itail"), column(table, "iquarter"))
        for name, value in figures.items():
            print(f"{name} = {value:.4f}")
    elif kind == "powerdown":
        # TABLE [TABLE ...], PD high from the start, one table for each starting level of V1 and OUTF
        for path in argv[2:]:
            run = read_table(path)
            print(f"standby_na = {supply_current(run, POWERDOWN_SETTLE) * 1e9:.3f}")
            print(f"well_margin_mv = {least_pair_margin(run, POWERDOWN_SETTLE) * 1e3:.1f}")
    elif kind == "wakeup":
        # WAKE_TABLE POWERUP_TABLE [POWERUP_TABLE ...]
        wake = table
        time = column(wake, "time")
        share = column(wake, "pd") / column(wake, "vdd")
        fall = crossing_time(time, -share, -0.5, after=crossing_time(time, share, 0.5))
        print(f"wake_us = {settle_time(time, column(wake, 'vout'), fall, time[-1], TONE_HZ, SETTLED_WINDOW, 0.01, relative=True) * 1e6:.1f}")
        print(f"wake_margin_mv = {least_pair_margin(wake, fall) * 1e3:.1f}")
        for path in argv[3:]:
            run = read_table(path)
            start = crossing_time(column(run, "time"), column(run, "vdd"), POWERUP_VDD)
            print(f"powerup_margin_mv = {least_pair_margin(run, start) * 1e3:.1f}")
    elif kind == "overload":
        # TABLE RELEASE END [RELEASE END ...]: each release is judged up to its end
        time = column(table, "time")
        spans = [float(word) for word in argv[3:]]
        if len(spans) < 2 or len(spans) % 2 or spans != sorted(spans):
            raise MeasureError("give each release and the end of its tone, in order")
        string, spacing = column(table, "w2p") - column(table, "w2n"), column(table, "w1p") - column(table, "w1n")
        for release, end in zip(spans[::2], spans[1::2]):
            after = span(table, release, end)
            print(f"recovery_us = {settle_time(time, column(table, 'vout'), release, end, TONE_HZ, SETTLED_WINDOW, 1e-3) * 1e6:.1f}")
            print(f"well_margin_mv = {least_pair_margin(table, release + MARGIN_DELAY, end) * 1e3:.1f}")
            print(f"peak_string_mv = {np.max(string[after]) * 1e3:.1f}")
            print(f"peak_spacing_mv = {np.max(spacing[after]) * 1e3:.1f}")
            settled = span(table, end - SETTLED_WINDOW, end)
            print(f"settled_spacing_mv = {np.mean(spacing[settled]) * 1e3:.1f}")
    else:
        raise MeasureError(f"unknown figure kind {kind}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        sys.exit(f"measure.py: {error}")
