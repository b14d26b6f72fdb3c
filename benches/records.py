#!/usr/bin/env python3
import argparse
import datetime
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CROSSINGS = ["ss_cold_bcs", "ss_hot_low_wcs", "ff_hot_low_bcs", "ff_cold_high_wcs", "tt_cold"]
CROSSING_BENCHES = ["gm_dc", "pairs", "dac", "servo", "step", "thd", "well_hf"]
CORNERS = ["typical", "slow_cold", "fast_hot"]
CODES = {0: ["bit4=0"], 31: ["bit4=1", "bit3=1", "bit2=1", "bit1=1", "bit0=1"]}
DATASHEET_BENCHES = ["startup", "swing", "tones", "psrr", "gain", "power", "offset", "ibias"]
FOLDERS = {"datasheet-figures": "datasheet"}
# parallel signoff sim runs; the datasheet record shares the machine, so it takes two
JOBS = {"datasheet-figures": 2}


def simulate(config, bench, corner, at, folder):
    """One signoff sim run: the lines that it printed for the bench and its rows, and whether it gave figures."""
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", str(folder)]
    for setting in at:
        command += ["--at", setting]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    lines = [line for line in done.stdout.splitlines() if line.startswith((f"{bench} ", "row "))]
    clean = done.returncode == 0 and any(line.startswith(f"{bench} ") for line in lines)
    if not clean:
        last = (done.stdout + done.stderr).strip().splitlines()[-1:] or ["no output"]
        lines.append(f"run failed with exit code {done.returncode}: {last[0]}")
    return lines, clean


def runs_of(record):
    """(label, config, bench, corner, at) of every run of a record."""
    if record == "crossings":
        return [(f"{bench} at {corner}", "benches/crossings.toml", bench, corner, [])
                for corner in CROSSINGS for bench in CROSSING_BENCHES]
    if record == "datasheet-figures":
        return [(f"{bench} at {corner}", "benches/datasheet.toml", bench, corner, [])
                for bench in DATASHEET_BENCHES for corner in CORNERS]
    return [(f"gm_dc at {corner}, code {code}", "signoff/palwell.toml", "gm_dc", corner, at)
            for corner in CORNERS for code, at in CODES.items()]


INTRO = {
    "crossings": ("Crossing runs", "Each block's shortest bench once at the crossings of the specification's ranges: "
                  "ss 0 C 3.0 V bcs, ss 70 C 3.0 V wcs, ff 70 C 3.0 V bcs, ff 0 C 3.6 V wcs and tt 0 C 3.3 V, "
                  "the extra corners of benches/crossings.toml."),
    "trim-ends": ("Linear range at the trim ends", "gm_dc at codes 0 and 31 at the three corners of signoff/palwell.toml."),
    "datasheet-figures": ("Datasheet figures", "The startup, swing, tones, psrr, gain, power, offset and ibias benches of "
                          "benches/datasheet.toml and the configuration it includes, at the three corners of "
                          "signoff/palwell.toml, at mid code and with no mismatch. The start-up time runs from the "
                          "later of VDD and IBIAS reaching its final value to VOUT staying within 1 % of its own, for "
                          "IBIAS arriving 200 us after VDD (bias_late) and for both ramped together over 1 ms (ramped), "
                          "and startup_us is the slower of the two. The swing limits are the VOUT levels at the ends of "
                          "the DC input range where dVOUT/dVIN stays within 5 % of its value at 0.9 V, and dc_gain is "
                          "that value. The input limits are the VIN levels of the unbroken range about 0.9 V in which "
                          "that gain and the tap spacing W1P - W1N both stay within 5 % of their values at 0.9 V and "
                          "every pair source-well junction stays reverse-biased. The output impedance rout_kohm is "
                          "taken at 1 kHz with the 2 pF load. The tones bench powers up with IBIAS 200 us after VDD and "
                          "then applies tones of 50 mV amplitude at 1, 20 and 100 kHz together. It gives VOUT over VIN at 1 kHz, and "
                          "each rejection is that gain over the gain at the higher tone, all over the last two periods "
                          "of 1 kHz. PSRR is 20 log10 |v(vdd)/v(vout)| for an AC signal on VDD with the input quiet. "
                          "The gain bench gives the small-signal gain, VOUT over VIN, at 1 Hz (gain_dc_db), 1 kHz, 20 "
                          "kHz and 100 kHz. The offset bench gives VOUT - VIN (offset_mv) and VOUT - OUTF "
                          "(follower_shift_mv) at 0.9 V in, and the ibias bench the voltage of the IBIAS pin, fed 100 "
                          "nA PTAT at 27 C, at codes 16, 0 and 31, with the tail line VBT at each code to show that "
                          "the code took."),
}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", choices=sorted(INTRO))
    parser.add_argument("--jobs", type=int)
    arguments = parser.parse_args()
    runs = runs_of(arguments.record)
    jobs = arguments.jobs or JOBS.get(arguments.record, 6)
    folder = ROOT / "build/records" / FOLDERS.get(arguments.record, arguments.record)

    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(lambda item: simulate(*item[1][1:], folder / f"run{item[0]}"), enumerate(runs)))

    failed = sum(not clean for _, clean in results)
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    described = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    title, intro = INTRO[arguments.record]
    lines = [f"# {title}", "",
             f"Written by `python3 benches/records.py {arguments.record}` on {stamp} at commit "
             f"{described.stdout.strip() or 'unknown'}. {intro}", "",
             f"Of {len(runs)} runs, {failed} gave no figure. Each section holds what `signoff sim` printed for one "
             "run: the bench's figures, then every row of the configuration that the run judged, with its status.", ""]
    for index, ((label, *_), (output, clean)) in enumerate(zip(runs, results)):
        run_folder = (folder / f"run{index}").relative_to(ROOT)
        lines += [f"## {label}" + ("" if clean else ", failed"), "", f"Run folder `{run_folder}`.", "",
                  "```", *output, "```", ""]
    path = ROOT / "doc/records" / f"{arguments.record.replace('-', '_')}.md"
    path.write_text("\n".join(lines))
    print(f"records.py: wrote {path.relative_to(ROOT)}; {failed} of {len(runs)} runs gave no figure")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
