import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402


def butterworth(frequency, corner):
    s = 1j * np.asarray(frequency) / corner
    return np.abs(1 / (s * s + math.sqrt(2) * s + 1))


def butterworth_step(time):
    """Unit step response of a second-order Butterworth low-pass with w0 = 1."""
    zeta, wd = 1 / math.sqrt(2), 1 / math.sqrt(2)
    return 1 - np.exp(-zeta * time) * (np.cos(wd * time) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * time))


# LINEAR RANGE

def plateau(low, high):
    """Output current whose gm is 1 on [-low, high] and falls to 0.5 outside."""
    vdiff = np.linspace(-0.4, 0.4, 801)
    gm = np.where((vdiff >= -low) & (vdiff <= high), 1.0, 0.5)
    return vdiff, np.concatenate([[0], np.cumsum((gm[1:] + gm[:-1]) / 2 * np.diff(vdiff))])


def test_linear_range_takes_the_smaller_side_in_both_orders():
    assert measure.linear_range(*plateau(0.12, 0.2)) == pytest.approx(0.12, abs=2e-3)
    assert measure.linear_range(*plateau(0.2, 0.12)) == pytest.approx(0.12, abs=2e-3)


def test_linear_range_of_a_tanh_sum():
    vdiff = np.linspace(-0.45, 0.45, 901)
    width, spacing = 0.07, 1.4 * 0.07
    current = sum(np.tanh((vdiff - k * spacing) / width) for k in range(-2, 3))
    assert measure.linear_range(vdiff, current) == pytest.approx(2.297 * width, rel=0.01)


def test_linear_range_is_zero_when_the_centre_is_outside_the_band():
    vdiff = np.linspace(-0.4, 0.4, 801)
    current = np.tanh((vdiff - 0.2) / 0.05)
    assert measure.linear_range(vdiff, current) == 0.0


def test_linear_range_rejects_an_inverted_output_and_a_short_sweep():
    vdiff, current = plateau(0.1, 0.1)
    with pytest.raises(measure.MeasureError):
        measure.linear_range(vdiff, -current)
    with pytest.raises(measure.MeasureError):
        measure.linear_range(vdiff[vdiff > 0.01], current[vdiff > 0.01])
    with pytest.raises(measure.MeasureError):
        measure.linear_range(vdiff, vdiff)


# SPECTRA

def test_thd_of_two_known_harmonics_on_an_uneven_grid():
    time = np.sort(np.random.default_rng(1).uniform(0, 3e-3, 20000))
    signal = 0.9 + 0.1 * np.sin(2e3 * np.pi * time) + 1e-3 * np.sin(4e3 * np.pi * time) + 1e-3 * np.cos(6e3 * np.pi * time)
    assert measure.thd_dbc(time, signal, 1e3, 2) == pytest.approx(20 * math.log10(math.sqrt(2) * 0.01), abs=0.05)


def test_rejection_of_known_gains_and_its_sign():
    time = np.linspace(0, 4e-3, 40001)
    source = 0.05 * np.sin(2e3 * np.pi * time) + 0.05 * np.sin(40e3 * np.pi * time)
    output = 0.05 * np.sin(2e3 * np.pi * time + 0.3) + 0.05 / 16 * np.sin(40e3 * np.pi * time - 2)
    assert measure.rejection_db(time, source, output, 1e3, 20e3, 2) == pytest.approx(24.08, abs=0.02)
    assert measure.rejection_db(time, output, source, 1e3, 20e3, 2) == pytest.approx(-24.08, abs=0.02)


def test_tone_refuses_a_window_of_broken_periods():
    time = np.linspace(0, 4e-3, 4001)
    with pytest.raises(measure.MeasureError):
        measure.tone(time, np.sin(2e3 * np.pi * time), 1.5e3, 1e-3)
    with pytest.raises(measure.MeasureError):
        measure.tone(time[:100], np.sin(2e3 * np.pi * time[:100]), 1e3, 2e-3)


# WELLS

def test_well_margin_takes_the_lower_well_of_each_pair():
    assert measure.well_margin(measure.read_table(CASES / "wells.dat")) == pytest.approx(0.05)


def test_well_margin_in_both_orders(tmp_path):
    lines = (CASES / "wells.dat").read_text().splitlines()
    rows = [line.split() for line in lines]
    swapped = [row[:6] + [row[8], row[7], row[6]] for row in rows]
    swapped[0][6:] = rows[0][6:]
    path = tmp_path / "swapped.dat"
    path.write_text("\n".join(" ".join(row) for row in swapped) + "\n")
    table = measure.read_table(path)
    assert measure.well_margin(table) == pytest.approx(-0.05)
    assert measure.well_margin(measure.read_table(CASES / "wells.dat")) == pytest.approx(0.05)


def test_well_margin_needs_a_pair_source():
    table = measure.read_table(CASES / "wells.dat")
    with pytest.raises(measure.MeasureError):
        measure.well_margin({key: value for key, value in table.items() if "xgm" not in key})


# POWER-UP

def filter_table(time, forward=None):
    """A whole-filter table with taps from 2.4 V (W2P) down to 2.0 V (W2N) and every P+ terminal 0.3 V or
    more below its well.

    forward maps a column to (start, end, voltage): the column sits at that voltage between the two times.
    """
    table = {"time": time}
    table |= {f"v(xdut.{tap})": np.full_like(time, 2.4 - 0.1 * index) for index, tap in enumerate(measure.TAPS)}
    for instance in measure.TRANSCONDUCTOR_OUTPUTS:
        table |= {f"v(xdut.{instance}.{source})": np.full_like(time, 1.7) for source in measure.PAIR_WELLS}
        table[f"v(xdut.{instance}.dp)"] = np.full_like(time, 0.7)
    for node, level in (("v1", 0.9), ("outf", 0.9), ("vlg", 0.9), ("xservo.du", 0.6), ("xservo.sr", 1.7),
                        ("xladder.fa", 1.5), ("xladder.fb", 1.5)):
        table[f"v(xdut.{node})"] = np.full_like(time, level)
    table["v(vout)"] = np.full_like(time, 1.6)
    for name, (start, end, voltage) in (forward or {}).items():
        table[name] = np.where((time >= start) & (time <= end), voltage, table[name])
    return table


def test_least_reverse_bias_of_a_quiet_filter():
    time = np.linspace(0, 1e-3, 101)
    margin, name = measure.least_reverse_bias(filter_table(time), 1e-3)
    assert margin == pytest.approx(0.3)
    assert name.startswith("xgm")


def test_least_reverse_bias_finds_the_forward_junction_in_its_window():
    time = np.linspace(0, 2e-3, 201)
    late = {"v(xdut.xgm3.sm1)": (1.5e-3, 1.6e-3, 2.5)}
    early = {"v(xdut.xgm1.sp2)": (0.1e-3, 0.2e-3, 2.12)}
    margin, name = measure.least_reverse_bias(filter_table(time, early | late), 1e-3)
    assert margin == pytest.approx(-0.12)
    assert name == "xgm1.sp2 in w2n"
    assert measure.least_reverse_bias(filter_table(time, late), 1e-3)[0] == pytest.approx(0.3)
    assert measure.least_reverse_bias(filter_table(time, early | late), 1e-3, since=0.3e-3)[0] == pytest.approx(0.3)
    assert measure.least_reverse_bias(filter_table(time, early | late), 2e-3, since=0.3e-3)[0] == pytest.approx(-0.4)


def test_least_reverse_bias_picks_the_worse_of_two_in_either_order():
    time = np.linspace(0, 1e-3, 101)
    first = {"v(xdut.xgm2.s0)": (0.1e-3, 0.2e-3, 2.25)}
    second = {"v(xdut.xservo.sr)": (0.3e-3, 0.4e-3, 2.2)}
    assert measure.least_reverse_bias(filter_table(time, first | second), 1e-3) == (pytest.approx(-0.1), "xservo.sr in w1n")
    first = {"v(xdut.xgm2.s0)": (0.1e-3, 0.2e-3, 2.3)}
    second = {"v(xdut.xservo.sr)": (0.3e-3, 0.4e-3, 2.15)}
    assert measure.least_reverse_bias(filter_table(time, first | second), 1e-3) == (pytest.approx(-0.1), "xgm2.s0 in w0")


def test_least_reverse_bias_sees_a_follower_drain_and_a_low_well():
    time = np.linspace(0, 1e-3, 101)
    table = filter_table(time, {"v(xdut.xladder.fb)": (0.2e-3, 0.3e-3, -0.05)})
    assert measure.least_reverse_bias(table, 1e-3) == (pytest.approx(-0.05), "xladder.fb drain")
    table = filter_table(time, {"v(xdut.w2n)": (0.2e-3, 0.3e-3, 1.65)})
    assert measure.least_reverse_bias(table, 1e-3)[0] == pytest.approx(-0.05)


def test_least_reverse_bias_needs_every_junction():
    time = np.linspace(0, 1e-3, 101)
    table = filter_table(time)
    del table["v(xdut.xgm2.dp)"]
    with pytest.raises(measure.MeasureError):
        measure.least_reverse_bias(table, 1e-3)
    with pytest.raises(measure.MeasureError):
        measure.least_reverse_bias(filter_table(time), -1)


# PAIRS

def pair_currents(offsets, width=0.08, tail=9e-9):
    vdiff = np.linspace(-0.45, 0.45, 901)
    return vdiff, {name: tail / 2 * (1 - np.tanh((vdiff - offset) / width)) for name, offset in offsets.items()}


def test_pair_transfer_of_a_tanh():
    vdiff, currents = pair_currents({"p0": 0.03}, width=0.07)
    offset, width = measure.pair_transfer(vdiff, currents["p0"])
    assert offset == pytest.approx(0.03, abs=1e-4)
    assert width == pytest.approx(0.07, rel=0.01)


def test_pair_figures_of_even_and_uneven_spacing():
    even = dict(zip(measure.PAIR_ORDER, (-0.24, -0.12, 0.0, 0.12, 0.24)))
    figures = measure.pair_figures(*pair_currents(even))
    assert figures["width_mv"] == pytest.approx(80, rel=0.01)
    assert figures["spacing_mv"] == pytest.approx(120, rel=0.01)
    assert figures["spacing_over_width"] == pytest.approx(1.5, rel=0.01)
    assert figures["spacing_spread_pct"] == pytest.approx(0, abs=0.2)
    uneven = dict(zip(measure.PAIR_ORDER, (-0.24, -0.12, 0.0, 0.09, 0.24)))
    assert measure.pair_figures(*pair_currents(uneven))["spacing_spread_pct"] == pytest.approx(25, abs=0.5)
    mirrored = dict(zip(measure.PAIR_ORDER, (-0.24, -0.09, 0.0, 0.12, 0.24)))
    assert measure.pair_figures(*pair_currents(mirrored))["spacing_spread_pct"] == pytest.approx(25, abs=0.5)


def test_pair_figures_refuse_swapped_or_missing_pairs():
    swapped = dict(zip(measure.PAIR_ORDER, (-0.24, 0.12, 0.0, -0.12, 0.24)))
    with pytest.raises(measure.MeasureError):
        measure.pair_figures(*pair_currents(swapped))
    vdiff, currents = pair_currents(dict(zip(measure.PAIR_ORDER, (-0.24, -0.12, 0.0, 0.12, 0.24))))
    del currents["m2"]
    with pytest.raises(measure.MeasureError):
        measure.pair_figures(vdiff, currents)


def test_pair_transfer_refuses_a_pair_that_does_not_steer():
    vdiff, currents = pair_currents({"p2": -0.6})
    with pytest.raises(measure.MeasureError):
        measure.pair_transfer(vdiff, currents["p2"])
    with pytest.raises(measure.MeasureError):
        measure.pair_transfer(vdiff, np.full_like(vdiff, 5e-9))


# STEPS

def test_overshoot_of_a_butterworth_step_up_and_down():
    time = np.linspace(0, 40, 8001)
    response = np.where(time < 5, 0, butterworth_step(np.maximum(time - 5, 0)))
    assert measure.overshoot_pct(time, 0.9 + 0.02 * response, 5) == pytest.approx(4.32, abs=0.05)
    assert measure.overshoot_pct(time, 0.9 - 0.02 * response, 5) == pytest.approx(4.32, abs=0.05)


def test_overshoot_needs_a_step():
    time = np.linspace(0, 10, 1001)
    with pytest.raises(measure.MeasureError):
        measure.overshoot_pct(time, np.full_like(time, 0.9), 5)


def lobes(first, second, sign):
    time = np.linspace(0, 10, 10001)
    shape = np.where((time > 1) & (time < 3), first * np.sin(np.pi * (time - 1) / 2), 0.0)
    shape += np.where((time >= 3) & (time < 5), -second * np.sin(np.pi * (time - 3) / 2), 0.0)
    return time, 0.27 + sign * shape


def test_ring_back_of_known_lobes_both_ways():
    assert measure.ring_back_pct(*lobes(0.01, 0.003, 1), 1) == pytest.approx(30, abs=0.1)
    assert measure.ring_back_pct(*lobes(0.01, 0.003, -1), 1) == pytest.approx(30, abs=0.1)
    assert measure.ring_back_pct(*lobes(0.01, 0.0, 1), 1) == 0.0


def test_ring_back_of_a_growing_swing_exceeds_the_first_lobe():
    assert measure.ring_back_pct(*lobes(0.01, 0.015, 1), 1) == pytest.approx(150, abs=0.3)


def test_ring_back_when_the_settled_value_moves():
    time = np.linspace(0, 10, 10001)
    shape = np.where(time < 1, -0.0023, 0.0)
    shape += np.where((time >= 1) & (time < 3), 0.008 * np.cos(np.pi * (time - 1) / 4), 0.0)
    assert measure.ring_back_pct(time, 0.2723 + shape, 1) == 0.0
    shape += np.where((time >= 3) & (time < 5), -0.002 * np.sin(np.pi * (time - 3) / 2), 0.0)
    assert measure.ring_back_pct(time, 0.2723 + shape, 1) == pytest.approx(25, abs=0.1)
    assert measure.ring_back_pct(time, 0.2723 - shape, 1) == pytest.approx(25, abs=0.1)


def test_ring_back_needs_motion():
    time = np.linspace(0, 10, 101)
    with pytest.raises(measure.MeasureError):
        measure.ring_back_pct(time, np.full_like(time, 0.27), 1)


# CORNER AND TRIM

def test_corner_of_butterworth_responses():
    frequency = np.logspace(2, np.log10(5e4), 461)
    assert measure.corner_hz(frequency, butterworth(frequency, 5e3)) == pytest.approx(5e3, rel=2e-3)
    assert measure.corner_hz(frequency, 0.8 * butterworth(frequency, 2.5e3)) == pytest.approx(2.5e3, rel=2e-3)


def test_corner_needs_a_crossing():
    frequency = np.logspace(2, 3, 50)
    with pytest.raises(measure.MeasureError):
        measure.corner_hz(frequency, butterworth(frequency, 5e3))


def test_worst_error_in_both_orders():
    assert measure.worst_error_pct([4900, 5200], 5000) == pytest.approx(4.0)
    assert measure.worst_error_pct([5200, 4900], 5000) == pytest.approx(4.0)
    with pytest.raises(measure.MeasureError):
        measure.worst_error_pct([], 5000)


def test_nearest_code_and_its_tie():
    assert measure.nearest_code([0, 1, 2], [4800, 4990, 5100], 5000) == 1
    assert measure.nearest_code([2, 1, 0], [5100, 4990, 4800], 5000) == 1
    assert measure.nearest_code([3, 4], [4900, 5100], 5000) == 3


# TRIM DAC

def ideal_dac(scale=1e-9):
    codes = np.arange(32)
    tail = scale * (93 + 2 * codes)
    return codes, tail, tail * 5 / 12


def test_dac_figures_of_an_ideal_dac():
    figures = measure.dac_figures(*ideal_dac())
    assert figures["dac_low_ratio"] == pytest.approx(93 / 125)
    assert figures["dac_high_ratio"] == pytest.approx(155 / 125)
    assert figures["dac_weight_error_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["dac_step_min_lsb"] == pytest.approx(1)
    assert figures["dac_ratio_error_pct"] == pytest.approx(0, abs=1e-9)


def test_dac_with_bits_two_and_three_swapped():
    codes, tail, quarter = ideal_dac()
    swapped = [((code & ~12) | ((code & 4) << 1) | ((code & 8) >> 1)) for code in codes]
    figures = measure.dac_figures(codes, tail[swapped], quarter[swapped])
    assert figures["dac_weight_error_pct"] == pytest.approx(100)
    assert figures["dac_step_min_lsb"] == pytest.approx(-7)


def test_dac_quarter_line_off_at_one_code_in_either_direction():
    codes, tail, quarter = ideal_dac()
    for factor in (1.03, 0.97):
        changed = quarter.copy()
        changed[9] *= factor
        assert measure.dac_figures(codes, tail, changed)["dac_ratio_error_pct"] == pytest.approx(3, abs=1e-6)


def test_dac_needs_every_code_once():
    codes, tail, quarter = ideal_dac()
    with pytest.raises(measure.MeasureError):
        measure.dac_figures(codes[:-1], tail[:-1], quarter[:-1])
    with pytest.raises(measure.MeasureError):
        measure.dac_figures(codes, tail[::-1], quarter[::-1])


# TABLES AND COMMAND LINE

@pytest.mark.parametrize("name", ["garbled.dat", "ragged.dat", "short.dat", "absent.dat"])
def test_read_table_rejects_bad_files(name):
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / name)


def test_command_line_fails_on_a_bad_table():
    done = subprocess.run([sys.executable, str(ROOT / "benches/measure.py"), "step", str(CASES / "garbled.dat"), "1"],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert " = " not in done.stdout


def test_command_line_prints_a_figure(tmp_path):
    time = np.linspace(0, 40, 4001)
    signal = 0.9 + 0.02 * np.where(time < 5, 0, butterworth_step(np.maximum(time - 5, 0)))
    path = tmp_path / "step.dat"
    path.write_text(" time v(vout)\n" + "\n".join(f" {t:.6e} {v:.9e}" for t, v in zip(time, signal)) + "\n")
    done = subprocess.run([sys.executable, str(ROOT / "benches/measure.py"), "step", str(path), "5"],
                          capture_output=True, text=True, check=True)
    name, value = done.stdout.split("=")
    assert name.strip() == "overshoot_pct" and float(value) == pytest.approx(4.32, abs=0.1)


def write_table(path, columns):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def test_command_line_judges_each_servo_step(tmp_path):
    time, upward = lobes(0.01, 0.003, 1)
    later = time + 10
    _, downward = lobes(0.01, 0.001, -1)
    spacing = np.concatenate([upward, downward[1:]])
    both = np.concatenate([time, later[1:]])
    path = tmp_path / "servo.dat"
    write_table(path, {"time": both, "v(xdut.w1p)": 2.0 + spacing, "v(xdut.w1n)": np.full_like(both, 2.0),
                       "v(xdut.vlg)": np.where(both < 5, 0.8, 0.9)})
    done = subprocess.run([sys.executable, str(ROOT / "benches/measure.py"), "servo", str(path), "1", "11"],
                          capture_output=True, text=True, check=True)
    lines = [line.split("=") for line in done.stdout.splitlines()]
    assert [name.strip() for name, _ in lines] == ["vlg_v", "overshoot_pct", "overshoot_pct"]
    assert [float(value) for _, value in lines] == [pytest.approx(0.8), pytest.approx(30, abs=0.2), pytest.approx(10, abs=0.2)]
    failed = subprocess.run([sys.executable, str(ROOT / "benches/measure.py"), "servo", str(path), "11", "1"],
                            capture_output=True, text=True)
    assert failed.returncode != 0


def test_command_line_response_needs_pairs_of_table_and_time(tmp_path):
    time = np.linspace(0, 4e-3, 4001)
    path = tmp_path / "response.dat"
    write_table(path, filter_table(time) | {"v(vin)": np.sin(2e3 * np.pi * time)})
    done = subprocess.run([sys.executable, str(ROOT / "benches/measure.py"), "response", str(path)],
                          capture_output=True, text=True)
    assert done.returncode != 0 and " = " not in done.stdout



# MODES

def settling_tone(time, start, size, tau, amplitude=0.15):
    """A 1 kHz tone about 1.6 V, with an error of size decaying from start with time constant tau."""
    error = np.where(time >= start, size * np.exp(-(time - start) / tau), size)
    return 1.6 + amplitude * np.sin(2e3 * np.pi * time + 0.4) + error


def test_settle_time_of_a_known_decay_in_both_directions():
    time = np.linspace(0, 2e-3, 40001)
    expected = 50e-6 * math.log(0.5 / 1e-3)
    for size in (0.5, -0.5):
        signal = settling_tone(time, 0.5e-3, size, 50e-6)
        assert measure.settle_time(time, signal, 0.5e-3, 2e-3, 1e3, 0.5e-3, 1e-3) == pytest.approx(expected, rel=0.01)


def test_settle_time_scales_a_relative_tolerance_with_the_amplitude():
    time = np.linspace(0, 2e-3, 40001)
    signal = settling_tone(time, 0.5e-3, 0.5, 50e-6, amplitude=0.1)
    relative = measure.settle_time(time, signal, 0.5e-3, 2e-3, 1e3, 0.5e-3, 0.01, relative=True)
    assert relative == pytest.approx(50e-6 * math.log(0.5 / 1e-3), rel=0.01)
    absolute = measure.settle_time(time, signal, 0.5e-3, 2e-3, 1e3, 0.5e-3, 2e-3)
    assert absolute == pytest.approx(50e-6 * math.log(0.5 / 2e-3), rel=0.01)


def test_settle_time_counts_only_from_its_start_and_sees_a_late_glitch():
    time = np.linspace(0, 2e-3, 40001)
    quiet = settling_tone(time, 0, 0.0, 1.0)
    before = np.where((time > 0.2e-3) & (time < 0.3e-3), quiet + 0.2, quiet)
    assert measure.settle_time(time, before, 0.5e-3, 2e-3, 1e3, 0.5e-3, 1e-3) == 0.0
    late = np.where((time > 1.2e-3) & (time < 1.25e-3), quiet + 0.01, quiet)
    assert measure.settle_time(time, late, 0.5e-3, 2e-3, 1e3, 0.5e-3, 1e-3) == pytest.approx(0.75e-3, abs=1e-6)


def test_settle_time_refuses_a_short_record_or_window():
    time = np.linspace(0, 2e-3, 40001)
    signal = settling_tone(time, 0.5e-3, 0.5, 50e-6)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, signal, 0.5e-3, 2.5e-3, 1e3, 0.5e-3, 1e-3)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, signal, 0.5e-3, 2e-3, 1e3, 0.1e-3, 1e-3)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, np.full_like(time, 1.6), 0.5e-3, 2e-3, 1e3, 0.5e-3, 0.01, relative=True)


def test_crossing_time_of_a_pulse_edges():
    time = np.linspace(0, 1e-3, 1001)
    pulse = np.interp(time, [0, 0.2e-3, 0.21e-3, 0.6e-3, 0.61e-3, 1e-3], [0, 0, 3, 3, 0, 0])
    rise = measure.crossing_time(time, pulse, 1.5)
    assert rise == pytest.approx(0.205e-3, abs=1e-7)
    assert measure.crossing_time(time, -pulse, -1.5, after=rise) == pytest.approx(0.605e-3, abs=1e-7)
    with pytest.raises(measure.MeasureError):
        measure.crossing_time(time, pulse, 3.5)


def test_least_pair_margin_in_its_window_in_both_orders():
    time = np.linspace(0, 2e-3, 201)
    early = {"v(xdut.xgm1.sp2)": (0.1e-3, 0.2e-3, 2.12)}
    late = {"v(xdut.xgm3.sm1)": (1.5e-3, 1.6e-3, 2.45)}
    table = filter_table(time, early | late)
    assert measure.least_pair_margin(table, 0) == pytest.approx(-0.35)
    assert measure.least_pair_margin(table, 0.5e-3) == pytest.approx(-0.35)
    assert measure.least_pair_margin(table, 0.5e-3, 1.2e-3) == pytest.approx(0.3)
    swapped = filter_table(time, {"v(xdut.xgm1.sp2)": (1.5e-3, 1.6e-3, 2.12), "v(xdut.xgm3.sm1)": (0.1e-3, 0.2e-3, 2.45)})
    assert measure.least_pair_margin(swapped, 0.5e-3) == pytest.approx(-0.12)
    with pytest.raises(measure.MeasureError):
        measure.least_pair_margin(table, 3e-3)


def test_supply_current_adds_both_pins_from_its_start():
    time = np.linspace(0, 1e-3, 101)
    table = {"time": time, "vip#branch": np.where(time < 0.1e-3, 1e-6, 2e-9), "vib#branch": np.where(time > 0.8e-3, 3e-9, 1e-12)}
    assert measure.supply_current(table, 0.2e-3) == pytest.approx(5e-9)
    assert measure.supply_current(table, 0) == pytest.approx(1e-6 + 1e-12)
    with pytest.raises(measure.MeasureError):
        measure.supply_current({"time": time, "vip#branch": time}, 0)


def test_command_line_overload_needs_each_release_with_its_end(tmp_path):
    time = np.linspace(0, 2e-3, 20001)
    path = tmp_path / "overload.dat"
    write_table(path, filter_table(time) | {"v(vout)": settling_tone(time, 0.5e-3, 0.3, 40e-6),
                                            "v(xdut.w2p)": np.where(time > 0.6e-3, 2.4, 2.6)})
    done = subprocess.run([sys.executable, str(ROOT / "benches/measure.py"), "overload", str(path), "0.5e-3", "2e-3"],
                          capture_output=True, text=True, check=True)
    figures = {line.split("=")[0].strip(): float(line.split("=")[1]) for line in done.stdout.splitlines()}
    assert figures["recovery_us"] == pytest.approx(40 * math.log(300), rel=0.01)
    assert figures["well_margin_mv"] == pytest.approx(300, abs=0.1)
    assert figures["peak_string_mv"] == pytest.approx(600, abs=0.1)
    assert figures["peak_spacing_mv"] == pytest.approx(200, abs=0.1)
    for spans in (["2e-3", "0.5e-3"], ["0.5e-3"]):
        failed = subprocess.run([sys.executable, str(ROOT / "benches/measure.py"), "overload", str(path), *spans],
                                capture_output=True, text=True)
        assert failed.returncode != 0 and " = " not in failed.stdout


def test_command_line_wakeup_times_the_falling_edge_of_pd(tmp_path):
    time = np.linspace(0, 2e-3, 40001)
    pd = np.interp(time, [0, 0.1e-3, 0.101e-3, 0.4e-3, 0.401e-3, 2e-3], [0, 0, 3.3, 3.3, 0, 0])
    wake = filter_table(time) | {"v(vout)": settling_tone(time, 0.4005e-3, 0.5, 60e-6), "v(pd)": pd,
                                 "v(vdd)": np.full_like(time, 3.3)}
    ramp = filter_table(time, {"v(xdut.xgm2.s0)": (0.1e-3, 0.2e-3, 2.5)}) | {"v(vdd)": np.interp(time, [0, 1e-3], [0, 3.3])}
    write_table(tmp_path / "wake.dat", wake)
    write_table(tmp_path / "ramp.dat", ramp)
    done = subprocess.run([sys.executable, str(ROOT / "benches/measure.py"), "wakeup", str(tmp_path / "wake.dat"),
                           str(tmp_path / "ramp.dat")], capture_output=True, text=True, check=True)
    figures = [line.split("=") for line in done.stdout.splitlines()]
    assert [name.strip() for name, _ in figures] == ["wake_us", "wake_margin_mv", "powerup_margin_mv"]
    assert float(figures[0][1]) == pytest.approx(60 * math.log(0.5 / 1.5e-3), rel=0.01)
    assert float(figures[2][1]) == pytest.approx(300, abs=0.1)
    early = filter_table(time, {"v(xdut.xgm2.s0)": (0.95e-3, 1.0e-3, 2.5)}) | {"v(vdd)": np.interp(time, [0, 1e-3], [0, 3.3])}
    write_table(tmp_path / "late.dat", early)
    done = subprocess.run([sys.executable, str(ROOT / "benches/measure.py"), "wakeup", str(tmp_path / "wake.dat"),
                           str(tmp_path / "late.dat")], capture_output=True, text=True, check=True)
    assert float(done.stdout.splitlines()[2].split("=")[1]) == pytest.approx(-300, abs=0.1)


def test_command_line_powerdown_fails_without_the_supply_currents(tmp_path):
    time = np.linspace(0, 1e-3, 101)
    path = tmp_path / "powerdown.dat"
    write_table(path, filter_table(time))
    failed = subprocess.run([sys.executable, str(ROOT / "benches/measure.py"), "powerdown", str(path)],
                            capture_output=True, text=True)
    assert failed.returncode != 0 and " = " not in failed.stdout
    write_table(path, filter_table(time) | {"vip#branch": np.full_like(time, 2e-9), "vib#branch": np.full_like(time, 1e-12)})
    done = subprocess.run([sys.executable, str(ROOT / "benches/measure.py"), "powerdown", str(path)],
                          capture_output=True, text=True, check=True)
    assert done.stdout.split() == ["standby_na", "=", "2.001", "well_margin_mv", "=", "300.0"]
