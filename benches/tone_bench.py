#!/usr/bin/env python3
"""The 100 kHz tone on transistors, then the model on the same stimulus and window.

Runs a whole-circuit deck at the corner through the sign-off's header and netlist, takes
its figures as benches/measure.py does, then derives the model's parameters from block
simulations at the same corner and prints the model's gain less the transistors'.
"""

import argparse
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import measure  # noqa: E402
import model_params  # noqa: E402

INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)


class BenchError(Exception):
    pass


def inline(path, root, depth=0):
    """The deck's lines with every $ROOT include written in place and $ROOT made absolute.

    ngspice does not expand $ROOT inside an included file, so the includes are inlined.
    """
    if depth > 5:
        raise BenchError(f"{path}: includes nest too deep")
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no such file")
    lines = []
    with open(path) as text:
        for line in text.read().splitlines():
            found = INCLUDE.match(line.strip())
            if found:
                lines += inline(os.path.join(root, found.group(1)), root, depth + 1)
            else:
                lines.append(line.replace("$ROOT", root))
    return lines


def compose(deck, header, netlist, root=ROOT):
    lines = inline(deck, root)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"


def figure(text, name):
    """The value printed as 'name = number' by the deck; missing or garbled fails."""
    found = re.findall(r"^\s*" + re.escape(name) + r"\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"expected one '{name} = ' line, found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"'{name} = {found[0]}' is not a number")


def run_deck(folder, deck_path):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run under signoff)")
    name = os.path.splitext(os.path.basename(deck_path))[0]
    with open(os.path.join(folder, ".spiceinit"), "w") as out:
        out.write("\n".join(model_params.spice_init()) + "\n")
    with open(os.path.join(folder, f"{name}.sp"), "w") as out:
        out.write(compose(deck_path, header, netlist))
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT)
    with open(log) as text:
        output = text.read()
    if result.returncode != 0 or re.search(r"^\s*Error", output, re.MULTILINE):
        raise BenchError(f"ngspice failed on {name}.sp, see {log}")
    return output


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
        output = run_deck(args.dir, args.deck)
        power = figure(output, "power_mw")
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
        model = model_params.main(["tone", "--dir", args.dir, "--first", str(first),
                                   "--count", str(args.count), "--cycles", str(args.cycles),
                                   "--amplitude", repr(amplitude), "--frequency", repr(args.frequency),
                                   "--transistor-gain-db", repr(gain_db)])
        if model != 0:
            raise BenchError("the model run failed")
    except (BenchError, measure.MeasureError, OSError) as error:
        print(f"tone_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
