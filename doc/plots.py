#!/usr/bin/env python3
"""Writes the datasheet's plots (doc/response.png, doc/trim.png, doc/thd.png).

Generated files: `make plots` runs this on the model's records at typical
(model/records.py) and on a sign-off run's spec/values.csv for the transistors' points.
"""

import argparse
import csv
import os
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import measure  # noqa: E402
import passband  # noqa: E402
import model_params  # noqa: E402

SIZE = (6.0, 3.4)
DPI = 100


def read_csv(path):
    if not os.path.isfile(path):
        sys.exit(f"plots: {path}: no such file")
    with open(path) as text:
        return list(csv.DictReader(text))


def transistor_points(values_paths):
    """Gain at 100 kHz and 1 MHz at each corner from the rows of sign-off runs."""
    design = measure.design_gain("ladder_gain_100k_db", os.path.join(ROOT, "benches", "ladder_design.inc"))
    rows = [row for path in values_paths for row in read_csv(path)]
    error = {r["where"]: float(r["value"]) for r in rows if r["row"] == "gain_100k"}
    rejection = {r["where"]: float(r["value"]) for r in rows if r["row"] == "rejection_1m"}
    points = {}
    for corner in sorted(set(error) & set(rejection)):
        gain = design + error[corner]
        points[corner] = [(100e3, gain), (1e6, gain - rejection[corner])]
    if not points:
        sys.exit(f"plots: {', '.join(values_paths)} give no corner with gain_100k and rejection_1m")
    return points


def response_plot(records, values, label, out, passband_path=None):
    rows = read_csv(os.path.join(records, "response.csv"))
    frequency = [float(r["frequency_hz"]) for r in rows if float(r["frequency_hz"]) > 0]
    gain = [float(r["gain_db"]) for r in rows if float(r["frequency_hz"]) > 0]
    fig, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    axis.semilogx([f / 1e3 for f in frequency], gain, color="C0", label="model, tt")
    if values:
        markers = {"tt": "o", "ss": "v", "ff": "^"}
        for corner, points in transistor_points(values).items():
            axis.plot([p[0] / 1e3 for p in points], [p[1] for p in points], markers.get(corner, "s"),
                      color="C3", label=f"transistors, {corner}")
    if passband_path:
        try:
            points = passband.read_points(passband_path)
        except passband.PassbandError as error:
            sys.exit(f"plots: {error}")
        axis.plot([p[0] / 1e3 for p in points], [p[1] for p in points], "x", color="C2",
                  label="transistors, tt, passband run")
    axis.axhline(-3, color="0.6", lw=0.8, ls="--")
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("gain (dB)")
    axis.set_ylim(-80, 5)
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=8)
    axis.set_title(f"Frequency response ({label})", fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "response.png"))


def thd_plot(records, label, out):
    rows = read_csv(os.path.join(records, "thd.csv"))
    fig, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    axis.plot([float(r["input_ua_rms"]) for r in rows], [float(r["thd_dbc"]) for r in rows], "o-")
    axis.axhline(-40, color="C3", lw=0.8, ls="--", label="limit")
    axis.set_xlabel("input at 100 kHz (uA rms, differential)")
    axis.set_ylabel("THD (dBc)")
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=8)
    axis.set_title(f"THD against level, model at tt ({label})", fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "thd.png"))


def trim_plot(params, label, out, offset_na=1079.0, sense_na=-137.0):
    build = os.path.join(ROOT, "build", "plots")
    os.makedirs(build, exist_ok=True)
    binary = model_params.compile_model(build, os.path.join(ROOT, "benches", "trim_trace_tb.sv"), sar=True)
    result = subprocess.run(["vvp", "-n", binary, f"+model_params={params}", f"+offset_na={offset_na}",
                             f"+sense_na={sense_na}"], capture_output=True, text=True, check=True)
    rows = [line.split() for line in result.stdout.splitlines() if line.startswith("clock ")]
    if not rows:
        sys.exit("plots: the trim trace printed nothing")
    clock = [int(r[1]) for r in rows]
    output = [float(r[2]) for r in rows]
    code = [int(r[3]) for r in rows]
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 4.4), dpi=DPI, sharex=True)
    top.plot(clock, output, lw=1, label=f"{offset_na:g} nA offset, {sense_na:g} nA sense offset")
    top.axhspan(-40, 40, color="C2", alpha=0.2, label="+-40 nA")
    top.set_ylabel("output offset (nA)")
    top.legend(fontsize=8)
    top.grid(True, lw=0.3)
    bottom.step(clock, code, where="post")
    bottom.set_ylabel("code (half units)")
    bottom.set_xlabel("clocks after reset release")
    bottom.grid(True, lw=0.3)
    top.set_title(f"Start-up trim, model at tt ({label})", fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "trim.png"))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--records", required=True, help="model/records.py output folder")
    parser.add_argument("--params", default=None, help="model parameters (default: the records')")
    parser.add_argument("--values", action="append", default=[],
                        help="spec/values.csv of a sign-off run, once or more")
    parser.add_argument("--passband", default=None, help="passband.txt of make passband")
    parser.add_argument("--label", default="run of the working tree")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    params = args.params or os.path.join(os.path.dirname(os.path.abspath(args.records)),
                                         "sim", "spec", "model", "tt", "model_params.txt")
    response_plot(args.records, args.values, args.label, args.out, args.passband)
    thd_plot(args.records, args.label, args.out)
    trim_plot(params, args.label, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
