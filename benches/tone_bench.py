#!/usr/bin/env python3
"""The 100 kHz tone on transistors, then the model on the same stimulus and window.

Runs a whole-circuit deck at the corner through the sign-off's header and netlist, takes
its figures as benches/measure.py does, then derives the model's parameters from block
simulations at the same corner and prints the model's gain less the transistors'.
"""

import argparse
import math
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import measure  # noqa: E402
import model_params  # noqa: E402
import spice_deck  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--deck", default=os.path.join(ROOT, "benches", "tone_100k.sp"))
    parser.add_argument("--data", default="tone_100k.dat")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--start", type=float, required=True, help="first output sample, s")
    parser.add_argument("--period", type=float, default=200e-9)
    parser.add_argument("--read-at", type=float, default=90e-9, help="read instant after the clock edge, s")
    parser.add_argument("--count", type=int, default=50)
    parser.add_argument("--cycles", type=int, default=1)
    parser.add_argument("--input-rms", type=float, required=True)
    parser.add_argument("--frequency", type=float, default=100e3)
    args = parser.parse_args(argv)
    try:
        # transistors
        header, netlist = spice_deck.corner_files()
        name = os.path.splitext(os.path.basename(args.deck))[0]
        output = spice_deck.run(args.dir, name, spice_deck.compose(args.deck, header, netlist))
        power = spice_deck.figure(output, "power_mw")
        time, value = measure.read_wrdata(os.path.join(args.dir, args.data))
        samples = measure.sample(time, value, args.start, args.period, args.count)
        amplitude = args.input_rms * 2 ** 0.5
        output_peak = measure.tone_bins(samples, [args.cycles])[0]
        gain_db = 20 * math.log10(output_peak / amplitude)
        print(f"gain_db = {gain_db:.4f}")
        print(f"gain_error_db = {gain_db - measure.design_gain('ladder_gain_100k_db'):.4f}")
        print(f"thd_dbc = {measure.thd_dbc(samples, args.cycles):.2f}")
        print(f"power_mw = {power:.4f}")

        # the interval of each clock in which the pins hold their value, for the datasheet
        # The tolerance is 0.1 % of the tone's peak-to-peak output.
        clock_start = args.start - args.read_at
        begin, end = measure.valid_window(time, value, clock_start, args.period, args.count, args.read_at,
                                          1e-3 * 2 * output_peak)
        print(f"valid_from_ns = {begin * 1e9:.1f}")
        print(f"valid_to_ns = {end * 1e9:.1f}")
        sys.stdout.flush()

        # the model at the same corner
        # The transistors' first sample, read at the end of p1, holds the state that si_int5
        # stored on the clock before, so the model's window starts one clock earlier.
        first = int(round((args.start - args.read_at) / args.period)) - 1
        params_path, _ = model_params.corner_parameters(args.dir)
        model_db = model_params.model_tone_gain(args.dir, params_path, first, args.count, args.cycles,
                                                amplitude, args.frequency)
        print(f"model_gain_db = {model_db:.4f}")
        print(f"model_error_db = {model_db - gain_db:.4f}")
    except (spice_deck.DeckError, model_params.ModelError, measure.MeasureError,
            subprocess.CalledProcessError, OSError) as error:
        print(f"tone_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
