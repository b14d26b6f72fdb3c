#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

SETTLE_BAND = 0.01
SWING_BAND = 0.05
SWING_CENTRE_V = 0.9
TONE_PERIODS = 2


# START-UP

def arrival(time, signal, band=1e-3):
    """Time after which the signal stays within band of its final value."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    final = signal[-1]
    if abs(final) < 1e-6:
        raise MeasureError("the source never comes up")
    outside = np.nonzero(np.abs(signal - final) > band * abs(final))[0]
    return time[outside[-1] + 1] if len(outside) else time[0]


def settle_time(time, signal, start, band=SETTLE_BAND):
    """Seconds from start until the signal stays within band of its final value.

    The final value is the mean of the last tenth of the record, which must be flat to a tenth of the band,
    or the record is too short to say.
    """
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if len(time) < 20 or np.any(np.diff(time) <= 0):
        raise MeasureError("the record needs at least 20 points in rising time order")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"the start {start:.4g} s lies outside the record")
    tail = time >= time[-1] - 0.1 * (time[-1] - start)
    final = np.mean(signal[tail])
    limit = band * abs(final)
    if limit <= 0:
        raise MeasureError("the final value is zero, so there is no band to settle into")
    if np.ptp(signal[tail]) > limit / 10:
        raise MeasureError(f"the signal still moves by {np.ptp(signal[tail]) * 1e3:.3g} mV over the last "
                           f"{(time[-1] - time[tail][0]) * 1e6:.0f} us: it never settles inside the record")
    outside = np.nonzero((np.abs(signal - final) > limit) & (time >= start))[0]
    if not len(outside):
        return 0.0
    last = outside[-1]
    before, after = abs(signal[last] - final) - limit, abs(signal[last + 1] - final) - limit
    share = before / (before - after)
    return time[last] + share * (time[last + 1] - time[last]) - start


def startup_us(table):
    """Start-up time in us, from VDD and IBIAS both up to VOUT within 1 % of its final value."""
    time = measure.column(table, "time")
    start = max(arrival(time, measure.column(table, "vdd")), arrival(time, measure.column(table, "ptat")))
    vout = measure.column(table, "vout")
    shift = vout[-1] - measure.column(table, "vin")[-1]
    if not 0.2 < shift < 1.5:
        raise MeasureError(f"VOUT ends {shift:.3f} V from VIN, not one follower shift above it: the filter did not come up")
    return settle_time(time, vout, start) * 1e6


# OUTPUT SWING

def rising_sweep(vin, *signals, step=2e-3):
    """The rising part of an input ramp that runs down and then up, with each signal resampled on an even
    grid of VIN."""
    vin = np.asarray(vin, float)
    low, high = int(np.argmin(vin)), int(np.argmax(vin))
    if high - low < 5:
        raise MeasureError("the input does not ramp up after its lowest point")
    vin = vin[low:high + 1]
    if np.any(np.diff(vin) <= 0):
        raise MeasureError("the input does not rise steadily from its lowest point to its highest")
    grid = np.arange(vin[0], vin[-1], step)
    return grid, *(np.interp(grid, vin, np.asarray(signal, float)[low:high + 1]) for signal in signals)


def swing_edges(vin, vout, centre=SWING_CENTRE_V, band=SWING_BAND):
    """VOUT at the two ends of the input range where dVOUT/dVIN stays within band of its value at centre."""
    order = np.argsort(vin)
    vin, vout = np.asarray(vin, float)[order], np.asarray(vout, float)[order]
    if len(vin) < 5 or not vin[0] < centre < vin[-1]:
        raise MeasureError(f"the sweep must pass {centre} V with at least five points")
    gain = np.gradient(vout, vin)
    reference = np.interp(centre, vin, gain)
    if reference <= 0:
        raise MeasureError(f"the gain at {centre} V is {reference:.3g}: sign or connection is wrong")
    error = np.abs(gain / reference - 1)
    middle = int(np.argmin(np.abs(vin - centre)))
    low, high = measure.band_edges(vin, error, band, middle, "the gain")
    return np.interp(low, vin, vout), np.interp(high, vin, vout), reference


def input_range(vin, vout, spacing, margin, centre=SWING_CENTRE_V, band=SWING_BAND):
    """Lowest and highest VIN, with what ends each side, of the unbroken range about centre in which the gain
    and the tap spacing stay within band of their values at centre and every pair junction is reverse-biased.
    """
    vin, vout, spacing, margin = (np.asarray(values, float) for values in (vin, vout, spacing, margin))
    if len(vin) < 5 or np.any(np.diff(vin) <= 0) or not vin[0] < centre < vin[-1]:
        raise MeasureError(f"the sweep must rise through {centre} V with at least five points")
    gain = np.gradient(vout, vin)
    reference = np.interp(centre, vin, gain), np.interp(centre, vin, spacing)
    if min(reference) <= 0:
        raise MeasureError(f"the gain or the tap spacing at {centre} V is not positive: sign or connection is wrong")
    tests = {"the gain": np.abs(gain / reference[0] - 1) <= band,
             "the tap spacing": np.abs(spacing / reference[1] - 1) <= band,
             "a pair junction": margin > 0}
    held = np.logical_and.reduce(list(tests.values()))
    middle = int(np.argmin(np.abs(vin - centre)))
    if not held[middle]:
        raise MeasureError(f"the filter is out of its range at {centre} V")
    ends = []
    for step in (-1, 1):
        index = middle
        while 0 <= index + step < len(vin) and held[index + step]:
            index += step
        if not 0 <= index + step < len(vin):
            raise MeasureError("the range reaches the end of the sweep: widen the sweep")
        ends.append((vin[index], next(name for name, passed in tests.items() if not passed[index + step])))
    return ends[0], ends[1]


# COMMAND LINE

def main(argv):
    if len(argv) < 3:
        raise MeasureError("usage: datasheet.py startup LABEL=TABLE [LABEL=TABLE ...] | swing TABLE | tones TABLE")
    kind = argv[1]
    if kind == "startup":
        runs = [word.partition("=") for word in argv[2:]]
        if any(not label or not path for label, _, path in runs):
            raise MeasureError("give each power-up order as LABEL=TABLE")
        times = {label: startup_us(measure.read_table(path)) for label, _, path in runs}
        for label, value in times.items():
            print(f"startup_{label}_us = {value:.1f}")
        worst = max(times, key=times.get)
        print(f"startup_us = {times[worst]:.1f}")
        print(f"datasheet.py: the slower power-up order is {worst}", file=sys.stderr)
    elif kind == "swing":
        table = measure.read_table(argv[2])
        spacing = measure.column(table, "w1p") - measure.column(table, "w1n")
        vin, vout, spacing, margin = rising_sweep(measure.column(table, "vin"), measure.column(table, "vout"),
                                                  spacing, measure.pair_margins(table))
        low, high, gain = swing_edges(vin, vout)
        (input_low, low_end), (input_high, high_end) = input_range(vin, vout, spacing, margin)
        print(f"swing_low_v = {low:.3f}")
        print(f"swing_high_v = {high:.3f}")
        print(f"dc_gain = {gain:.4f}")
        print(f"input_low_v = {input_low:.3f}")
        print(f"input_high_v = {input_high:.3f}")
        print(f"datasheet.py: the input range ends on {low_end} below and on {high_end} above", file=sys.stderr)
    elif kind == "tones":
        table = measure.read_table(argv[2])
        time, vin, vout = measure.column(table, "time"), measure.column(table, "vin"), measure.column(table, "vout")
        span = TONE_PERIODS / 1e3
        print(f"gain_1k_db = {20 * np.log10(measure.tone(time, vout, 1e3, span) / measure.tone(time, vin, 1e3, span)):.3f}")
        for frequency in (20e3, 100e3):
            print(f"rejection_{frequency / 1e3:.0f}k_db = "
                  f"{measure.rejection_db(time, vin, vout, 1e3, frequency, TONE_PERIODS):.2f}")
    else:
        raise MeasureError(f"unknown figure kind {kind}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        sys.exit(f"datasheet.py: {error}")
