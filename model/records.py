#!/usr/bin/env python3
"""Records of the real-number model that are too long for the sign-off: its full frequency
response, THD against input level, and the start-up trim over many offsets.

The parameters come from a model bench run at a corner (model_params.txt in its run folder),
or are the design's own with --nominal. Tables go to stdout and CSV files to --out.
"""

import argparse
import math
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402
import model_params as mp  # noqa: E402

LEVELS_UA_RMS = [0.5, 1, 2, 4, 6, 8, 10, 12]
THD_CLOCKS = 1000          # 20 periods of 100 kHz
THD_LEAD = 400


def response_points():
    """DC, then 5 kHz steps to 1.5 MHz, with 1 kHz steps round the ripple edge and the corner."""
    points = {0.0: 1}
    for f in range(5, 1505, 5):
        points[f * 1e3] = 1000
    for f in list(range(230, 250)) + list(range(260, 300)):
        points.setdefault(f * 1e3, 5000)
    return sorted(points.items())


def thd_at(binary, params, folder, rms):
    amplitude = rms * 1e-6 * math.sqrt(2)
    values = [amplitude * math.sin(2 * math.pi * 100e3 * n * mp.CLOCK) for n in range(THD_LEAD + THD_CLOCKS)]
    output = mp.model_samples(binary, params, values, os.path.join(folder, f"thd_{rms:g}.txt"))
    window = output[THD_LEAD:]
    gain_db = 20 * math.log10(measure.tone_bins(window, [20])[0] / amplitude)
    return gain_db, measure.thd_dbc(window, 20)


def trim_record(params, folder):
    """The logic bench's trim cases around the model with these parameters."""
    binary = mp.compile_model(folder, os.path.join(ROOT, "tests", "trim_sar_model_tb.sv"), sar=True)
    result = subprocess.run(["vvp", "-n", binary, f"+model_params={params}"],
                            capture_output=True, text=True)
    lines = result.stdout.splitlines()
    figures = {}
    for line in lines:
        for name in ("failures", "cases"):
            if line.startswith(f"{name} = "):
                figures[name] = int(line.split("=")[1])
    if result.returncode != 0 or set(figures) != {"failures", "cases"}:
        raise mp.ModelError(f"the trim bench failed:\n{result.stdout}{result.stderr}")
    listed = [line for line in lines if line.startswith(("FAIL", "unsettled"))]
    return figures, listed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--params", help="model_params.txt of a model bench run")
    source.add_argument("--nominal", action="store_true", help="the design's own parameters")
    parser.add_argument("--out", default="build/records")
    args = parser.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)
    try:
        if args.nominal:
            params = os.path.join(args.out, "nominal_params.txt")
            mp.write_parameters(params, mp.ideal_parameters(mp.design_k()), "the design, no departures")
        else:
            params = args.params
            if not os.path.isfile(params):
                raise mp.ModelError(f"{params}: no such file")
        print(f"parameters: {params}")

        # frequency response
        frequencies, gains = mp.model_response(args.out, params, response_points())
        db = 20 * np.log10(gains)
        with open(os.path.join(args.out, "response.csv"), "w") as out:
            out.write("frequency_hz,gain_db\n")
            for f, g in zip(frequencies, db):
                out.write(f"{f:.0f},{g:.5f}\n")
        cutoff = mp.cutoff_hz(frequencies, gains)
        spread = mp.spread_db(frequencies, gains, 241e3)
        gain_100k = 20 * math.log10(mp.gain_at(frequencies, gains, 100e3))
        gain_1m = 20 * math.log10(mp.gain_at(frequencies, gains, 1e6))
        print(f"dc_gain_db = {db[0]:.4f}")
        print(f"cutoff_khz = {cutoff / 1e3:.2f}")
        print(f"passband_spread_db = {spread:.4f}  (DC to 241 kHz)")
        print(f"gain_100k_db = {gain_100k:.4f}")
        print(f"rejection_1m_db = {gain_100k - gain_1m:.2f}")

        # THD against level
        binary = mp.compile_model(args.out)
        with open(os.path.join(args.out, "thd.csv"), "w") as out:
            out.write("input_ua_rms,gain_db,thd_dbc\n")
            print("input (uA rms)   gain (dB)   THD (dBc)")
            for rms in LEVELS_UA_RMS:
                gain_db, thd = thd_at(binary, params, args.out, rms)
                out.write(f"{rms:g},{gain_db:.4f},{thd:.2f}\n")
                print(f"{rms:14g}   {gain_db:9.4f}   {thd:9.2f}")

        # start-up trim over many offsets
        figures, listed = trim_record(params, args.out)
        for line in listed:
            print(line)
        print(f"trim_cases = {figures['cases']}")
        print(f"trim_failures = {figures['failures']}")
    except (mp.ModelError, subprocess.CalledProcessError, OSError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
