#!/usr/bin/env python3
"""Sampled-data design of the Skalder ladder.

Fits the integrator constants K1 to K5 of the five-pole LDI ladder, with the
phasing of the switched-current cells and z^-1 terminations, to a 0.1 dB
Chebyshev passband and a 280 kHz -3 dB point at a 5 MHz clock. Writes
benches/ladder_design.inc, which the benches compare against.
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
    out = []
    for f in np.atleast_1d(freqs):
        z = np.exp(2j * np.pi * f / F_CLOCK)
        x = np.linalg.solve(z * np.eye(5) - a, b)
        # a5 of clock n against u of clock n: the update above gives a5[n] at index n+1
        out.append(gain * x[2] * z)
    return np.array(out)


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


def measure(k):
    """Ripple (dB), -3 dB frequency (Hz) and spread of the passband peaks (dB)."""
    freqs = np.linspace(1.0, 600e3, 12001)
    db = 20 * np.log10(np.abs(response(k, freqs)))
    peak = db.max()
    below = np.nonzero(db < peak - 3.0)[0]
    if len(below) == 0:
        raise ValueError("no -3 dB point below 600 kHz")
    i = below[0]
    f3 = freqs[i - 1] + (freqs[i] - freqs[i - 1]) * (db[i - 1] - (peak - 3.0)) / (db[i - 1] - db[i])
    passband = db[:i]
    inner = range(1, len(passband) - 1)
    maxima = [passband[0]] + [passband[j] for j in inner
                              if passband[j] >= passband[j - 1] and passband[j] > passband[j + 1]]
    minima = [passband[j] for j in inner
              if passband[j] <= passband[j - 1] and passband[j] < passband[j + 1]]
    ripple = peak - min(minima) if minima else 0.0
    return ripple, f3, max(maxima) - min(maxima)


def symmetric(params):
    return [params[0], params[1], params[2], params[1], params[0]]


def fit():
    """Damped Newton steps on K1 = K5, K2 = K4 and K3.

    The targets are 0.1 dB of ripple, a 280 kHz -3 dB point and passband
    peaks of equal height (equiripple). The start is the LC prototype at the
    ripple edge, K = omega T / g.
    """
    omega_t = 2 * math.pi * F_CUTOFF / F_CLOCK * 246.8 / 280.0
    params = np.array(symmetric([omega_t / g for g in chebyshev_g(RIPPLE_DB)])[:3])
    for _ in range(60):
        ripple, f3, spread = measure(symmetric(params))
        error = np.array([ripple - RIPPLE_DB, (f3 - F_CUTOFF) / 1e3, spread])
        if max(abs(error)) < 2e-4:
            return params
        jac = np.zeros((3, 3))
        for j in range(3):
            trial = params.copy()
            trial[j] += 1e-4
            jac[:, j] = (np.array(measure(symmetric(trial))) - [ripple, f3, spread]) / 1e-4
            jac[1, j] /= 1e3
        params = params - 0.7 * np.linalg.solve(jac, error)
    raise RuntimeError("fit did not converge")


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


def write_include(path, k, gains, ripple, f3):
    lines = [
        "* Skalder ladder design gains, generated by model/ladder_design.py; do not edit",
        f"* fitted ripple {ripple:.4f} dB, -3 dB point {f3 / 1e3:.2f} kHz",
    ]
    for i, value in enumerate(k, 1):
        lines.append(f".param ladder_k{i} = {value:.6f}")
    for name, value in gains.items():
        lines.append(f".param {name} = {value:.6f}")
    with open(path, "w") as out:
        out.write("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--include", default="benches/ladder_design.inc")
    args = parser.parse_args(argv)

    k = symmetric(fit())
    ripple, f3, spread = measure(k)
    radius = max(abs(poles(k)))
    gains = {
        "ladder_gain_100k_db": 20 * math.log10(abs(response(k, 100e3)[0])),
        "ladder_gain_1m_db": 20 * math.log10(abs(response(k, 1e6)[0])),
    }
    sampled_peaks = states(k, np.linspace(1.0, F_CLOCK / 2, 5001)).max(axis=0)

    print("K = " + ", ".join(f"{v:.4f}" for v in k))
    print(f"ripple = {ripple:.4f} dB, peak spread = {spread:.5f} dB, f3 = {f3 / 1e3:.2f} kHz, pole radius = {radius:.4f}")
    for name, value in gains.items():
        print(f"{name} = {value:.4f}")
    print("LC prototype state peaks over input: " + ", ".join(f"{v:.3f}" for v in lc_state_peaks()))
    print("sampled state peaks over input (a1 b2 a3 b4 a5): " + ", ".join(f"{v:.3f}" for v in sampled_peaks))
    write_include(args.include, k, gains, ripple, f3)
    return 0


if __name__ == "__main__":
    sys.exit(main())
