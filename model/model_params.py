#!/usr/bin/env python3
"""Parameters of the Skalder real-number model from block simulations, and its figures.

Each integrator cell is simulated alone at the corner (benches/model_blocks.sp) with a
one-clock input pulse: small at the 5 MHz clock, large at the 5 MHz clock, and small at a
fifth of the clock, where every phase settles. From one clock after the pulse we read each
branch's gain, from the next its share left behind, and from the clock before it the branch's
offset. The model (model/skalder_model.sv) then runs in Icarus.

    model_params.py model       the model bench: parameters, response, cutoff_khz
    model_params.py nominal     the design's own parameters, for the logic benches

benches/tone_bench.py calls corner_parameters and model_tone_gain for the model's agreement.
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

import ladder_design  # noqa: E402
import measure  # noqa: E402
import spice_deck  # noqa: E402
import size_integrators  # noqa: E402
from size_integrators import BIAS  # noqa: E402

CLOCK = 200e-9
SLOW_CLOCK = 1e-6
SMALL = 2e-6
# the large pulse of each cell is its design storage bias
LARGE = {cell: bias * 1e-6 for cell, bias in BIAS.items()}
# clock_gen's storage switches open about 10 ns after the clock edge: read 2 ns before that
SAMPLE_DELAY = 8e-9

# measured branches by cell, and the termination each cell feeds itself through
BRANCHES = {1: ["12"], 2: ["21", "23"], 3: ["32", "34"], 4: ["43", "45"], 5: ["54", "56"]}
TERMINATION = {1: ("11", "12"), 5: ("55", "54")}
ALL_BRANCHES = ["11", "12", "21", "23", "32", "34", "43", "45", "54", "55", "56"]
ODD = {1, 3, 5}

# runs of the block deck: name, clock, pulse (0 small, 1 large)
RUNS = [("small", CLOCK, 0), ("large", CLOCK, 1), ("slow", SLOW_CLOCK, 0)]


class ModelError(Exception):
    pass


# design constants

def design_k(include=os.path.join(ROOT, "benches", "ladder_design.inc")):
    """K1 to K5 from the generated ladder design include."""
    if not os.path.isfile(include):
        raise ModelError(f"{include}: no such file")
    try:
        k = size_integrators.design_k(include)
    except ValueError as error:
        raise ModelError(str(error))
    return [k[n] for n in range(1, 6)]


def branch_constant(k, branch):
    """Design constant of a branch: K of its source cell, twice K5 into the pins."""
    source = int(branch[0])
    return 2 * k[4] if branch == "56" else k[source - 1]


# block deck

def sample_times(cell, clock):
    """End of the valid phase of a cell's branches, the clock before the pulse and three after."""
    first = 3.0 if cell in ODD else 3.5
    return [(first + n) * clock + SAMPLE_DELAY for n in range(4)]


def control_lines():
    lines = [".control", "set num_threads=1"]
    saves = " ".join(f"i(vd{b}p) i(vd{b}n)" for bs in BRANCHES.values() for b in bs)
    lines.append(f"save {saves}")
    for run, clock, large in RUNS:
        lines.append(f"alterparam tclk = {clock:.4g}")
        lines.append(f"alterparam amp_scale = {large}")
        lines.append("reset")
        lines.append(f"tran 1n {6.6 * clock:.4g}")
        for cell, branches in BRANCHES.items():
            for b in branches:
                lines.append(f"let y{b} = i(vd{b}p) - i(vd{b}n)")
                for n, at in enumerate(sample_times(cell, clock)):
                    lines.append(f"meas tran m{b}_{n} find y{b} at={at:.6g}")
                    lines.append(f'echo "sample {run} {b} {n} $&m{b}_{n}"')
        lines.append("destroy all")
    lines += ["rusage time", ".endc", ".end"]
    return lines


def pulse_params():
    """The block deck's pulse amplitudes: the small one, and each cell's design bias."""
    lines = [f".param small = {SMALL:.4g}"]
    lines += [f".param large{cell} = {amplitude:.4g}" for cell, amplitude in sorted(LARGE.items())]
    return lines


def block_deck(header, netlist, body=os.path.join(ROOT, "benches", "model_blocks.sp")):
    return spice_deck.compose(body, header, netlist, pulse_params()) + "\n".join(control_lines()) + "\n"


def parse_samples(text):
    """Samples printed by the block deck: {(run, branch): [y0, y1, y2, y3]}."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("sample "):
            continue
        fields = line.split()
        if len(fields) != 5:
            raise ModelError(f"unreadable sample line: {line!r}")
        _, run, branch, index, value = fields
        try:
            found[(run, branch, int(index))] = float(value)
        except ValueError:
            raise ModelError(f"unreadable sample line: {line!r}")
    samples = {}
    for run, _, _ in RUNS:
        for branches in BRANCHES.values():
            for b in branches:
                try:
                    samples[(run, b)] = [found[(run, b, n)] for n in range(4)]
                except KeyError:
                    raise ModelError(f"no samples of branch {b} in run {run}")
    return samples


# derivation

def derive(samples, k, large=None):
    """Model parameters from the block samples. large: each cell's large pulse (A)."""
    large = large or LARGE
    params = {f"k_{n}": k[n - 1] for n in range(1, 6)}
    for cell, branches in BRANCHES.items():
        gains, settle_ratios, compression_ratios, retentions = {}, [], [], []
        for b in branches:
            slow = samples[("slow", b)]
            small = samples[("small", b)]
            big = samples[("large", b)]
            step = slow[1] - slow[0]
            if step == 0:
                raise ModelError(f"branch {b}: no response to the pulse")
            sign = math.copysign(1.0, step)
            gain_slow = sign * step / SMALL
            gain_fast = sign * (small[1] - small[0]) / SMALL
            gain_large = sign * (big[1] - big[0]) / large[cell]
            if gain_slow <= 0 or gain_fast <= 0 or gain_large <= 0:
                raise ModelError(f"branch {b}: the three runs disagree in sign")
            gains[b] = gain_slow
            params[f"offset_{b}"] = sign * small[0]
            settle_ratios.append(gain_fast / gain_slow)
            compression_ratios.append(gain_large / gain_fast)
            retentions.append((slow[2] - slow[0]) / step)

        # settling and compression, solved together by a few fixed-point steps
        # The fast and slow small pulses give gains in the ratio (1 - e)(1 - c s_fast^2) /
        # (1 - c s_slow^2), and the large pulse against the fast small one in the ratio
        # (1 - c s_large^2) / (1 - c s_fast^2), with s the stored currents.
        settle_ratio = float(np.mean(settle_ratios))
        ratio = float(np.mean(compression_ratios))
        compression = 0.0
        for _ in range(4):
            settle_error = 1.0 - settle_ratio * (1.0 - compression * SMALL ** 2) / (
                1.0 - compression * ((1.0 - settle_error if compression else 1.0) * SMALL) ** 2)
            stored_large = (1.0 - settle_error) * large[cell]
            stored_small = (1.0 - settle_error) * SMALL
            compression = (1.0 - ratio) / (stored_large ** 2 - ratio * stored_small ** 2)
        params[f"settle_error_{cell}"] = settle_error
        params[f"compression_{cell}"] = compression

        # copy error, from the settled small pulse with its slight compression taken out
        for b in branches:
            uncompressed = gains[b] / (1.0 - compression * SMALL ** 2)
            params[f"copy_error_{b}"] = 1.0 - uncompressed / branch_constant(k, b)

        # A terminated cell also loses K (1 - copy error) a clock through its own crossed branch,
        # whose copy matches the measured branch beside it.
        termination = 0.0
        if cell in TERMINATION:
            own, twin = TERMINATION[cell]
            params[f"copy_error_{own}"] = params[f"copy_error_{twin}"]
            params[f"offset_{own}"] = params[f"offset_{twin}"]
            termination = k[cell - 1] * (1.0 - params[f"copy_error_{twin}"])
        params[f"leak_{cell}"] = 1.0 - float(np.mean(retentions)) - termination
    return params


def ideal_parameters(k, dac_lsb=40e-9, sense_shift=40e-9):
    """The design itself: no copy, settling or compression error and no offset."""
    params = {f"k_{n}": k[n - 1] for n in range(1, 6)}
    for b in ALL_BRANCHES:
        params[f"copy_error_{b}"] = 0.0
        params[f"offset_{b}"] = 0.0
    for cell in range(1, 6):
        params[f"leak_{cell}"] = 0.0
        params[f"settle_error_{cell}"] = 0.0
        params[f"compression_{cell}"] = 0.0
    params.update(dac_lsb=dac_lsb, sense_offset=0.0, sense_shift=sense_shift)
    return params


def write_parameters(path, params, source):
    with open(path, "w") as out:
        out.write(f"# Skalder model parameters, written by model/model_params.py from {source}\n")
        for name, value in params.items():
            out.write(f"{name} {value:.9e}\n")


# figures of a response

def cutoff_hz(frequencies, gains):
    """-3 dB point against the DC gain: the first fall through it, interpolated in dB.

    frequencies must start at 0 (the DC gain) and rise.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if len(frequencies) != len(gains) or len(frequencies) < 3:
        raise ModelError("frequencies and gains must pair up, three at least")
    if frequencies[0] != 0 or np.any(np.diff(frequencies) <= 0):
        raise ModelError("frequencies must start at DC and rise")
    if np.any(gains <= 0):
        raise ModelError("gains must be positive magnitudes")
    try:
        return ladder_design.first_fall(frequencies, 20 * np.log10(gains / gains[0]))
    except ValueError:
        raise ModelError("the response never falls 3 dB below its DC gain")


def spread_db(frequencies, gains, edge):
    """Peak-to-peak gain in dB from DC to the edge (inclusive)."""
    frequencies = np.asarray(frequencies, dtype=float)
    gains = np.asarray(gains, dtype=float)
    inside = frequencies <= edge
    if not np.any(frequencies == edge):
        raise ModelError(f"no point at the edge, {edge} Hz")
    db = 20 * np.log10(gains[inside])
    return float(db.max() - db.min())


def gain_at(frequencies, gains, frequency):
    index = np.nonzero(np.asarray(frequencies) == frequency)[0]
    if len(index) == 0:
        raise ModelError(f"no point at {frequency} Hz")
    return float(gains[index[0]])


# the model in Icarus

def response_grid():
    """Frequency, coherent record length (clocks) and amplitude of each point.

    Every frequency is a whole number of cycles in its record: 5 kHz steps in 1,000 clocks,
    1 kHz steps in 5,000 clocks.
    """
    points = [(0.0, 1)]
    points += [(f * 1e3, 1000) for f in range(5, 245, 5)]
    points += [(241e3, 5000)]
    points += [(f * 1e3, 5000) for f in range(250, 321) if f % 5]
    points += [(f * 1e3, 1000) for f in range(250, 325, 5)]
    points += [(f * 1e3, 1000) for f in (400, 500, 700, 1000)]
    points.sort()
    return points


def compile_model(folder, testbench=os.path.join(ROOT, "benches", "model_tb.sv"), sar=False):
    """The model with its testbench (and trim_sar if asked) compiled into the folder."""
    binary = os.path.join(folder, os.path.splitext(os.path.basename(testbench))[0] + ".vvp")
    sources = [os.path.join(ROOT, "rtl", "trim_sar.sv")] if sar else []
    sources += [os.path.join(ROOT, "model", "skalder_model.sv"), testbench]
    subprocess.run(["iverilog", "-g2012", "-o", binary, *sources], check=True)
    return binary


def run_model(binary, params_path, argument):
    result = subprocess.run(["vvp", "-n", binary, f"+model_params={params_path}", argument],
                            capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout or "done" not in result.stdout.split():
        raise ModelError(f"the model run failed:\n{result.stdout}{result.stderr}")
    return result.stdout


def parse_response(text):
    rows = []
    for line in text.splitlines():
        if line.startswith("response "):
            fields = line.split()
            if len(fields) != 4:
                raise ModelError(f"unreadable response line: {line!r}")
            rows.append((float(fields[1]), float(fields[2])))
    if not rows:
        raise ModelError("the model printed no response")
    return rows


def model_response(folder, params_path, points, amplitude=100e-9):
    grid = os.path.join(folder, "response_points.txt")
    with open(grid, "w") as out:
        for frequency, clocks in points:
            out.write(f"{frequency:.6e} {clocks} {amplitude:.6e}\n")
    binary = compile_model(folder)
    rows = parse_response(run_model(binary, params_path, f"+response={grid}"))
    if len(rows) != len(points):
        raise ModelError(f"{len(rows)} response points for {len(points)} asked")
    return np.array([r[0] for r in rows]), np.array([r[1] for r in rows])


# block simulations at the corner

def simulate_blocks(folder):
    header, netlist = spice_deck.corner_files()
    return parse_samples(spice_deck.run(folder, "model_blocks", block_deck(header, netlist)))


def corner_parameters(folder):
    k = design_k()
    samples = simulate_blocks(folder)
    params = derive(samples, k)
    # The trim path is not simulated here: its terms keep their design values.
    ideal = ideal_parameters(k)
    for name in ("dac_lsb", "sense_offset", "sense_shift"):
        params[name] = ideal[name]
    path = os.path.join(folder, "model_params.txt")
    write_parameters(path, params, f"the block simulations at corner {os.environ.get('SIGNOFF_CORNER', '?')}")
    return path, params


# commands

def command_model(args):
    folder = args.dir
    path, params = corner_parameters(folder)
    for name in sorted(params):
        print(f"# {name} {params[name]:.6g}")
    frequencies, gains = model_response(folder, path, response_grid())
    print(f"cutoff_khz = {cutoff_hz(frequencies, gains) / 1e3:.3f}")
    print(f"passband_spread_db = {spread_db(frequencies, gains, 241e3):.4f}")
    print(f"model_gain_100k_db = {20 * math.log10(gain_at(frequencies, gains, 100e3)):.4f}")
    print(f"model_gain_1m_db = {20 * math.log10(gain_at(frequencies, gains, 1e6)):.3f}")


def tone_stimulus(samples, amplitude, frequency, sample_delay=93e-9):
    """The tone deck's input, one sample a clock: the tone and the start correction."""
    correction = ladder_design.start_correction(design_k(), [(amplitude, frequency)])
    stimulus = []
    for n in range(samples):
        value = amplitude * math.sin(2 * math.pi * frequency * (n * CLOCK + sample_delay))
        stimulus.append(value + (correction[n] if n < len(correction) else 0.0))
    return stimulus


def model_samples(binary, params_path, values, path):
    """The model's output, one sample a clock, for input samples written to path."""
    with open(path, "w") as out:
        for value in values:
            out.write(f"{value:.9e}\n")
    text = run_model(binary, params_path, f"+stimulus={path}")
    output = [float(line.split()[2]) for line in text.splitlines() if line.startswith("sample ")]
    if len(output) != len(values):
        raise ModelError(f"{len(output)} model samples for {len(values)} inputs")
    return np.array(output)


def model_tone_gain(folder, params_path, first, count, cycles, amplitude, frequency):
    """The model's gain in dB on the tone deck's stimulus, over clocks first to first + count."""
    binary = compile_model(folder)
    values = tone_stimulus(first + count, amplitude, frequency)
    output = model_samples(binary, params_path, values, os.path.join(folder, "model_stimulus.txt"))
    window = output[first:first + count]
    return 20 * math.log10(measure.tone_bins(window, [cycles])[0] / amplitude)


def command_nominal(args):
    if not args.out:
        raise ModelError("nominal needs --out")
    write_parameters(args.out, ideal_parameters(design_k(args.design)),
                     f"{os.path.relpath(args.design, ROOT)} (the design, no departures)")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("command", choices=["model", "nominal"])
    parser.add_argument("--design", default=os.path.join(ROOT, "benches", "ladder_design.inc"))
    parser.add_argument("--out", default=None)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        if args.command == "model":
            command_model(args)
        else:
            command_nominal(args)
    except (ModelError, spice_deck.DeckError, subprocess.CalledProcessError, OSError) as error:
        print(f"model_params: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
