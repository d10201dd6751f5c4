import argparse
import math
import os

import numpy as np

from summary import load

HERE = os.path.dirname(os.path.abspath(__file__))
FREQUENCY = 5e9
SOURCE = 50.0
VDD = 1.2

# PLAN TARGETS
GM1 = 25e-3            # matching device, Rin near 50 ohm
GM2 = 55e-3            # auxiliary device, output bandwidth
AV1 = 2.7              # first-stage gain magnitude
AV = 3.4               # whole gain magnitude at 5 GHz
GY = 20e-3             # output conductance
CY_FIXED = 250e-15 + 20e-15 + 30e-15  # mixer, wiring, follower source
OTHER_MA = 0.25 + 0.1  # mixer DC load and reference
BLEED_GM_ID = 6.0


def read_table(device, length):
    table = load(os.path.join(HERE, "tables", f"{device}_L{length}.csv"))
    peak = int(np.argmax(table["gm_id"]))
    return {name: values[peak:] for name, values in table.items()}  # strong inversion, gm/ID falling


def at(table, gm_id, column):
    order = np.argsort(table["gm_id"])
    return float(np.interp(gm_id, table["gm_id"][order], table[column][order]))


def conditions(nmos, pmos, gm_id, gm2_share):
    """Plan conditions at one gm/ID of M1 and M2; the bleed supplies the rest of GM2 at gm/ID 6."""
    gm_w, cgs, cgd, cdb = (at(nmos, gm_id, name) * 1e6 for name in ("gm_w", "cgs_w", "cgd_w", "cdb_w"))
    gm_wb, cgsb, cgdb, cdbb = (at(pmos, BLEED_GM_ID, name) * 1e6 for name in ("gm_w", "cgs_w", "cgd_w", "cdb_w"))
    width1 = GM1 / gm_w
    width2 = GM2 * gm2_share / gm_w
    width_bleed = GM2 * (1 - gm2_share) / gm_wb
    current = (GM1 + GM2 * gm2_share) / gm_id
    omega = 2 * math.pi * FREQUENCY

    # input capacitance with the Miller factors
    cin = (width1 * (cgs + cgd * (1 + AV1)) + width2 * (cgs + cgd * (1 + AV))
           + width_bleed * (cgsb + cgdb * (1 + AV)))
    x = omega * cin * SOURCE
    s11 = 10 * math.log10(x * x / (4 + x * x))

    # output bandwidth, with the gate-drain capacitances fed back through the source
    feedback = 1 + GM2 * SOURCE / 2
    cy = CY_FIXED + width2 * (cdb + cgd * feedback) + width_bleed * (cdbb + cgdb * feedback)
    gain = (GM2 + 13e-3 * AV1) / abs(complex(GY, omega * cy))

    power = VDD * (current * 1e3 + OTHER_MA)
    return width1 * 1e6, width2 * 1e6, cin * 1e15, s11, cy * 1e15, gain, power


def main():
    parser = argparse.ArgumentParser(description="Evaluate the sizing conditions at 5 GHz from the gm/ID tables.")
    parser.add_argument("--share", type=float, nargs="+", default=[1.0, 0.6],
                        help="share of gm2 carried by M2, the rest by the bleed")
    args = parser.parse_args()
    nmos = read_table("sg13_lv_nmos", "0.13")
    pmos = read_table("sg13_lv_pmos", "0.13")
    print("share  gm/ID   W1 um   W2 um  Cin fF  S11 dB   CY fF  |Av| 5G  P mW")
    for share in args.share:
        for gm_id in (8, 9, 10, 11, 12):
            w1, w2, cin, s11, cy, gain, power = conditions(nmos, pmos, gm_id, share)
            print(f"{share:5.2f} {gm_id:6.0f} {w1:7.0f} {w2:7.0f} {cin:7.0f} {s11:7.2f} {cy:7.0f} {gain:8.2f} {power:5.1f}")


if __name__ == "__main__":
    main()
