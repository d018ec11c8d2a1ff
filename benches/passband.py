#!/usr/bin/env python3
"""The passband on transistors: the whole circuit at tt, one tone a run, against the sampled design.

Needs the header and netlist of a sign-off run of tone_100k at tt (make passband runs one first).
Each tone starts at t = 0 with a start correction fitted over 40 clocks, and one 125-clock window
from clock 50 is read one sample a clock. The design runs on the same samples and window, so what
is left of the start transient in both cancels, and each point is the transistors' gain less the
design's. Not part of sign-off: it takes about 2,100 whole-circuit clocks.
"""

import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import ladder_design  # noqa: E402
import measure  # noqa: E402
import model_params  # noqa: E402
import spice_deck  # noqa: E402

PERIOD = 200e-9
WINDOW = 125                      # clocks: every tone is a whole number of cycles (40 kHz steps)
LEAD = 50                         # first clock of the window
CORRECTION_CLOCKS = 40
CORRECTION_WEIGHT = 1e-3          # keeps the correction within about 2.3 uA at 280 kHz
READ_AT = 90e-9                   # read instant after the clock edge, as the tone bench
SAMPLE_DELAY = 93e-9              # si_int1's input sampling instant, as the tone start
AMPLITUDE = 4e-6 * math.sqrt(2)   # 4 uA rms differential
TONES = [40e3 * n for n in range(1, 13)]
EDGE = 241e3


class PassbandError(Exception):
    pass


def stimulus(k, frequency, clocks):
    """The deck's input, one sample a clock: the tone and its start correction."""
    correction = ladder_design.start_correction(k, [(AMPLITUDE, frequency)], clocks=CORRECTION_CLOCKS,
                                                weight=CORRECTION_WEIGHT)
    n = np.arange(clocks)
    values = AMPLITUDE * np.sin(2 * np.pi * frequency * (n * PERIOD + SAMPLE_DELAY))
    values[:len(correction)] += correction
    return values


def design_gain_db(k, frequency):
    """The sampled design on the deck's stimulus and window, in dB over the input amplitude.

    The transistors' first sample holds what si_int5 stored on the clock before, so the
    design's window starts one clock earlier."""
    output = ladder_design.sampled_run(k, stimulus(k, frequency, LEAD + WINDOW))
    window = output[LEAD - 1:LEAD - 1 + WINDOW]
    cycles = int(round(frequency * WINDOW * PERIOD))
    return 20 * math.log10(measure.tone_bins(window, [cycles])[0] / AMPLITUDE)


def transistor_gain_db(path, frequency):
    time, value = measure.read_wrdata(path)
    samples = measure.sample(time, value, LEAD * PERIOD + READ_AT, PERIOD, WINDOW)
    cycles = int(round(frequency * WINDOW * PERIOD))
    return 20 * math.log10(measure.tone_bins(samples, [cycles])[0] / AMPLITUDE)


def errors_on_design(k, frequencies, errors, top=None):
    """The design's gain from DC (dB against its DC gain) plus the measured error, interpolated
    linearly between the tones and held flat outside them, on the design's fine grid."""
    frequencies = np.asarray(frequencies, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if len(frequencies) < 2 or len(frequencies) != len(errors) or np.any(np.diff(frequencies) <= 0):
        raise PassbandError("need two or more rising tones, one error each")
    grid, db = ladder_design.gain_db(k, top=top or ladder_design.GRID_TOP)
    # the DC gain on transistors is taken as the design's plus the lowest tone's error
    return grid, db + np.interp(grid, frequencies, errors) - errors[0]


def cutoff_hz(k, frequencies, errors):
    try:
        return ladder_design.first_fall(*errors_on_design(k, frequencies, errors))
    except ValueError:
        raise PassbandError("the response never falls 3 dB below its DC gain")


def spread_db(k, frequencies, errors, edge=EDGE):
    _, db = errors_on_design(k, frequencies, errors, top=edge)
    return float(db.max() - db.min())


HEADER = "frequency_khz transistors_db design_db error_db"


def read_points(path):
    """(Hz, transistor dB) of each tone in a passband.txt that main() wrote."""
    if not os.path.isfile(path):
        raise PassbandError(f"{path}: no such file")
    with open(path) as text:
        lines = text.read().splitlines()
    if not lines or lines[0] != HEADER:
        raise PassbandError(f"{path}: no '{HEADER}' header")
    points = []
    for line in lines[1:]:
        if "=" in line:
            break
        try:
            frequency, gain, _, _ = (float(field) for field in line.split())
        except ValueError:
            raise PassbandError(f"{path}: unreadable tone line {line!r}")
        points.append((frequency * 1e3, gain))
    if not points:
        raise PassbandError(f"{path}: no tone")
    return points


def tone_deck(folder, k, frequency, header, netlist):
    name = f"tone_{frequency / 1e3:.0f}k"
    start = os.path.join(folder, f"{name}_start.inc")
    ladder_design.write_tone_start(start, k, {"tone_start_point": [(AMPLITUDE, frequency)]},
                                   clocks=CORRECTION_CLOCKS, weight=CORRECTION_WEIGHT)
    extra = [f".param ftone = {frequency:.6g}", f".param amp = {AMPLITUDE:.6g}", f".include {start}"]
    stop = (LEAD + WINDOW + 1) * PERIOD
    control = [".control", "set num_threads=1", "save i(voutp) i(voutn)", f"tran 1n {stop:.4g}",
               "let idiff = i(voutp) - i(voutn)", f"wrdata {name}.dat idiff", "rusage time", ".endc", ".end"]
    body = spice_deck.compose(os.path.join(ROOT, "benches", "passband_tone.sp"), header, netlist, extra)
    return name, body + "\n".join(control) + "\n"


def run_tone(folder, k, frequency, header, netlist):
    name, text = tone_deck(folder, k, frequency, header, netlist)
    spice_deck.run(folder, name, text)
    return transistor_gain_db(os.path.join(folder, f"{name}.dat"), frequency)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--sim", required=True, help="run folder of tone_100k at tt (spec/tone_100k/tt)")
    parser.add_argument("--out", required=True)
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    try:
        header = os.path.join(os.path.abspath(args.sim), "header.spice")
        netlist = os.path.join(os.path.abspath(args.sim), "cells.spice")
        for path in (header, netlist):
            if not os.path.isfile(path):
                raise PassbandError(f"{path}: no such file")
        os.makedirs(args.out, exist_ok=True)
        k = model_params.design_k()
        # one folder a tone, so that each ngspice run keeps its own .spiceinit and log
        folders = [os.path.join(os.path.abspath(args.out), f"{f / 1e3:.0f}k") for f in TONES]
        for folder in folders:
            os.makedirs(folder, exist_ok=True)
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            gains = list(pool.map(lambda item: run_tone(item[0], k, item[1], header, netlist),
                                  zip(folders, TONES)))
        errors = [gain - design_gain_db(k, f) for gain, f in zip(gains, TONES)]
        lines = [HEADER]
        for f, gain, error in zip(TONES, gains, errors):
            lines.append(f"{f / 1e3:.0f} {gain:.4f} {gain - error:.4f} {error:+.4f}")
        lines.append(f"cutoff_khz = {cutoff_hz(k, TONES, errors) / 1e3:.2f}")
        lines.append(f"passband_spread_db = {spread_db(k, TONES, errors):.4f}")
        text = "\n".join(lines) + "\n"
        with open(os.path.join(args.out, "passband.txt"), "w") as out:
            out.write(text)
        print(text, end="")
    except (PassbandError, spice_deck.DeckError, measure.MeasureError, model_params.ModelError, OSError) as error:
        print(f"passband: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
