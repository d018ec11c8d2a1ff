#!/usr/bin/env python3
"""Sampled-data design of the Skalder ladder.

Fits the integrator constants K1 to K5 of the five-pole LDI ladder, with the
phasing of the switched-current cells and z^-1 terminations, to a 0.1 dB
Chebyshev passband and a 280 kHz -3 dB point at a 5 MHz clock. Writes
benches/ladder_design.inc, which the benches compare against. With --wait it
prints the clocks that trim_sar must wait after reset for the untrimmed
offset to settle.
"""

import argparse
import math
import sys

import numpy as np

F_CLOCK = 5e6
F_CUTOFF = 280e3
RIPPLE_DB = 0.1
ORDER = 5


def chebyshev_g(ripple_db, order=ORDER):
    """Element values of the doubly terminated Chebyshev prototype (odd order)."""
    beta = math.log(1.0 / math.tanh(ripple_db / 17.37))
    gamma = math.sinh(beta / (2 * order))
    a = [math.sin((2 * k - 1) * math.pi / (2 * order)) for k in range(1, order + 1)]
    b = [gamma ** 2 + math.sin(k * math.pi / order) ** 2 for k in range(1, order + 1)]
    g = [2 * a[0] / gamma]
    for k in range(1, order):
        g.append(4 * a[k - 1] * a[k] / (b[k - 1] * g[k - 1]))
    return g


def state_matrices(k):
    """Per-clock state update x[n+1] = A x[n] + B u[n].

    The state is (a1, a3, a5, b2, b4): odd cells hold the value stored at the
    end of phase 2, even cells the value stored at the end of phase 1. Odd
    cells take their inputs on phase 1, even cells on phase 2, and the
    terminations of cells 1 and 5 come from their own held device (z^-1).
    """
    k1, k2, k3, k4, k5 = k
    # odd cells, phase 1 of clock n, from a[n-1] and b[n]
    # a1 = a1 + k1 (u - a1 - b2), a3 = a3 + k3 (b2 - b4), a5 = a5 + k5 (b4 - a5)
    odd = np.array([
        [1 - k1, 0, 0, -k1, 0],
        [0, 1, 0, k3, -k3],
        [0, 0, 1 - k5, 0, k5],
    ])
    odd_u = np.array([k1, 0, 0])
    # even cells, phase 2 of clock n, from the new a[n] and b[n]
    # b2 = b2 + k2 (a1 - a3), b4 = b4 + k4 (a3 - a5)
    even_from_a = np.array([[k2, -k2, 0], [0, k4, -k4]])
    a_rows = np.zeros((5, 5))
    a_rows[0:3, :] = odd
    a_rows[3:5, :] = np.hstack([even_from_a @ odd[:, 0:3], np.eye(2) + even_from_a @ odd[:, 3:5]])
    b_col = np.zeros(5)
    b_col[0:3] = odd_u
    b_col[3:5] = even_from_a @ odd_u
    return a_rows, b_col


def response(k, freqs, gain=2.0):
    """Output samples (2 a5) over input samples, complex, at each frequency."""
    a, b = state_matrices(k)
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    z = np.exp(2j * np.pi * freqs / F_CLOCK)
    x = np.linalg.solve(z[:, None, None] * np.eye(5)[None] - a[None],
                        np.broadcast_to(b.astype(complex), (len(freqs), 5))[..., None])[..., 0]
    # a5 of clock n against u of clock n: the update above gives a5[n] at index n+1
    return gain * x[:, 2] * z


def states(k, freqs):
    """Magnitude of every state, (a1, b2, a3, b4, a5), over the input."""
    a, b = state_matrices(k)
    rows = []
    for f in np.atleast_1d(freqs):
        z = np.exp(2j * np.pi * f / F_CLOCK)
        x = np.linalg.solve(z * np.eye(5) - a, b)
        rows.append(np.abs([x[0], x[3], x[1], x[4], x[2]]))
    return np.array(rows)


def poles(k):
    return np.linalg.eigvals(state_matrices(k)[0])


# the passband is read on a 25 Hz grid from DC
GRID_STEP = 25.0
GRID_TOP = 330e3


def gain_db(k, top=GRID_TOP, step=GRID_STEP):
    """Frequencies from DC and the gain there in dB against the DC gain."""
    freqs = np.arange(0.0, top + step / 2, step)
    db = 20 * np.log10(np.abs(response(k, freqs)))
    return freqs, db - db[0]


def first_fall(freqs, db, level=-3.0):
    """First frequency at which db falls through level, interpolated in dB (ValueError if never)."""
    below = np.nonzero(np.asarray(db) <= level)[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError(f"the gain does not fall through {level} dB after its first point")
    i = below[0]
    return freqs[i - 1] + (freqs[i] - freqs[i - 1]) * (level - db[i - 1]) / (db[i] - db[i - 1])


def cutoff(k, step=GRID_STEP):
    """-3 dB point against the DC gain (Hz)."""
    return first_fall(*gain_db(k, step=step))


def spread(k, edge):
    """Peak-to-peak gain (dB) from DC to the edge."""
    freqs, db = gain_db(k, top=edge)
    return float(db.max() - db.min())


def ripple_edge(k, ripple_db=RIPPLE_DB, step=GRID_STEP):
    """Highest frequency (Hz) up to which the gain from DC stays within ripple_db peak to peak."""
    freqs, db = gain_db(k, step=step)
    width = np.maximum.accumulate(db) - np.minimum.accumulate(db)
    outside = np.nonzero(width > ripple_db)[0]
    if len(outside) == 0:
        raise ValueError(f"the gain stays within {ripple_db} dB up to {GRID_TOP / 1e3:.0f} kHz")
    i = outside[0]
    # the crossing of the band's floor (or ceiling, on a rise), interpolated between grid points
    if db[i] < db[i - 1]:
        level = np.maximum.accumulate(db)[i - 1] - ripple_db
    else:
        level = np.minimum.accumulate(db)[i - 1] + ripple_db
    return freqs[i - 1] + (freqs[i] - freqs[i - 1]) * (level - db[i - 1]) / (db[i] - db[i - 1])


def extrema(k, edge):
    """Peaks (DC counted) and valleys of the gain from DC to the edge, each as (Hz, dB)."""
    freqs, db = gain_db(k, top=edge)
    peaks, valleys = [(freqs[0], db[0])], []
    for j in range(1, len(db) - 1):
        if db[j] > db[j - 1] and db[j] >= db[j + 1]:
            peaks.append((freqs[j], db[j]))
        elif db[j] < db[j - 1] and db[j] <= db[j + 1]:
            valleys.append((freqs[j], db[j]))
    return peaks, valleys


def measure(k):
    """Ripple edge (Hz), -3 dB point from the DC gain (Hz) and the spread to the edge (dB)."""
    edge = ripple_edge(k)
    return edge, cutoff(k), spread(k, edge)


def symmetric(params):
    return [params[0], params[1], params[2], params[1], params[0]]


def scaled_to_cutoff(ratios, target=F_CUTOFF, step=GRID_STEP):
    """K1 = K5 = s, K2 = K4 = s r2 and K3 = s r3, with s found by secant steps for the -3 dB point.

    The -3 dB point moves almost in proportion to a uniform scale of K.
    """
    base = np.array(symmetric([1.0, ratios[0], ratios[1]]))
    scale = 0.25
    for _ in range(20):
        f3 = cutoff(base * scale, step)
        if abs(f3 - target) < 0.01:
            break
        scale *= target / f3
    else:
        raise ValueError("the -3 dB point did not converge")
    return list(base * scale)


def fit():
    """K1 = K5, K2 = K4 and K3 for the widest passband within RIPPLE_DB peak to peak.

    Every trial is scaled so that its -3 dB point from the DC gain is at 280 kHz. A z^-1
    termination's conductance falls as cos(pi f / fclk), so the sampled response is not exactly
    equiripple, and the target is the ripple edge, pushed out as far as the 0.1 dB allow. The
    edge jumps where a valley leaves the band, so a coarse grid of K2 / K1 and K3 / K1 on a
    250 Hz grid of frequencies finds the right region, and a pattern search on the fine grid
    ends there.
    """
    def edge_of(ratios, step=GRID_STEP):
        try:
            return ripple_edge(scaled_to_cutoff(ratios, step=step), step=step)
        except ValueError:
            return 0.0

    coarse = [(edge_of(np.array([r2, r3]), step=250.0), r2, r3)
              for r2 in np.arange(0.60, 0.951, 0.025) for r3 in np.arange(0.40, 0.851, 0.025)]
    _, r2, r3 = max(coarse)
    ratios = np.array([r2, r3])
    best = edge_of(ratios)
    step = 0.0125
    while step > 2e-5:
        for move in ([step, 0.0], [-step, 0.0], [0.0, step], [0.0, -step]):
            trial = ratios + move
            edge = edge_of(trial)
            if edge > best + 1.0:
                best, ratios = edge, trial
                break
        else:
            step /= 2
    return np.array(scaled_to_cutoff(ratios)[:3])


def lc_state_peaks(ripple_db=RIPPLE_DB):
    """Peak of each LC prototype state over the input current, R = 1, at the ripple edge."""
    g = chebyshev_g(ripple_db)
    peaks = np.zeros(5)
    for w in np.linspace(1e-3, 3.0, 3000):
        s = 1j * w
        # nodal/mesh solve of C1 - L2 - C3 - L4 - C5 between two unit resistors
        m = np.array([
            [s * g[0] + 1, 1, 0, 0, 0],
            [-1, s * g[1], 1, 0, 0],
            [0, -1, s * g[2], 1, 0],
            [0, 0, -1, s * g[3], 1],
            [0, 0, 0, -1, s * g[4] + 1],
        ], dtype=complex)
        x = np.linalg.solve(m, np.array([1, 0, 0, 0, 0], dtype=complex))
        peaks = np.maximum(peaks, np.abs(x))
    return peaks


def clocks_within(a, injection, out_index, gain, tolerance):
    """First clock from which the output of x[n+1] = A x[n] + injection stays within tolerance.

    Clock n carries x[n+1], counted from x[0] = 0, and the tolerance is against the end value.
    """
    x_final = np.linalg.solve(np.eye(len(injection)) - a, injection)
    y_final = gain * x_final[out_index]
    radius = max(abs(np.linalg.eigvals(a)))
    if radius >= 1:
        raise ValueError("the recurrence does not settle")
    # long enough for the slowest mode to fall a factor of 1e9 below the tolerance
    horizon = int(math.ceil(math.log(tolerance * 1e-9 / max(abs(y_final), tolerance)) / math.log(radius))) + 10
    x = np.zeros(len(injection))
    last_outside = -1
    for n in range(horizon):
        x = a @ x + injection
        if abs(gain * x[out_index] - y_final) >= tolerance:
            last_outside = n
    return last_outside + 1


# state index of each cell in state_matrices (a1, a3, a5, b2, b4)
CELL_STATE = {1: 0, 2: 3, 3: 1, 4: 4, 5: 2}


def wait_clocks(k, offset=2.4e-6, tolerance=10e-9):
    """Clocks for an output offset entering at each cell to come within tolerance, by cell.

    The offset is a constant added to that cell's state every clock, scaled so that the
    settled output offset is the given value (4 sigma of the untrimmed offset).
    """
    a, _ = state_matrices(k)
    clocks = {}
    for cell, index in CELL_STATE.items():
        unit = np.zeros(5)
        unit[index] = 1.0
        settled = 2.0 * np.linalg.solve(np.eye(5) - a, unit)[2]
        clocks[cell] = clocks_within(a, unit * offset / abs(settled), 2, 2.0, tolerance)
    return clocks


def steady_states(k, tones, sample_delay):
    """State at clock 0 of the recurrence driven by the tones since long before.

    Each tone (amplitude, frequency) is A sin(2 pi f t), sampled at n T + sample_delay.
    """
    a, b = state_matrices(k)
    period = 1.0 / F_CLOCK
    state = np.zeros(5)
    for amplitude, frequency in tones:
        z = np.exp(2j * np.pi * frequency * period)
        phasor = amplitude * np.exp(2j * np.pi * frequency * sample_delay)
        state += np.imag(np.linalg.solve(z * np.eye(5) - a, b) * phasor)
    return state


def window_bins(k, tones, clocks, window):
    """Rows that take the state error at clock M to the DFT bin of each tone in the output over
    a window (start clock, count), as real and imaginary parts, each over that tone's steady
    amplitude in the bin."""
    start, count = window
    a, _ = state_matrices(k)
    reach = np.linalg.matrix_power(a, start - clocks + 1)
    outputs = []
    for _ in range(count):
        outputs.append(2.0 * reach[2])
        reach = a @ reach
    spectrum = np.fft.rfft(np.eye(count), axis=0) @ np.array(outputs)
    rows = []
    for amplitude, frequency in tones:
        steady = abs(amplitude * response(k, frequency)[0]) * count / 2
        row = spectrum[int(round(frequency * count / F_CLOCK))] / steady
        rows += [row.real, row.imag]
    return np.array(rows)


def start_correction(k, tones, clocks=30, sample_delay=93e-9, scales=np.linspace(0.95, 1.01, 7),
                     weight=1e-5, window=None):
    """Input samples added over the first clocks so that tones started at t = 0 leave no transient.

    From a zero state the tones leave -A^M x_ss(0) at clock M. The correction c drives the
    state by that much over clocks 1 to M - 1, and is zero on clock 0 so that the deck's
    operating point sees no extra input. It is fitted over a spread of uniform K
    scales, with a small weight on its size, because the transistors' K differ from the
    design's by a few percent and an exact cancellation at the design K needs far larger inputs.

    With a window (start clock, count) the fit cancels only what the state error leaves in
    each tone's DFT bin of the output over that window (window_bins). A tone far down the
    stopband reads a small fraction of the state, and this reaches it with a smaller correction.
    """
    size = max(abs(amplitude) for amplitude, _ in tones)
    rows, targets = [], []
    for scale in scales:
        scaled = [value * scale for value in k]
        a, b = state_matrices(scaled)
        readout = np.eye(5) / size if window is None else window_bins(scaled, tones, clocks, window)
        power = np.linalg.matrix_power(a, clocks)
        targets.append(readout @ power @ steady_states(scaled, tones, sample_delay))
        rows.append(readout @ np.column_stack([np.linalg.matrix_power(a, clocks - 1 - n) @ b
                                               for n in range(1, clocks)]) * size)
    rows, targets = np.vstack(rows), np.concatenate(targets)
    fitted = np.linalg.solve(rows.T @ rows + weight * np.eye(clocks - 1), rows.T @ targets)
    return np.concatenate([[0.0], fitted * size])


def sampled_run(k, samples):
    """Output (2 a5) of each clock for the given input samples, from a zero state."""
    a, b = state_matrices(k)
    state = np.zeros(5)
    out = []
    for value in samples:
        state = a @ state + b * value
        out.append(2.0 * state[2])
    return np.array(out)


# tone start corrections for the whole-circuit decks: name, tones (A, Hz)
TONE_STARTS = {
    "tone_start_100k": [(5.6569e-6, 100e3)],
    "tone_start_two_tone": [(1.4142e-6, 100e3), (2.8284e-6, 1e6)],
}

# start fits other than start_correction's defaults
# two_tone's 1 MHz tone reads 63 dB down, so its correction is fitted to the two tones' bins of
# the window from clock 25. With the window from clock 20, a fit to the state over the same 20
# clocks left 1.2 dB at K 0.96. On transistors the cell's own start from the operating point
# still rings in a window from clock 20 (Simulation speed, two_tone's start).
TONE_START_FITS = {
    "tone_start_two_tone": {"clocks": 20, "weight": 3e-3, "window": (25, 50)},
}


def write_tone_start(path, k, starts=None, step_at=150e-9, edge=2e-9, **fit):
    """Subcircuits of PWL current sources, one a deck, holding each correction sample from
    phase 2 of the clock before, so that it is flat while si_int1 samples its input.

    starts maps each subcircuit's name to its tones (TONE_STARTS by default), and fit passes
    the correction's clocks and weight on to start_correction over those of TONE_START_FITS."""
    period = 1.0 / F_CLOCK
    lines = ["* Skalder tone start corrections, generated by model/ladder_design.py; do not edit"]
    for name, tones in (starts or TONE_STARTS).items():
        correction = start_correction(k, tones, **{**TONE_START_FITS.get(name, {}), **fit})
        points = [(0.0, correction[0])]
        for n in range(1, len(correction) + 1):
            level = correction[n] if n < len(correction) else 0.0
            edge_start = (n - 1) * period + step_at
            points += [(edge_start, correction[n - 1]), (edge_start + edge, level)]
        lines.append(f".subckt {name} top bottom")
        lines.append("istart top bottom pwl(")
        lines += [f"+ {time:.4e} {value:.5e}" for time, value in points]
        lines.append("+ )")
        lines.append(f".ends {name}")
    with open(path, "w") as out:
        out.write("\n".join(lines) + "\n")


def write_include(path, k, gains, edge, f3):
    lines = [
        "* Skalder ladder design gains, generated by model/ladder_design.py; do not edit",
        f"* within {RIPPLE_DB} dB peak to peak from DC to {edge / 1e3:.2f} kHz, -3 dB point {f3 / 1e3:.2f} kHz from the DC gain",
    ]
    for i, value in enumerate(k, 1):
        lines.append(f".param ladder_k{i} = {value:.6f}")
    for name, value in gains.items():
        lines.append(f".param {name} = {value:.6f}")
    with open(path, "w") as out:
        out.write("\n".join(lines) + "\n")


# The transistors' constants may sit this much low (the branch budget), and slower constants
# need a longer wait, so the wait is taken there.
WAIT_SCALE = 0.99


def start_wait(k):
    """wait_clocks of each cell at constants WAIT_SCALE of the design's."""
    return wait_clocks([value * WAIT_SCALE for value in k])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--include", default="benches/ladder_design.inc")
    parser.add_argument("--tone-start", default=None, help="also write the tone start corrections")
    parser.add_argument("--wait", action="store_true",
                        help="print the start-up wait for a 2.4 uA offset at each cell and write nothing")
    args = parser.parse_args(argv)

    k = symmetric(fit())
    if args.wait:
        clocks = start_wait(k)
        for cell, count in clocks.items():
            print(f"offset entering si_int{cell}: within 10 nA after {count} clocks at K {WAIT_SCALE:g} of design")
        print(f"wait = {max(clocks.values())} clocks")
        return 0

    edge, f3, spread_edge = measure(k)
    peaks, valleys = extrema(k, edge)
    radius = max(abs(poles(k)))
    gains = {
        "ladder_gain_100k_db": 20 * math.log10(abs(response(k, 100e3)[0])),
        "ladder_gain_1m_db": 20 * math.log10(abs(response(k, 1e6)[0])),
    }
    sampled_peaks = states(k, np.linspace(1.0, F_CLOCK / 2, 5001)).max(axis=0)

    print("K = " + ", ".join(f"{v:.4f}" for v in k))
    print(f"edge = {edge / 1e3:.2f} kHz, spread to the edge = {spread_edge:.4f} dB, "
          f"f3 from DC = {f3 / 1e3:.2f} kHz, pole radius = {radius:.4f}")
    print("peaks (kHz, dB): " + ", ".join(f"{f / 1e3:.1f} {d:+.4f}" for f, d in peaks))
    print("valleys (kHz, dB): " + ", ".join(f"{f / 1e3:.1f} {d:+.4f}" for f, d in valleys))
    for name, value in gains.items():
        print(f"{name} = {value:.4f}")
    print("LC prototype state peaks over input: " + ", ".join(f"{v:.3f}" for v in lc_state_peaks()))
    print("sampled state peaks over input (a1 b2 a3 b4 a5): " + ", ".join(f"{v:.3f}" for v in sampled_peaks))
    print(f"wait = {max(start_wait(k).values())} clocks (--wait)")
    write_include(args.include, k, gains, edge, f3)
    if args.tone_start:
        write_tone_start(args.tone_start, k)
    return 0


if __name__ == "__main__":
    sys.exit(main())
