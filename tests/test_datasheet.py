import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
SCRIPT = str(ROOT / "benches/datasheet.py")
sys.path.insert(0, str(ROOT / "benches"))
import datasheet  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

TAU = 100e-6


def write_table(path, columns):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def figures(output):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in output.splitlines())}


# SETTLING

def test_settle_time_of_an_exponential_from_below_and_above():
    time = np.arange(0, 3e-3, 0.5e-6)
    rise = 1.6 * (1 - np.exp(-np.maximum(time - 200e-6, 0) / TAU))
    assert datasheet.settle_time(time, rise, 200e-6) == pytest.approx(TAU * math.log(100), rel=0.005)
    fall = 1.6 + 0.4 * np.exp(-time / TAU)
    assert datasheet.settle_time(time, fall, 0) == pytest.approx(TAU * math.log(0.4 / 0.016), rel=0.005)


def test_settle_time_counts_from_the_start():
    time = np.arange(0, 3e-3, 0.5e-6)
    signal = 1.6 * (1 - np.exp(-time / TAU))
    assert datasheet.settle_time(time, signal, 100e-6) == pytest.approx(TAU * math.log(100) - 100e-6, rel=0.005)


def test_settle_time_refuses_a_record_that_never_settles():
    time = np.arange(0, 3e-3, 0.5e-6)
    with pytest.raises(MeasureError, match="never settles"):
        datasheet.settle_time(time, 1.6 * (1 - np.exp(-time / 2e-3)), 0)
    with pytest.raises(MeasureError, match="never settles"):
        datasheet.settle_time(time, 1.6 + 0.05 * np.sin(2 * np.pi * 1e4 * time), 0)


def test_settle_time_refuses_a_start_outside_the_record():
    time = np.arange(0, 1e-3, 1e-6)
    with pytest.raises(MeasureError):
        datasheet.settle_time(time, np.ones_like(time), 2e-3)


# START-UP

def powerup(supply_up, bias_up, tau=TAU, stop=4e-3):
    """A filter table whose output settles from the later of the two arrivals."""
    time = np.arange(0, stop, 0.5e-6)
    start = max(supply_up, bias_up)
    return {"time": time,
            "v(vdd)": 3.3 * np.clip(time / supply_up, 0, 1),
            "v(ptat)": np.clip((time - bias_up + 20e-6) / 20e-6, 0, 1),
            "v(vin)": 0.9 * np.clip(time / supply_up, 0, 1),
            "v(vout)": 1.6 * (1 - np.exp(-np.maximum(time - start, 0) / tau))}


def test_startup_counts_from_the_later_source():
    table = {name.lower(): values for name, values in powerup(20e-6, 240e-6).items()}
    assert datasheet.startup_us(table) == pytest.approx(TAU * math.log(100) * 1e6, rel=0.005)
    table = {name.lower(): values for name, values in powerup(1e-3, 300e-6).items()}
    assert datasheet.startup_us(table) == pytest.approx(TAU * math.log(100) * 1e6, rel=0.005)


def test_startup_refuses_a_dead_filter():
    table = {name.lower(): values for name, values in powerup(20e-6, 240e-6).items()}
    table["v(vout)"] = table["v(vin)"]
    with pytest.raises(MeasureError, match="did not come up"):
        datasheet.startup_us(table)


@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_command_line_prints_the_slower_order_as_startup(tmp_path, order):
    taus = {"fast": 50e-6, "slow": 150e-6}
    arguments = []
    for label in order:
        path = tmp_path / f"{label}.dat"
        write_table(path, powerup(20e-6, 240e-6, tau=taus[label]))
        arguments.append(f"{label}={path}")
    done = subprocess.run([sys.executable, SCRIPT, "startup", *arguments], capture_output=True, text=True, check=True)
    printed = figures(done.stdout)
    assert printed["startup_fast_us"] == pytest.approx(230.3, abs=1)
    assert printed["startup_slow_us"] == pytest.approx(690.8, abs=2)
    assert printed["startup_us"] == printed["startup_slow_us"]


def test_command_line_prints_nothing_when_an_order_never_settles(tmp_path):
    settled, drifting = tmp_path / "settled.dat", tmp_path / "drifting.dat"
    write_table(settled, powerup(20e-6, 240e-6))
    write_table(drifting, powerup(20e-6, 240e-6, tau=3e-3))
    done = subprocess.run([sys.executable, SCRIPT, "startup", f"a={settled}", f"b={drifting}"], capture_output=True, text=True)
    assert done.returncode != 0 and " = " not in done.stdout
    assert "never settles" in done.stderr


@pytest.mark.parametrize("arguments", [["startup", f"a={CASES / 'startup_no_vin.dat'}"],
                                       ["startup", f"a={CASES / 'absent.dat'}"],
                                       ["startup", str(CASES / "startup_no_vin.dat")],
                                       ["startup"]])
def test_command_line_startup_fails_on_a_bad_input(arguments):
    done = subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)
    assert done.returncode != 0 and " = " not in done.stdout


# OUTPUT SWING

def follower(step=1e-3):
    """VOUT against VIN: gain 1 from 0.4 to 2.0 V, falling by 2/V below and 1/V above."""
    vin = np.arange(0.1, 2.3 + step / 2, step)
    gain = np.where(vin < 0.4, 1 - 2 * (0.4 - vin), np.where(vin > 2.0, 1 - (vin - 2.0), 1.0))
    vout = 1.6 + np.concatenate([[0], np.cumsum((gain[1:] + gain[:-1]) / 2 * np.diff(vin))])
    return vin, vout - np.interp(0.9, vin, vout) + 1.6


def test_swing_edges_of_a_known_follower():
    low, high, gain = datasheet.swing_edges(*follower())
    assert low == pytest.approx(1.075625, abs=1e-3)
    assert high == pytest.approx(2.74875, abs=1e-3)
    assert gain == pytest.approx(1, abs=1e-6)


def test_swing_edges_of_a_reversed_sweep_and_a_lower_gain():
    vin, vout = follower()
    low, high, gain = datasheet.swing_edges(vin[::-1], 0.8 * vout[::-1])
    assert (low, high) == (pytest.approx(0.8 * 1.075625, abs=1e-3), pytest.approx(0.8 * 2.74875, abs=1e-3))
    assert gain == pytest.approx(0.8, abs=1e-6)


def test_swing_edges_refuse_a_short_sweep_an_inverted_output_and_a_missing_centre():
    vin, vout = follower()
    inside = (vin > 0.5) & (vin < 1.9)
    with pytest.raises(MeasureError, match="widen"):
        datasheet.swing_edges(vin[inside], vout[inside])
    with pytest.raises(MeasureError, match="sign"):
        datasheet.swing_edges(vin, -vout)
    with pytest.raises(MeasureError):
        datasheet.swing_edges(vin[vin > 1.0], vout[vin > 1.0])


def ladder(vin):
    """Taps and one pair source that follow VIN: the tap spacing falls 1/V above 1.5 V, and the source
    overtakes the lower well of its pair below 0.45 V."""
    vin = np.asarray(vin, float)
    spacing = 0.2 * np.where(vin > 1.5, 1 - (vin - 1.5), 1.0)
    w2n = vin + 1.2
    return {"v(xdut.w2n)": w2n, "v(xdut.w1n)": w2n + 0.1, "v(xdut.w1p)": w2n + 0.1 + spacing,
            "v(xdut.w2p)": w2n + 0.2 + spacing, "v(xdut.xgm1.sp2)": w2n - np.minimum(0.2, 2 * (vin - 0.45))}


def ramp(vin, vout):
    """The follower's table for an input that runs down from 0.9 V to the bottom, up to the top, and holds."""
    down = np.linspace(0.9, vin[0], 400)
    driven = np.concatenate([np.full(20, 0.9), down, np.linspace(vin[0], vin[-1], 1700)[1:], np.full(50, vin[-1])])
    return {"time": np.arange(len(driven)) * 5e-6, "v(vin)": driven, "v(vout)": np.interp(driven, vin, vout),
            **ladder(driven)}


def test_rising_sweep_keeps_the_rise_only():
    vin, vout = follower()
    grid, level = datasheet.rising_sweep(ramp(vin, vout)["v(vin)"], ramp(vin, vout)["v(vout)"])
    assert grid[0] == pytest.approx(0.1) and grid[-1] == pytest.approx(2.3, abs=2e-3)
    assert np.all(np.diff(grid) > 0)
    assert np.interp(0.9, grid, level) == pytest.approx(1.6, abs=1e-4)


def test_rising_sweep_refuses_a_ramp_that_only_falls():
    with pytest.raises(MeasureError):
        datasheet.rising_sweep(np.linspace(2.0, 0.1, 500), np.linspace(2.7, 0.8, 500))


def test_command_line_prints_the_swing(tmp_path):
    path = tmp_path / "swing.dat"
    write_table(path, ramp(*follower()))
    done = subprocess.run([sys.executable, SCRIPT, "swing", str(path)], capture_output=True, text=True, check=True)
    printed = figures(done.stdout)
    assert printed["swing_low_v"] == pytest.approx(1.076, abs=2e-3)
    assert printed["swing_high_v"] == pytest.approx(2.749, abs=2e-3)
    assert printed["input_low_v"] == pytest.approx(0.45, abs=3e-3)
    assert printed["input_high_v"] == pytest.approx(1.55, abs=3e-3)
    assert "on a pair junction below and on the tap spacing above" in done.stderr


def test_command_line_swing_needs_the_taps(tmp_path):
    path = tmp_path / "swing.dat"
    table = ramp(*follower())
    write_table(path, {name: values for name, values in table.items() if "w1" not in name})
    done = subprocess.run([sys.executable, SCRIPT, "swing", str(path)], capture_output=True, text=True)
    assert done.returncode != 0 and " = " not in done.stdout


# INPUT RANGE

def test_input_range_ends_on_the_gain_when_the_rest_holds():
    vin, vout = follower()
    flat, positive = np.full(len(vin), 0.2), np.full(len(vin), 0.1)
    (low, low_end), (high, high_end) = datasheet.input_range(vin, vout, flat, positive)
    assert (low, high) == (pytest.approx(0.375, abs=2e-3), pytest.approx(2.05, abs=2e-3))
    assert low_end == high_end == "the gain"


def test_input_range_ends_on_the_spacing_and_the_junction_on_either_side():
    vin, vout = follower()
    taps = ladder(vin)
    spacing = taps["v(xdut.w1p)"] - taps["v(xdut.w1n)"]
    margin = taps["v(xdut.w2n)"] - taps["v(xdut.xgm1.sp2)"]
    (low, low_end), (high, high_end) = datasheet.input_range(vin, vout, spacing, margin)
    assert (low, low_end) == (pytest.approx(0.45, abs=2e-3), "a pair junction")
    assert (high, high_end) == (pytest.approx(1.55, abs=2e-3), "the tap spacing")
    mirrored = 2.4 - vin
    (low, low_end), (high, high_end) = datasheet.input_range(vin, vout, np.interp(mirrored, vin, spacing),
                                                             np.interp(mirrored, vin, margin))
    assert (low, low_end) == (pytest.approx(0.85, abs=2e-3), "the tap spacing")
    assert (high, high_end) == (pytest.approx(1.95, abs=2e-3), "a pair junction")


def test_input_range_refuses_a_short_or_falling_sweep_and_a_centre_out_of_range():
    vin, vout = follower()
    flat, positive = np.full(len(vin), 0.2), np.full(len(vin), 0.1)
    inside = (vin > 0.5) & (vin < 1.9)
    with pytest.raises(MeasureError, match="widen"):
        datasheet.input_range(vin[inside], vout[inside], flat[inside], positive[inside])
    with pytest.raises(MeasureError):
        datasheet.input_range(vin[::-1], vout[::-1], flat, positive)
    with pytest.raises(MeasureError, match="out of its range"):
        datasheet.input_range(vin, vout, flat, np.where(np.abs(vin - 0.9) < 0.01, -0.01, 0.1))
    with pytest.raises(MeasureError, match="sign"):
        datasheet.input_range(vin, vout, -flat, positive)


def test_pair_margin_takes_the_lower_well_at_each_point_in_either_order():
    table = measure.read_table(CASES / "wells.dat")
    margin = measure.pair_margins(table)
    assert np.min(margin) == pytest.approx(measure.well_margin(table))
    assert len(margin) == len(table["time"])
    wells = {"v(w2p)": np.array([2.6, 2.6]), "v(w2n)": np.array([2.0, 2.0])}
    sources = {"v(xgm1.sp2)": np.array([1.8, 1.9]), "v(xgm2.sm2)": np.array([1.95, 1.7])}
    assert list(measure.pair_margins(wells | sources)) == pytest.approx([0.05, 0.1])
    assert list(measure.pair_margins(dict(reversed(list((wells | sources).items()))))) == pytest.approx([0.05, 0.1])
    with pytest.raises(MeasureError):
        measure.pair_margins({"time": table["time"], "v(xdut.w2p)": table["v(xdut.w2p)"]})


# TONES

def tones(gains, stop=4e-3, step=0.2e-6):
    """VIN and VOUT of three 50 mV tones at 1, 20 and 100 kHz, passed with the given gains and some phase."""
    time = np.arange(0, stop + step / 2, step)
    vin = 0.9 + sum(0.05 * np.sin(2 * np.pi * frequency * time) for frequency in (1e3, 20e3, 100e3))
    vout = 1.6 + sum(0.05 * gain * np.sin(2 * np.pi * frequency * time - phase)
                     for frequency, gain, phase in zip((1e3, 20e3, 100e3), gains, (0.2, 2.0, 3.0)))
    return {"time": time, "v(vin)": vin, "v(vout)": vout}


def test_command_line_prints_the_gain_and_both_rejections(tmp_path):
    path = tmp_path / "tones.dat"
    write_table(path, tones((0.99, 1 / 16, 1 / 400)))
    done = subprocess.run([sys.executable, SCRIPT, "tones", str(path)], capture_output=True, text=True, check=True)
    printed = figures(done.stdout)
    assert printed["gain_1k_db"] == pytest.approx(20 * math.log10(0.99), abs=0.005)
    assert printed["rejection_20k_db"] == pytest.approx(24.08 + 20 * math.log10(0.99), abs=0.02)
    assert printed["rejection_100k_db"] == pytest.approx(52.04 + 20 * math.log10(0.99), abs=0.05)


def test_command_line_tones_keeps_the_sign_of_a_rise(tmp_path):
    path = tmp_path / "tones.dat"
    write_table(path, tones((1.0, 2.0, 0.5)))
    done = subprocess.run([sys.executable, SCRIPT, "tones", str(path)], capture_output=True, text=True, check=True)
    printed = figures(done.stdout)
    assert printed["rejection_20k_db"] == pytest.approx(-6.02, abs=0.02)
    assert printed["rejection_100k_db"] == pytest.approx(6.02, abs=0.02)


@pytest.mark.parametrize("name", ["swing_garbled.dat", "absent.dat", "startup_no_vin.dat"])
def test_command_line_tones_fails_on_a_bad_table(name):
    done = subprocess.run([sys.executable, SCRIPT, "tones", str(CASES / name)], capture_output=True, text=True)
    assert done.returncode != 0 and " = " not in done.stdout


@pytest.mark.parametrize("name", ["swing_garbled.dat", "absent.dat", "startup_no_vin.dat"])
def test_command_line_swing_fails_on_a_bad_table(name):
    done = subprocess.run([sys.executable, SCRIPT, "swing", str(CASES / name)], capture_output=True, text=True)
    assert done.returncode != 0 and " = " not in done.stdout
