#!/usr/bin/env python3
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402
import measure  # noqa: E402
import trim  # noqa: E402

CAPACITANCE_HZ = 5e3
MID_CODE = 16
DUTS = {"t": "vbt", "q": "vbq"}
TAPS = measure.TAPS
SIGNALS = {"a": "v1", "b": "outf"}


class BenchError(Exception):
    pass


# BLOCK RUNS

def top_capacitors():
    """Kit capacitors and plain wire loads on V1 and OUTF of the top netlist."""
    text = (ROOT / "cells/palwell.spice").read_text()
    found = {key: fit.node_capacitors(text, node) for key, node in SIGNALS.items()}
    for key, (kit, _) in found.items():
        if len(kit) != 1:
            raise BenchError(f"{SIGNALS[key]} should hold one kit capacitor, found {len(kit)}")
    return found


def block_deck(capacitors):
    host = [line for line in (ROOT / "benches/block.sp").read_text().splitlines()
            if not line.lower().startswith(".include")]
    lines = ["* model bench: one transconductor on VBT and one on VBQ in the block host",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             *host]

    # OUTPUT FOLLOWER
    # on INN as on OUTF in the filter, so that its gate counts among the node loads; it stays out of
    # block.sp because new devices there would change the mismatch draws of the gm_dc samples
    lines += ["xfollow inn fout vbf pd vdd 0 palwell_follower", "CF fout 0 2p"]

    # DEVICES UNDER TEST
    # zero-volt sources on each input pin read its current
    for key, tail in DUTS.items():
        lines += [f"VP{key} inp p{key} 0", f"VN{key} inn n{key} 0",
                  f"x{key} p{key} n{key} o{key} {tail} {' '.join(TAPS)} vdd 0 palwell_gm",
                  f"VO{key} o{key} 0 0.9"]
    for key, (kit, _) in capacitors.items():
        lines += [f"xc{key} c{key} 0 {' '.join(kit[0])}", f"VC{key} c{key} 0 0"]

    # every current and voltage as real and imaginary columns, named i_vpt, v_inp and so on
    vectors = [f"i(v{pin}{key})" for key in DUTS for pin in "pno"] + ["i(vd)", "i(vcm)", "i(vca)", "i(vcb)"]
    vectors += ["v(inp)", "v(inn)", *(f"v({tap})" for tap in TAPS)]
    names = [re.sub(r"\W", "", vector.replace("(", "_")) for vector in vectors]
    parts = " ".join(f"re_{name} im_{name}" for name in names)
    lets = [f"let re_{name} = real({vector})" for name, vector in zip(names, vectors)]
    lets += [f"let im_{name} = imag({vector})" for name, vector in zip(names, vectors)]

    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              "dc VD -0.45 0.45 2m",
              "wrdata sweep.dat " + " ".join(f"i(vo{key})" for key in DUTS),
              "destroy all",
              "alter @vd[acmag] = 1",
              "ac dec 20 10 10meg", *lets, f"wrdata differential.dat {parts}", "destroy all",
              "alter @vd[acmag] = 0", "alter @vcm[acmag] = 1",
              "ac dec 20 10 10meg", *lets, f"wrdata common.dat {parts}", "destroy all",
              "alter @vcm[acmag] = 0",
              *[f"alter @vo{key}[acmag] = 1" for key in DUTS], "alter @vca[acmag] = 1", "alter @vcb[acmag] = 1",
              "ac dec 20 10 10meg", *lets, f"wrdata output.dat {parts}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def phasor(table, name, row):
    return complex(measure.column(table, f"re_{name}")[row], measure.column(table, f"im_{name}")[row])


def small_signal(folder):
    """Capacitances, output conductance, mirror pole and well gain of both transconductors, and the node loads."""
    differential = measure.read_table(folder / "differential.dat")
    common = measure.read_table(folder / "common.dat")
    output = measure.read_table(folder / "output.dat")
    frequency = measure.column(differential, "frequency")
    row = int(min(range(len(frequency)), key=lambda index: abs(math.log(frequency[index] / CAPACITANCE_HZ))))
    omega = 2 * math.pi * frequency[row]
    for table in (common, output):
        if not np.array_equal(measure.column(table, "frequency"), frequency):
            raise BenchError("the AC runs differ in frequency")

    def nodes(table, index):
        wells = sum(phasor(table, f"v_{tap}", index) for tap in TAPS) / len(TAPS)
        return phasor(table, "v_inp", index), phasor(table, "v_inn", index), wells

    result = {}
    for key in DUTS:
        runs = [(*nodes(table, row), phasor(table, f"i_vp{key}", row), phasor(table, f"i_vn{key}", row))
                for table in (differential, common)]
        caps = fit.input_capacitance(omega, runs)
        vp, _, wells = nodes(common, row)
        load = -phasor(output, f"i_vo{key}", row)
        response = measure.column(differential, f"re_i_vo{key}") + 1j * measure.column(differential, f"im_i_vo{key}")
        result[key] = {**caps, "kwell": (wells / vp).real, "cout": load.imag / omega,
                       "go": -phasor(output, f"i_vo{key}", 0).real, "fmirror": fit.mirror_pole(frequency, response)}

    # node loads besides the two transconductors: ladder feet, servo replica and output follower
    pin = -phasor(differential, "i_vd", row) - sum(phasor(differential, f"i_vp{key}", row) for key in DUTS)
    vp = phasor(differential, "v_inp", row)
    nin = phasor(common, "i_vd", row) - phasor(common, "i_vcm", row) - sum(phasor(common, f"i_vn{key}", row) for key in DUTS)
    vn = phasor(common, "v_inn", row)
    result["load"] = {"a": (pin / vp).imag / omega, "b": (nin / vn).imag / omega}
    result["kit_cap"] = {key: -phasor(output, f"i_vc{key}", row).imag / omega for key in SIGNALS}
    return result


# FILTER RUNS

def model_deck(title, cards, osdi, c1, c2, source, analysis, vectors, options=()):
    """A deck of the behavioural filter behind the 10 kOhm source, loading the compiled model."""
    return "\n".join([
        f"* {title}",
        *cards,
        f".param c1={c1:.6e} c2={c2:.6e}",
        f".include {ROOT / 'model/palwell_filter.spice'}",
        *options,
        source,
        "RS   vsrc vin 10k",
        "xf   vin outf v1 palwell_filter",
        ".control", f"pre_osdi {osdi}",
        "set wr_singlescale", "set wr_vecnames",
        analysis, *vectors,
        ".endc", ".end"]) + "\n"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    capacitors = top_capacitors()

    measure.run_ngspice(folder, "block", block_deck(capacitors))
    sweep = measure.read_table(folder / "sweep.dat")
    vdiff = measure.column(sweep, "v-sweep")
    pairs = {key: fit.fit_tanh_sum(vdiff, measure.column(sweep, f"i(vo{key})")) for key in DUTS}
    signal = small_signal(folder)

    cards = [fit.model_card(f"palwell_gm_{key}", pairs[key], {name: signal[key][name] for name in
             ("go", "fmirror", "cin", "cdiff", "cgw", "kwell", "cout")} | {"vout0": 0.9}) for key in DUTS]
    c1 = signal["kit_cap"]["a"] + sum(capacitors["a"][1]) + signal["load"]["a"]
    c2 = signal["kit_cap"]["b"] + sum(capacitors["b"][1]) + signal["load"]["b"]
    (folder / "model_params.spice").write_text("\n".join([*cards, f".param c1={c1:.6e} c2={c2:.6e}"]) + "\n")
    (folder / "model_params.json").write_text(json.dumps(
        {"corner": os.environ.get("SIGNOFF_CORNER"), "vdd": vdd, "temp": temp, "code": MID_CODE,
         "pairs": {key: {name: (value.tolist() if hasattr(value, "tolist") else value) for name, value in pairs[key].items()} for key in DUTS},
         "small_signal": signal, "c1": c1, "c2": c2}, indent=1, default=float))

    osdi = folder / "palwell_gm.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model/palwell_gm.va"), "-o", str(osdi)], capture_output=True, text=True)
    if done.returncode != 0 or not osdi.is_file():
        raise BenchError(f"openvaf failed: {done.stdout}{done.stderr}")
    measure.run_ngspice(folder, "model", model_deck("model bench: behavioural filter", cards, osdi, c1, c2,
                                                    "VSRC vsrc 0 DC 0.9 AC 1", "ac dec 100 100 50k",
                                                    ["let gain = abs(v(outf)/v(vin))", "wrdata model.dat gain"]))
    table = measure.read_table(folder / "model.dat")
    model_hz = measure.corner_hz(measure.column(table, "frequency"), measure.column(table, "gain"))
    transistor_hz = trim.simulate(folder, "filter", [("transistors", vdd, temp, MID_CODE)])["transistors"]

    step, departure = fit.spacing(pairs["t"]["offsets"])
    print(f"model_corner_hz = {model_hz:.1f}")
    print(f"transistor_corner_hz = {transistor_hz:.1f}")
    print(f"corner_error_pct = {abs(model_hz / transistor_hz - 1) * 100:.3f}")
    print(f"fit_residual_pct = {max(pairs[key]['residual'] for key in DUTS) * 100:.3f}")
    print(f"spacing_over_width = {step / pairs['t']['width']:.3f}")
    print(f"offset_departure_pct = {departure * 100:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, fit.FitError, measure.MeasureError) as error:
        sys.exit(f"model.py: {error}")
