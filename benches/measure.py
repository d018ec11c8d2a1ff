#!/usr/bin/env python3
"""Figures from the sampled output of the Skalder benches.

The whole-circuit decks write the differential output current with wrdata.
We read it as one sample a clock, at the end of the phase in which the
output is held, and take the figures from a DFT over whole tone periods.
"""

import argparse
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import size_integrators  # noqa: E402


class MeasureError(Exception):
    pass


def read_wrdata(path):
    """Time and value columns of an ngspice wrdata file (one vector)."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    rows = []
    with open(path) as data:
        for number, line in enumerate(data, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}")
            if len(values) < 2:
                raise MeasureError(f"{path}:{number}: expected time and value")
            rows.append(values[:2])
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two points")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"{path}: time is not monotonic")
    return table[:, 0], table[:, 1]


def sample(time, value, start, period, count):
    """One sample a clock, linearly interpolated at start + n period."""
    instants = start + period * np.arange(count)
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasureError(
            f"samples from {instants[0]:.4g} s to {instants[-1]:.4g} s lie outside the record "
            f"({time[0]:.4g} s to {time[-1]:.4g} s)")
    return np.interp(instants, time, value)


def tone_bins(samples, bins):
    """Peak amplitude at each DFT bin of a record of whole periods."""
    count = len(samples)
    spectrum = np.fft.rfft(samples - np.mean(samples)) * 2.0 / count
    amplitudes = []
    for b in bins:
        if b <= 0 or b >= count / 2:
            raise MeasureError(f"bin {b} is outside 1 to {count // 2 - 1}")
        amplitudes.append(abs(spectrum[b]))
    return amplitudes


def thd_dbc(samples, cycles, harmonics=5):
    """Harmonics 2 to 5 over the fundamental, in dBc. Harmonics that alias
    past Nyquist fold back into the record and are taken where they land."""
    count = len(samples)
    fundamental = tone_bins(samples, [cycles])[0]
    if fundamental <= 0:
        raise MeasureError("no fundamental")
    spectrum = np.fft.rfft(samples - np.mean(samples)) * 2.0 / count
    power = 0.0
    for h in range(2, harmonics + 1):
        b = (h * cycles) % count
        b = min(b, count - b)
        if b == 0 or b == cycles:
            continue
        power += abs(spectrum[b]) ** 2
    if power == 0.0:
        return -300.0
    return 10 * math.log10(power / fundamental ** 2)


def design_gain(name, include="benches/ladder_design.inc"):
    """A design gain in dB from the generated include."""
    if not os.path.isfile(include):
        raise MeasureError(f"{include}: no such file")
    pattern = re.compile(r"^\.param\s+" + re.escape(name) + r"\s*=\s*(\S+)\s*$")
    with open(include) as text:
        for line in text:
            found = pattern.match(line.strip())
            if found:
                return float(found.group(1))
    raise MeasureError(f"{include}: no parameter {name}")


def settle_time(time, value, step_time, tolerance=1e-3, initial=None):
    """Time after step_time from which value stays within tolerance of the
    step's final value (the last sample). initial defaults to the value at step_time."""
    if step_time < time[0] or step_time >= time[-1]:
        raise MeasureError("the step lies outside the record")
    final = value[-1]
    if initial is None:
        initial = float(np.interp(step_time, time, value))
    step = final - initial
    if step == 0:
        raise MeasureError("no step")
    after = time >= step_time
    outside = np.nonzero(after & (np.abs(value - final) > tolerance * abs(step)))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(time):
        raise MeasureError("the record ends before the value settles")
    # interpolate the crossing into the band
    t0, t1 = time[last], time[last + 1]
    e0, e1 = abs(value[last] - final), abs(value[last + 1] - final)
    band = tolerance * abs(step)
    crossing = t0 + (t1 - t0) * (e0 - band) / (e0 - e1) if e0 != e1 else t1
    return crossing - step_time


def trip_point(level, decision):
    """Level at which a decision sequence first goes from 0 to 1 as level
    rises, midway between the last 0 and the first 1."""
    level = np.asarray(level, dtype=float)
    decision = np.asarray(decision)
    if len(level) != len(decision) or len(level) < 2:
        raise MeasureError("level and decision must pair up, two at least")
    if np.any(np.diff(level) <= 0):
        raise MeasureError("level must rise")
    if not set(np.unique(decision)) <= {0, 1}:
        raise MeasureError("decisions must be 0 or 1")
    ones = np.nonzero(decision == 1)[0]
    if len(ones) == 0 or ones[0] == 0:
        raise MeasureError("no 0 to 1 transition")
    first = ones[0]
    return 0.5 * (level[first - 1] + level[first])


def valid_window(time, value, start, period, count, read_at, tolerance, step=0.5e-9):
    """Interval of each clock around the read instant in which the output stays within
    tolerance of its value there, as (latest start, earliest end) over the clocks, in s
    after the clock's own start. start is the first clock's start."""
    if not 0 < read_at < period:
        raise MeasureError("the read instant must lie inside the clock")
    if tolerance <= 0:
        raise MeasureError("the tolerance must be positive")
    offsets = np.arange(0.0, period, step)
    if start < time[0] or start + period * (count - 1) + offsets[-1] > time[-1]:
        raise MeasureError("the clocks lie outside the record")
    read = int(round(read_at / step))
    latest_start, earliest_end = 0.0, period
    for n in range(count):
        origin = start + n * period
        samples = np.interp(origin + offsets, time, value)
        inside = np.abs(samples - samples[read]) <= tolerance
        begin = read
        while begin > 0 and inside[begin - 1]:
            begin -= 1
        end = read
        while end < len(inside) - 1 and inside[end + 1]:
            end += 1
        latest_start = max(latest_start, offsets[begin])
        earliest_end = min(earliest_end, offsets[end])
    return latest_start, earliest_end


def read_indexed(path):
    """Values of an ngspice wrdata file of one plain vector, in index order."""
    index, value = read_wrdata(path)
    if np.any(index != np.arange(len(index))):
        raise MeasureError(f"{path}: first column is not the index 0, 1, 2, ...")
    return value


def bias_error_pct(currents, design):
    """Worst deviation of the storage currents from their design bias, in
    percent of that bias, with its sign. Currents are magnitudes in A and
    design lists one bias (A) for each current."""
    currents = np.abs(np.asarray(currents, dtype=float))
    design = np.asarray(design, dtype=float)
    if len(currents) != len(design) or len(design) == 0:
        raise MeasureError(f"{len(currents)} currents for {len(design)} design biases")
    if np.any(design <= 0):
        raise MeasureError("design biases must be positive")
    error = (currents / design - 1) * 100
    worst = int(np.argmax(np.abs(error)))
    return float(error[worst]), worst


def bias_figures(args):
    currents = read_indexed(os.path.join(args.dir, args.data))
    if args.design_ua:
        per_cell = [float(b) * 1e-6 for b in args.design_ua.split(",")]
    else:
        per_cell = [size_integrators.BIAS[n] * 1e-6 for n in range(1, 6)]
    design = np.repeat(per_cell, args.per_cell)
    error, worst = bias_error_pct(currents, design)
    print(f"bias_error_pct = {error:.2f}")
    print(f"bias_worst_cell = {worst // args.per_cell + 1}")


def tone_figures(args):
    time, value = read_wrdata(os.path.join(args.dir, args.data))
    samples = sample(time, value, args.start, args.period, args.count)
    output = tone_bins(samples, [args.cycles])[0]
    gain_db = 20 * math.log10(output / (args.input_rms * math.sqrt(2)))
    print(f"gain_db = {gain_db:.4f}")
    print(f"gain_error_db = {gain_db - design_gain(args.design):.4f}")
    print(f"thd_dbc = {thd_dbc(samples, args.cycles):.2f}")


def two_tone_figures(args):
    time, value = read_wrdata(os.path.join(args.dir, args.data))
    samples = sample(time, value, args.start, args.period, args.count)
    low, high = tone_bins(samples, [args.cycles, args.cycles_high])
    if high <= 0:
        raise MeasureError("no output at the high tone")
    gain_low = 20 * math.log10(low / (args.input_rms * math.sqrt(2)))
    gain_high = 20 * math.log10(high / (args.input_rms_high * math.sqrt(2)))
    print(f"rejection_db = {gain_low - gain_high:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the sampled Skalder output")
    parser.add_argument("figure", choices=["tone", "two_tone", "bias"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--data", required=True)
    parser.add_argument("--start", type=float, default=None, help="first sample, s")
    parser.add_argument("--period", type=float, default=200e-9)
    parser.add_argument("--count", type=int, default=50)
    parser.add_argument("--cycles", type=int, default=1, help="tone periods in the record")
    parser.add_argument("--input-rms", type=float, default=None)
    parser.add_argument("--cycles-high", type=int, default=10)
    parser.add_argument("--input-rms-high", type=float, default=2e-6)
    parser.add_argument("--design", default="ladder_gain_100k_db")
    parser.add_argument("--design-ua", default=None,
                        help="storage bias a cell, uA (default: the sizing table, model/size_integrators.py)")
    parser.add_argument("--per-cell", type=int, default=4, help="storage devices a cell")
    args = parser.parse_args(argv)
    if args.figure in ("tone", "two_tone") and (args.start is None or args.input_rms is None):
        parser.error("tone figures need --start and --input-rms")
    try:
        if args.figure == "tone":
            tone_figures(args)
        elif args.figure == "two_tone":
            two_tone_figures(args)
        else:
            bias_figures(args)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
