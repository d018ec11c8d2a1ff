#!/usr/bin/env python3
"""Sizing arithmetic of the five integrator cells, printed as a table.

The cells in cells/si_int*.spice are hand-written from these numbers. The
storage capacitors follow the minimum-settling-time condition of Zele and
Allstot (Low-Voltage Fully Differential Switched-Current Filters, section III),
C = 4 k^2 (gm_M / gm_C) C_X with k = 0.91, less the capacitance already on the
storage gate (the gate itself, Y with its CMFB caps, and the branch copies on
device 2).
"""

import math

# storage bias (uA), ladder constant, cascode current (uA), branches out
BIAS = {1: 26, 2: 33, 3: 35, 4: 22, 5: 17}
K = {1: 0.2937, 2: 0.2329, 3: 0.1437, 4: 0.2329, 5: 0.2937}
CASCODE = {1: 20, 2: 8, 3: 8, 4: 8, 5: 8}
COPIES = {1: 2, 2: 2, 3: 2, 4: 2, 5: 4}   # si_int5: branch, termination, output at 2 K5

# fold-node capacitance on the input phase and on the other phase (F)
FOLD_IN = {1: 0.8e-12, 2: 0.18e-12, 3: 0.18e-12, 4: 0.18e-12, 5: 0.18e-12}
FOLD_OTHER = {1: 0.8e-12, 2: 0.17e-12, 3: 0.17e-12, 4: 0.17e-12, 5: 0.17e-12}

GM_OVER_I_STORE = 19.0      # 1/V, storage pfet at L=2 from its operating point
GM_OVER_I_CASCODE = 20.0    # 1/V, lvt cascode at L=0.5
GATE_PER_UM = 10.6e-15      # F/um, storage pfet at L=2
Y_LOAD = 0.3e-12            # CMFB sense cap and switches on Y
MIM_PER_UM2 = 2e-15
STORE_DENSITY = 0.25        # uA/um at L=2 (0.5 uA/sq)
SINK_DENSITY = 4.0          # uA/um at L=0.5, the vbs reference's density
BRANCH_SINK_DENSITY = 0.5   # uA/um at L=4 (2 uA/sq)
MST_K = 0.91


def cell(n):
    bias, k, cascode = BIAS[n], K[n], CASCODE[n]
    store_w = bias / STORE_DENSITY
    gm_store = GM_OVER_I_STORE * bias * 1e-6
    gm_cascode = GM_OVER_I_CASCODE * cascode * 1e-6
    gate = GATE_PER_UM * store_w
    copies = GATE_PER_UM * k * store_w * COPIES[n]
    c_in = 4 * MST_K ** 2 * gm_store / gm_cascode * FOLD_IN[n]
    c_other = 4 * MST_K ** 2 * gm_store / gm_cascode * FOLD_OTHER[n]
    mim_in = max(c_in - gate - Y_LOAD, 0.1e-12)
    mim_other = max(c_other - gate - copies - Y_LOAD, 0.1e-12)
    sink = 2 * bias + cascode
    return {
        "cell": f"si_int{n}",
        "K": k,
        "bias_uA": bias,
        "store_w": store_w,
        "cascode_uA": cascode,
        "sink_uA": sink,
        "sink_w": sink / SINK_DENSITY,
        "copy_w": k * store_w,
        "branch_bias_uA": k * bias,
        "branch_sink_w": k * bias / BRANCH_SINK_DENSITY,
        "c_in_pF": c_in * 1e12,
        "c_other_pF": c_other * 1e12,
        "mim_in_side": math.sqrt(mim_in / MIM_PER_UM2),
        "mim_other_side": math.sqrt(mim_other / MIM_PER_UM2),
    }


def main():
    rows = [cell(n) for n in range(1, 6)]
    columns = list(rows[0])
    print(" ".join(f"{c:>14}" for c in columns))
    for row in rows:
        print(" ".join(f"{row[c]:>14}" if isinstance(row[c], str) else f"{row[c]:>14.4g}" for c in columns))


if __name__ == "__main__":
    main()
