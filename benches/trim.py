#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TARGET_HZ = 5000.0
SUPPLIES = (3.0, 3.3, 3.6)
TEMPERATURES = (0, 70)
MID_CODE = 16


def deck(name, runs):
    """One ngspice deck; runs are (label, vdd, temp, code), each giving an AC table."""
    lines = [f"* trim {name}",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             f".include {ROOT / 'benches/host.sp'}",
             "VDD  vdd 0 {vdd}",
             "IPT  0 ptat 1",
             "VSRC vsrc 0 DC 0.9 AC 1",
             ".control",
             "set wr_singlescale", "set wr_vecnames"]
    for label, vdd, temp, code in runs:
        lines += [f"alter vdd dc={vdd}", f"option temp={temp}"]
        lines += [f"alter et{bit} gain={(code >> bit) & 1}" for bit in range(5)]
        lines += ["ac dec 100 100 50k",
                  "let gain = abs(v(vout)/v(vin))",
                  f"wrdata {label}.dat gain",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, name, runs):
    """{label: -3 dB corner in Hz} of each run."""
    log = measure.run_ngspice(folder, name, deck(name, runs))
    temperatures = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)}
    if temperatures != {float(temp) for _, _, temp, _ in runs}:
        sys.exit(f"trim.py: {folder / name}.sp ran at {sorted(temperatures)} C, not at the asked temperatures")
    corners = {}
    for label, _, _, _ in runs:
        table = measure.read_table(folder / f"{label}.dat")
        corners[label] = measure.corner_hz(measure.column(table, "frequency"), measure.column(table, "gain"))
    return corners


def search(folder):
    """Code nearest 5 kHz at 27 C and 3.3 V, the corner at that code and the corner at the mid code.

    The corner follows the tail current, 93 + 2 code half-steps, so the mid code predicts the answer.
    Codes about the prediction are simulated until the chosen one has a simulated neighbour on each side.
    """
    corners = simulate(folder, "mid", [("code16", 3.3, 27, MID_CODE)])
    found = {MID_CODE: corners["code16"]}
    guess = round((125 * TARGET_HZ / found[MID_CODE] - 93) / 2)
    wanted = {min(31, max(0, guess + step)) for step in (-1, 0, 1)}
    for round_ in range(8):
        new = sorted(wanted - set(found))
        if new:
            corners = simulate(folder, f"search{round_}", [(f"code{code}", 3.3, 27, code) for code in new])
            found |= {code: corners[f"code{code}"] for code in new}
        code = measure.nearest_code(list(found), list(found.values()), TARGET_HZ)
        wanted = {max(0, code - 1), min(31, code + 1)}
        if wanted <= set(found):
            return code, found[code], found[MID_CODE]
    sys.exit("trim.py: the code search did not settle")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    code, trimmed, untrimmed = search(folder)
    print(f"trim_code = {code}")
    print(f"corner_hz = {trimmed:.1f}")
    print(f"untrimmed_corner_hz = {untrimmed:.1f}")
    print(f"untrimmed_error_pct = {measure.worst_error_pct([untrimmed], TARGET_HZ):.3f}")

    supply = simulate(folder, "supply", [(f"v{vdd}", vdd, 27, code) for vdd in SUPPLIES])
    print(f"supply_error_pct = {measure.worst_error_pct(list(supply.values()), TARGET_HZ):.3f}")

    runs = [(f"t{temp}v{vdd}", vdd, temp, code) for temp in TEMPERATURES for vdd in SUPPLIES]
    spread = simulate(folder, "temperature", runs)
    print(f"temperature_error_pct = {measure.worst_error_pct(list(spread.values()), TARGET_HZ):.3f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"trim.py: {error}")
