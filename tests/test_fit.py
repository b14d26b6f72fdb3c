import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import fit  # noqa: E402
import measure  # noqa: E402

SWEEP = np.arange(-0.45, 0.4501, 0.002)
OFFSETS = np.array([-0.24, -0.11, 0.005, 0.125, 0.23])
CURRENTS = np.array([9.6e-9, 9.2e-9, 9.0e-9, 8.9e-9, 8.7e-9])


# TANH SUM

def test_fit_recovers_a_known_tanh_sum():
    found = fit.fit_tanh_sum(SWEEP, fit.tanh_sum(SWEEP, OFFSETS, CURRENTS, 0.085))
    assert found["width"] == pytest.approx(0.085, rel=1e-3)
    assert found["offsets"] == pytest.approx(OFFSETS, abs=5e-4)
    assert found["currents"] == pytest.approx(CURRENTS, rel=1e-3)
    assert found["residual"] < 1e-5


def test_fit_returns_offsets_in_order_whatever_order_the_pairs_come_in():
    order = [3, 0, 4, 1, 2]
    found = fit.fit_tanh_sum(SWEEP, fit.tanh_sum(SWEEP, OFFSETS[order], CURRENTS[order], 0.085))
    assert found["offsets"] == pytest.approx(OFFSETS, abs=5e-4)
    assert found["currents"] == pytest.approx(CURRENTS, rel=1e-3)


def test_fit_follows_the_sign_of_the_offsets():
    found = fit.fit_tanh_sum(SWEEP, fit.tanh_sum(SWEEP, OFFSETS + 0.03, CURRENTS, 0.085))
    assert found["offsets"] == pytest.approx(OFFSETS + 0.03, abs=5e-4)


def test_fit_sees_two_pairs_on_one_offset():
    merged = np.array([-0.24, -0.11, -0.11, 0.005, 0.23])
    found = fit.fit_tanh_sum(SWEEP, fit.tanh_sum(SWEEP, merged, CURRENTS, 0.085))
    _, departure = fit.spacing(found["offsets"])
    assert departure > 0.3


def test_fit_refuses_an_inverted_output():
    with pytest.raises(fit.FitError):
        fit.fit_tanh_sum(SWEEP, -fit.tanh_sum(SWEEP, OFFSETS, CURRENTS, 0.085))


def test_fit_refuses_a_short_sweep_a_flat_one_and_one_with_a_gap():
    with pytest.raises(fit.FitError):
        fit.fit_tanh_sum(SWEEP[:20], fit.tanh_sum(SWEEP[:20], OFFSETS, CURRENTS, 0.085))
    with pytest.raises(fit.FitError):
        fit.fit_tanh_sum(SWEEP, np.zeros_like(SWEEP))
    current = fit.tanh_sum(SWEEP, OFFSETS, CURRENTS, 0.085)
    current[100] = np.nan
    with pytest.raises(fit.FitError):
        fit.fit_tanh_sum(SWEEP, current)
    with pytest.raises(fit.FitError):
        fit.fit_tanh_sum(SWEEP[SWEEP > 0], fit.tanh_sum(SWEEP[SWEEP > 0], OFFSETS, CURRENTS, 0.085))


def test_sweep_tables_missing_or_garbled_fail():
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / "no_such_sweep.dat")
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / "garbled.dat")


# EVEN SPACING

def test_spacing_of_an_even_grid_and_one_moved_offset():
    step, departure = fit.spacing([-0.2, -0.1, 0.0, 0.1, 0.2])
    assert step == pytest.approx(0.1)
    assert departure == pytest.approx(0, abs=1e-9)
    step, departure = fit.spacing([-0.2, -0.1, 0.05, 0.1, 0.2])
    assert step == pytest.approx(0.1)
    assert departure == pytest.approx(0.4, abs=1e-9)
    assert fit.spacing([0.2, 0.1, 0.05, -0.1, -0.2]) == pytest.approx((step, departure))


def test_spacing_refuses_too_few_offsets():
    with pytest.raises(fit.FitError):
        fit.spacing([0.0, 0.1])


# SMALL SIGNAL

def pin_currents(omega, vp, vn, vwell, cin, cgw, cdiff):
    ip = 1j * omega * (cin * vp + cgw * (vp - vwell) + cdiff * (vp - vn))
    inn = 1j * omega * (cin * vn + cgw * (vn - vwell) + cdiff * (vn - vp))
    return vp, vn, vwell, ip, inn


def test_input_capacitance_from_a_differential_and_a_common_run():
    omega = 2 * np.pi * 5e3
    runs = [pin_currents(omega, 1, 0.001, 0.5, 8e-15, 116e-15, 15e-15),
            pin_currents(omega, 1, 1, 1.004, 8e-15, 116e-15, 15e-15)]
    found = fit.input_capacitance(omega, runs)
    assert found["cin"] == pytest.approx(8e-15, rel=1e-6)
    assert found["cgw"] == pytest.approx(116e-15, rel=1e-6)
    assert found["cdiff"] == pytest.approx(15e-15, rel=1e-6)


def test_input_capacitance_needs_runs_that_set_the_three_apart():
    omega = 2 * np.pi * 5e3
    runs = [pin_currents(omega, 1, 1, 1, 8e-15, 116e-15, 15e-15)]
    with pytest.raises(fit.FitError):
        fit.input_capacitance(omega, runs)


def test_mirror_pole_of_a_known_doublet():
    frequency = np.logspace(1, 7, 121)
    assert fit.mirror_pole(frequency, fit.mirror_doublet(frequency, 190e3)) == pytest.approx(190e3, rel=1e-3)
    assert fit.mirror_pole(frequency[::-1], 3e-7 * fit.mirror_doublet(frequency[::-1], 60e3)) == pytest.approx(60e3, rel=1e-3)


def test_mirror_pole_refuses_a_response_with_no_lag_and_one_that_leads():
    frequency = np.logspace(1, 4, 31)
    with pytest.raises(fit.FitError):
        fit.mirror_pole(frequency, np.ones_like(frequency))
    with pytest.raises(fit.FitError):
        fit.mirror_pole(frequency[:2], fit.mirror_doublet(frequency[:2], 1e3))


# TOP NETLIST

def test_node_capacitors_finds_the_kit_capacitor_and_the_wire_loads():
    text = "\n".join(["xc1 V1 VSS cap_cmim w=57.7u l=57.7u", "cwv1 V1 VSS 30f", "cwof OUTF VSS 40f",
                      "* c9 V1 VSS 1p", "cww2p W2P VSS 120f"])
    kit, plain = fit.node_capacitors(text, "V1")
    assert kit == [["cap_cmim", "w=57.7u", "l=57.7u"]]
    assert plain == [pytest.approx(30e-15)]
    assert fit.node_capacitors(text, "OUTF") == ([], [pytest.approx(40e-15)])


def test_spice_numbers_and_a_garbled_one():
    assert fit.spice_number("30f") == pytest.approx(30e-15)
    assert fit.spice_number("2meg") == pytest.approx(2e6)
    assert fit.spice_number("1.5e-12") == pytest.approx(1.5e-12)
    with pytest.raises(fit.FitError):
        fit.spice_number("3x0f")


# MODEL CARD

def test_model_card_line():
    pairs = {"offsets": OFFSETS, "currents": CURRENTS, "width": 0.085}
    words = fit.model_card("palwell_gm_t", pairs, {"fmirror": 1.9e5}).split()
    assert words[:3] == [".model", "palwell_gm_t", "palwell_gm"]
    values = dict(word.split("=") for word in words[3:])
    assert float(values["d1"]) == pytest.approx(-0.24, rel=1e-6)
    assert float(values["i5"]) == pytest.approx(8.7e-9, rel=1e-6)
    assert float(values["w"]) == pytest.approx(0.085)
    assert float(values["fmirror"]) == pytest.approx(1.9e5)
