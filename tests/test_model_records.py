import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import model_records  # noqa: E402


def record(frequency, periods, tones, points=1000):
    """Time and signal of whole periods at an even step; tones are {multiple of the frequency: amplitude}."""
    time = np.arange(periods * points + 1) / (frequency * points)
    return time, 0.9 + sum(amplitude * np.sin(2 * np.pi * multiple * frequency * time + 0.3 * multiple)
                           for multiple, amplitude in tones.items())


# MODEL PARAMETERS

def test_read_params_gives_both_cards_and_the_capacitances():
    model = model_records.read_params(CASES / "model_params.spice")
    assert model["cards"]["t"]["i1"] == pytest.approx(9.636521e-09)
    assert model["cards"]["q"]["i1"] == pytest.approx(3.972276e-09)
    assert model["cards"]["t"]["fmirror"] == pytest.approx(1.874609e5)
    assert model["c1"] == pytest.approx(5.054728e-12)
    assert model["c2"] == pytest.approx(5.054688e-12)


def test_card_line_reads_back_unchanged(tmp_path):
    model = model_records.read_params(CASES / "model_params.spice")
    lines = [model_records.card_line(model_records.MODELS[key], card) for key, card in model["cards"].items()]
    path = tmp_path / "params.spice"
    path.write_text("\n".join([*lines, f".param c1={model['c1']} c2={model['c2']}"]) + "\n")
    again = model_records.read_params(path)
    for key in model_records.MODELS:
        assert again["cards"][key] == pytest.approx(model["cards"][key], rel=1e-6)


@pytest.mark.parametrize("name", ["model_params_garbled.spice", "model_params_one_card.spice", "no_such_file.spice"])
def test_read_params_rejects_a_garbled_or_missing_file(name):
    with pytest.raises(model_records.RecordError):
        model_records.read_params(CASES / name)


def test_read_params_rejects_an_unread_line(tmp_path):
    path = tmp_path / "params.spice"
    path.write_text((CASES / "model_params.spice").read_text() + "c3 outf 0 1p\n")
    with pytest.raises(model_records.RecordError):
        model_records.read_params(path)


# BENCH LOGS

def test_read_figures_takes_the_named_lines():
    figures = model_records.read_figures(CASES / "bench_post.log")
    assert figures == {"thd_dbc": -38.61, "well_margin_mv": 432.0}


def test_read_figures_rejects_a_garbled_value_and_a_missing_log():
    with pytest.raises(model_records.RecordError):
        model_records.read_figures(CASES / "bench_garbled.log")
    with pytest.raises(model_records.RecordError):
        model_records.read_figures(CASES / "no_such.log")


def test_figure_fails_when_absent():
    with pytest.raises(model_records.RecordError):
        model_records.figure({"well_margin_mv": 432.0}, "thd_dbc", "post.log")


# TRIM SCALING

def test_tail_ratios_of_a_ramp():
    ratios = model_records.tail_ratios(measure.read_table(CASES / "dac_ramp.dat"))
    assert ratios[16] == pytest.approx((1.0, 1.0))
    assert ratios[0] == pytest.approx((93 / 125, 40 / 56))
    assert ratios[31] == pytest.approx((155 / 125, 71 / 56))


def test_tail_ratios_reject_a_missing_code_and_a_garbled_table():
    with pytest.raises(model_records.RecordError):
        model_records.tail_ratios(measure.read_table(CASES / "dac_missing_code.dat"))
    with pytest.raises(measure.MeasureError):
        model_records.tail_ratios(measure.read_table(CASES / "garbled.dat"))


def test_tail_ratios_reject_a_dead_tail(tmp_path):
    lines = (CASES / "dac_ramp.dat").read_text().splitlines()
    lines[4] = "3 0 4.3e-09"
    path = tmp_path / "dac.dat"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(model_records.RecordError):
        model_records.tail_ratios(measure.read_table(path))


def test_scaled_card_scales_the_currents_and_the_mirror_only():
    card = {"i1": 1e-9, "i2": 2e-9, "i3": 3e-9, "i4": 4e-9, "i5": 5e-9, "w": 0.08, "fmirror": 2e5, "go": 1e-10, "cin": 8e-15}
    scaled = model_records.scaled_card(card, 0.75)
    assert [scaled[name] for name in ("i1", "i5", "fmirror")] == pytest.approx([0.75e-9, 3.75e-9, 1.5e5])
    assert [scaled[name] for name in ("w", "go", "cin")] == [0.08, 1e-10, 8e-15]
    for ratio in (0, -1, float("nan")):
        with pytest.raises(model_records.RecordError):
            model_records.scaled_card(card, ratio)


# SPECTRA

def test_spectrum_levels_floor_and_spur():
    frequency, periods = 1e3, 20
    time, signal = record(frequency, periods, {1: 0.15, 2: 0.0015, 3: 0.15e-3})
    # a tone of 1e-6 in every bin between the harmonics, one of them larger as the spur
    for index in range(1, 10 * periods):
        if index % periods:
            signal = signal + (3e-5 if index == 47 else 0.15e-6) * np.cos(2 * np.pi * index * frequency / periods * time)
    found = model_records.spectrum(time, signal, frequency, periods, harmonics=range(2, 11))
    assert found["harmonics"][2] == pytest.approx(-40, abs=0.05)
    assert found["harmonics"][3] == pytest.approx(-60, abs=0.05)
    assert found["harmonics"][4] < -150
    assert found["floor_dbc"] == pytest.approx(-120, abs=0.1)
    assert found["spur_dbc"] == pytest.approx(20 * math.log10(3e-5 / 0.15), abs=0.05)
    assert found["spur_hz"] == pytest.approx(47 * frequency / periods)


def test_spectrum_picks_the_larger_spur_in_both_orders():
    frequency, periods = 1e3, 10
    for low, high in ((1e-4, 1e-3), (1e-3, 1e-4)):
        time, signal = record(frequency, periods, {1: 0.1})
        signal = signal + low * np.sin(2 * np.pi * 1.3 * frequency * time) + high * np.sin(2 * np.pi * 2.6 * frequency * time)
        found = model_records.spectrum(time, signal, frequency, periods)
        assert found["spur_hz"] == pytest.approx(1.3e3 if low > high else 2.6e3)
        assert found["spur_dbc"] == pytest.approx(20 * math.log10(max(low, high) / 0.1), abs=0.05)


def test_spectrum_uses_the_last_periods_only():
    frequency = 1e3
    time, signal = record(frequency, 30, {1: 0.1, 2: 0.001})
    signal = np.where(time < 10 / frequency, signal + 0.05 * np.sin(2 * np.pi * 3 * frequency * time), signal)
    found = model_records.spectrum(time, signal, frequency, 20)
    assert found["harmonics"][2] == pytest.approx(-40, abs=0.05)
    assert found["harmonics"][3] < -150


def test_spectrum_rejects_a_short_record_and_broken_inputs():
    frequency = 1e3
    time, signal = record(frequency, 10, {1: 0.1})
    with pytest.raises(measure.MeasureError):
        model_records.spectrum(time, signal, frequency, 20)
    with pytest.raises(measure.MeasureError):
        model_records.spectrum(time, signal, frequency, 7.5)
    with pytest.raises(measure.MeasureError):
        model_records.spectrum(time[::-1], signal, frequency, 10)
    with pytest.raises(measure.MeasureError):
        model_records.spectrum(time, signal[:-1], frequency, 10)
    with pytest.raises(measure.MeasureError):
        model_records.spectrum(time, np.full(len(time), 0.9), frequency, 10)


# TRANSISTOR POINTS

def point_table(frequency, outf_tones, vout_tones, early_tones=None, seconds=3e-3):
    """A thd_point table at a 1 us step: OUTF and VOUT with the given harmonics, five wells and two pair sources."""
    time = np.arange(round(seconds * 1e6) + 1) * 1e-6
    outf = 0.9 + sum(amplitude * np.sin(2 * np.pi * k * frequency * time) for k, amplitude in outf_tones.items())
    if early_tones:
        early = sum(amplitude * np.sin(2 * np.pi * k * frequency * time) for k, amplitude in early_tones.items())
        outf = np.where(time < seconds - 2e-3, outf + early, outf)
    vout = 1.6 + sum(amplitude * np.sin(2 * np.pi * k * frequency * time) for k, amplitude in vout_tones.items())
    table = {"time": time, "v(vout)": vout, "v(xdut.outf)": outf}
    table |= {f"v(xdut.{tap})": np.full(len(time), 2.5) for tap in measure.TAPS}
    table["v(xdut.xgm1.s0)"] = 2.0 + 0.1 * np.sin(2 * np.pi * frequency * time)
    table["v(xdut.xgm2.sm1)"] = np.full(len(time), 2.2)
    return table


def test_point_figures_take_outf_and_vout_apart_over_the_last_two_ms():
    table = point_table(1e3, {1: 0.15, 2: 0.0015}, {1: 0.15, 3: 0.015}, early_tones={3: 0.05})
    found = model_records.point_figures(table, 1e3)
    assert found["periods"] == 2
    assert found["thd_dbc"] == pytest.approx(-40, abs=0.05)
    assert found["vout_thd_dbc"] == pytest.approx(-20, abs=0.05)
    assert found["harmonics"][2] == pytest.approx(-40, abs=0.05)
    assert found["harmonics"][3] < -150
    assert found["well_margin_mv"] == pytest.approx(300, abs=0.01)


def test_point_figures_at_the_top_of_the_band():
    table = point_table(5e3, {1: 0.15, 3: 0.15e-2}, {1: 0.15})
    found = model_records.point_figures(table, 5e3)
    assert found["periods"] == 10
    assert found["thd_dbc"] == pytest.approx(-40, abs=0.05)
    assert found["harmonics"][3] == pytest.approx(-40, abs=0.05)
    assert found["harmonics"][2] < -150


def test_point_figures_reject_a_broken_window_or_a_missing_node():
    table = point_table(1e3, {1: 0.15}, {1: 0.15})
    with pytest.raises(model_records.RecordError):
        model_records.point_figures(table, 750.0)
    with pytest.raises(model_records.RecordError):
        model_records.point_figures(table, 1e3, window=1e-3)
    del table["v(xdut.outf)"]
    with pytest.raises(measure.MeasureError):
        model_records.point_figures(table, 1e3)


def write_point_run(folder, vpp, frequency):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(f"Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\ntone_vpp = {vpp:g}\n"
                                    f"tone_hz = {frequency:g}\nstep_us = 1\n")
    table = point_table(frequency, {1: vpp / 2, 2: vpp / 200}, {1: vpp / 2})
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    np.savetxt(folder / "thd_point.dat", rows, header=" ".join(names), comments="")
    return {"folder": folder, "reused": False, "made": 0.0}


def test_load_point_reads_the_run_and_checks_the_tone_it_ran(tmp_path):
    run = write_point_run(tmp_path / "spec/thd_point/typical_vpp_1.5_ftone_1000", 1.5, 1e3)
    found = model_records.load_point(run, (1.5, 1e3))
    assert found["thd_dbc"] == pytest.approx(-40, abs=0.05)
    assert found["folder"] == run["folder"]
    for asked in ((0.3, 1e3), (1.5, 5e3)):
        with pytest.raises(model_records.RecordError):
            model_records.load_point(run, asked)
    (run["folder"] / "run.log").unlink()
    with pytest.raises(model_records.RecordError):
        model_records.load_point(run, (1.5, 1e3))


def test_found_folder_takes_the_one_run_of_the_corner(tmp_path):
    spec = tmp_path / "spec/thd_point"
    assert model_records.found_folder(tmp_path, "thd_point", "typical") is None
    (spec / "slow_cold_vpp_1.5").mkdir(parents=True)
    assert model_records.found_folder(tmp_path, "thd_point", "typical") is None
    (spec / "typical_vpp_1.5").mkdir()
    assert model_records.found_folder(tmp_path, "thd_point", "typical") == spec / "typical_vpp_1.5"
    (spec / "typical_vpp_0.3").mkdir()
    with pytest.raises(model_records.RecordError):
        model_records.found_folder(tmp_path, "thd_point", "typical")


def test_load_codes_needs_every_checked_code(tmp_path):
    printed = {0: 3649.2, 8: 4241.0, 24: 5487.5, 31: 5924.0}
    (tmp_path / "command.log").write_text("".join(f"code{code}_corner_hz = {hz}\n" for code, hz in printed.items()))
    assert model_records.load_codes({"folder": tmp_path}) == printed
    (tmp_path / "command.log").write_text("code0_corner_hz = 3649.2\ncode8_corner_hz = 4241.0\ncode31_corner_hz = 5924.0\n")
    with pytest.raises(model_records.RecordError):
        model_records.load_codes({"folder": tmp_path})
    (tmp_path / "command.log").write_text("code0_corner_hz = 3649.2\ncode8_corner_hz = 42x1\n")
    with pytest.raises(model_records.RecordError):
        model_records.load_codes({"folder": tmp_path})


# AGREEMENT

AMPLITUDES = model_records.AMPLITUDES_VPP


def test_marks_of_an_easy_point_and_a_far_extreme():
    found = model_records.marks(AMPLITUDES, {0.3: -0.4, 1.5: -7.0}, 3.0)
    assert [found[value] for value in (0.1, 0.2)] == ["unchecked"] * 2
    assert found[0.3] == "agrees"
    assert {found[value] for value in AMPLITUDES if 0.3 < value < 1.5} == {"unchecked"}
    assert found[1.5] == "differs"


def test_marks_bracket_only_between_two_agreeing_checks_in_either_order():
    for checks in ({0.3: -0.4, 0.9: 2.9, 1.5: 3.5}, {1.5: 3.5, 0.9: 2.9, 0.3: -0.4}):
        found = model_records.marks(AMPLITUDES, checks, 3.0)
        assert {found[value] for value in AMPLITUDES if 0.3 < value < 0.9} == {"bracketed"}
        assert found[0.9] == "agrees"
        assert {found[value] for value in AMPLITUDES if 0.9 < value < 1.5} == {"unchecked"}
        assert found[1.5] == "differs"


def test_marks_judge_the_size_of_the_difference_on_both_sides():
    found = model_records.marks((1, 2, 3, 4), {1: 3.0, 2: -3.0, 3: -3.01, 4: 3.01}, 3.0)
    assert [found[value] for value in (1, 2, 3, 4)] == ["agrees", "agrees", "differs", "differs"]
    found = model_records.marks((1, 2, 3), {1: 0.5, 3: -3.5}, 3.0)
    assert found[2] == "unchecked"


def test_marks_pass_over_a_failed_check():
    found = model_records.marks((1, 2, 3), {1: 0.5, 2: None, 3: 0.7}, 3.0)
    assert found == {1: "agrees", 2: "bracketed", 3: "agrees"}
    assert set(model_records.marks((1, 2), {1: None}, 3.0).values()) == {"unchecked"}


def test_marks_reject_a_stray_check_a_bad_limit_and_a_bad_difference():
    with pytest.raises(model_records.RecordError):
        model_records.marks((1, 2, 3), {4: 0.5}, 3.0)
    for limit in (0, -3.0, float("nan")):
        with pytest.raises(model_records.RecordError):
            model_records.marks((1, 2, 3), {1: 0.5}, limit)
    with pytest.raises(model_records.RecordError):
        model_records.marks((1, 2, 3), {1: float("nan")}, 3.0)
    with pytest.raises(model_records.RecordError):
        model_records.marks((1, 2, 2), {1: 0.5}, 3.0)


def test_spans_group_neighbours_in_sweep_order():
    assert model_records.spans((5, 1, 2, 3, 4), {1, 2, 4}) == [(1, 2), (4, 4)]
    assert model_records.spans((1, 2, 3), set()) == []
    assert model_records.spans_text(AMPLITUDES, {0.1, 0.2, 0.4, 0.5, 1.5}, "{:.1f}", "Vpp") == "0.1 to 0.2, 0.4 to 0.5, 1.5 Vpp"
    assert model_records.spans_text((1, 2), set(), "{}", "") == "none"


def test_marked_qualifies_every_figure_but_a_bracketed_one():
    assert model_records.marked(-47.04, "differs", 1, -7.02) == "-47.0 (differs, -7.0 dB)"
    assert model_records.marked(-63.1, "agrees", 1, 0.32) == "-63.1 (agrees, +0.3 dB)"
    assert model_records.marked(3620.4, "agrees", 0, -0.813, "%") == "3620 (agrees, -0.81 %)"
    assert model_records.marked(-55.0, "bracketed", 1, None) == "-55.0"
    assert model_records.marked(-59.0, "unchecked") == "-59.0 (unchecked)"
    assert model_records.marked(None, "unchecked") == "failed"


# PICKING AND WRITING

def test_worst_takes_the_highest_in_both_orders_and_passes_over_failures():
    low, high = {"thd_dbc": -60.0, "name": "low"}, {"thd_dbc": -45.0, "name": "high"}
    failed = {"thd_dbc": None, "name": "failed"}
    assert model_records.worst([low, high, failed], "thd_dbc")["name"] == "high"
    assert model_records.worst([failed, high, low], "thd_dbc")["name"] == "high"
    with pytest.raises(model_records.RecordError):
        model_records.worst([failed], "thd_dbc")


def test_largest_size_takes_either_sign_in_both_orders():
    low, high = {"error_pct": 0.63, "code": 0}, {"error_pct": -1.84, "code": 31}
    failed = {"error_pct": None, "code": 8}
    assert model_records.largest_size([low, high, failed], "error_pct")["code"] == 31
    assert model_records.largest_size([failed, high, low], "error_pct")["code"] == 31
    assert model_records.largest_size([{"error_pct": 2.5, "code": 24}, high], "error_pct")["code"] == 24
    with pytest.raises(model_records.RecordError):
        model_records.largest_size([failed], "error_pct")


def test_write_csv_leaves_a_failed_value_empty(tmp_path):
    path = tmp_path / "table.csv"
    rows = [{"corner": "typical", "code": 0, "corner_hz": 3634.2}, {"corner": "typical", "code": 1, "corner_hz": None},
            {"corner": "typical", "code": 2, "corner_hz": 0.0}]
    model_records.write_csv(path, ["corner", "code", "corner_hz"], rows)
    assert path.read_text().splitlines() == ["corner,code,corner_hz", "typical,0,3634.2", "typical,1,", "typical,2,0"]


def test_write_csv_rejects_an_unknown_column_and_a_value_that_is_not_finite(tmp_path):
    with pytest.raises(model_records.RecordError):
        model_records.write_csv(tmp_path / "a.csv", ["corner"], [{"corner": "typical", "code": 3}])
    with pytest.raises(model_records.RecordError):
        model_records.write_csv(tmp_path / "b.csv", ["corner_hz"], [{"corner_hz": float("nan")}])


def test_a_failure_is_listed_and_makes_the_record_fail(tmp_path, capsys):
    log = model_records.Log()

    def broken():
        raise measure.MeasureError("the response never falls 3 dB inside the sweep")

    assert log.attempt("model corner at typical, code 3", broken) is None
    assert log.attempt("transistor corners", lambda: sys.exit("trim.py: ngspice failed in codes.sp")) is None
    assert log.attempt("model corner at typical, code 4", lambda: 4012.0) == 4012.0
    status = model_records.finish(log, tmp_path / "record", ["# Record", ""], ["code", "corner_hz"],
                                  [{"code": 3, "corner_hz": None}, {"code": 4, "corner_hz": 4012.0}])
    text = (tmp_path / "record.md").read_text()
    assert status == 1
    assert "- model corner at typical, code 3, failed: `the response never falls 3 dB inside the sweep`" in text
    assert "- transistor corners, failed: `trim.py: ngspice failed in codes.sp`" in text
    assert (tmp_path / "record.csv").read_text().splitlines() == ["code,corner_hz", "3,", "4,4012"]


# NGSPICE

def test_an_ngspice_error_fails_the_run(tmp_path, monkeypatch):
    monkeypatch.setattr(model_records, "RUNS", tmp_path)
    with pytest.raises(model_records.RecordError, match="ngspice failed"):
        model_records.run_ngspice(tmp_path, "broken", "* broken\nR1 a 0 1k\nXU a 0 no_such_cell\n.end\n", "typical")


def test_a_run_without_its_table_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model_records, "RUNS", tmp_path)
    deck = "* no table\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(measure.MeasureError):
        model_records.run_ngspice(tmp_path, "quiet", deck, "typical")
