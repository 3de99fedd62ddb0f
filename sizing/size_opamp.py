#!/usr/bin/env python3
"""Widths of the whiga_opamp devices from gm/ID choices and branch currents."""

import argparse
import pathlib
import sys

import numpy as np

# name, device, length, gm/ID at tt, drain current, units, role
# LVT current density depends on width, so MA, MB, MC and the VB3 replica share
# one unit, and the first-stage loads share the unit of the CMFB diode.
DEVICES = [
    ("XMP1/XMP2", "pfet_01v8", 0.5, 15, 20e-6, 1, "input pair, gm1 300 uS"),
    ("XMPB", "pfet_01v8", 1.0, 12, 10e-6, 1, "IBIAS diode, mirror unit"),
    ("XMPT", "pfet_01v8", 1.0, 12, 40e-6, 1, "tail, 4 x IBIAS"),
    ("XMPO1/XMPO2", "pfet_01v8", 1.0, 12, 100e-6, 1, "output loads, 10 x IBIAS: MB and MC leave 50 uA to slew"),
    ("XMPR", "pfet_01v8", 1.0, 12, 10e-6, 1, "replica feed"),
    ("XMPC", "pfet_01v8", 1.0, 12, 10e-6, 1, "CMFB inverting stage, gate on vctl"),
    ("XMPI", "pfet_01v8", 0.5, 15, 10e-6, 1, "replica input device at VCMI"),
    ("XMN1x/XMN2x", "nfet_01v8", 1.4, 5, 20e-6, 2, "first-stage loads, low gm/ID for their noise"),
    ("XMNC", "nfet_01v8", 1.4, 5, 10e-6, 1, "CMFB diode"),
    ("XMAx/XMBx/XMCx", "nfet_01v8_lvt", 0.5, 15, 25e-6, 5, "second stage, one of three per side"),
    ("XMRB", "nfet_01v8_lvt", 0.5, 15, 10e-6, 2, "VB3 replica, two units of MA"),
]

BUDGET = {"tail": 40e-6, "second stage": 200e-6, "IBIAS diode": 10e-6,
          "replica": 10e-6, "CMFB stage": 10e-6}


def load(folder, device, corner, length):
    name = pathlib.Path(folder) / f"{device}_{corner}_l{length:g}.txt"
    if not name.exists():
        sys.exit(f"missing table {name}; run sizing/gmid_tables.py first")
    return np.loadtxt(name)


def at_gmid(table, gmid, column):
    order = np.argsort(table[:, 0])
    return float(np.interp(gmid, table[order, 0], table[order, column]))


def at_density(table, density, column):
    order = np.argsort(table[:, 1])
    return float(np.interp(density, table[order, 1], table[order, column]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default="build/sizing")
    arguments = parser.parse_args()

    print(f"{'device':15s} {'type':14s} {'L':>5s} {'gm/ID':>6s} {'ID uA':>6s} {'W um':>7s} {'units':>5s} {'unit W':>6s} "
          f"{'gm uS':>6s} {'VGS tt':>7s} {'VGS ss':>7s} {'VDSAT ss':>8s}  role")
    widths = {}
    for name, device, length, gmid, current, units, role in DEVICES:
        typical = load(arguments.tables, device, "tt", length)
        slow = load(arguments.tables, device, "ss_cold", length)
        density = at_gmid(typical, gmid, 1)
        width = round(current / density, 2)
        widths[name] = width
        # same width and current at ss_cold
        vgs_slow = at_density(slow, current / width, 2)
        vdsat_slow = at_density(slow, current / width, 4)
        print(f"{name:15s} {device:14s} {length:5.2f} {gmid:6.1f} {current * 1e6:6.1f} {width:7.2f} {units:5d} {width / units:6.2f} "
              f"{gmid * current * 1e6:6.0f} {at_gmid(typical, gmid, 2):7.3f} {vgs_slow:7.3f} "
              f"{vdsat_slow:8.3f}  {role}")

    # input stage headroom at ss_cold, 1.62 V, VCMI 0.2 V
    pair = load(arguments.tables, "pfet_01v8", "ss_cold", 0.5)
    tail = load(arguments.tables, "pfet_01v8", "ss_cold", 1.0)
    vsg = at_density(pair, 20e-6 / widths["XMP1/XMP2"], 2)
    vdsat_tail = at_density(tail, 40e-6 / widths["XMPT"], 4)
    room = 1.62 - 0.2 - vsg
    print(f"\nss_cold: VSG(pair) {vsg:.3f} V, tail VSD {room:.3f} V against VDSAT {vdsat_tail:.3f} V")
    print(f"current at tt: {sum(BUDGET.values()) * 1e6:.0f} uA")
    print("Miller capacitor: 0.69 pF, GBW", f"{300e-6 / (2 * 3.14159 * 0.69e-12) / 1e6:.0f} MHz")
    print("nulling resistor: res_high_po 1.41 x 24 um, about 6.0 kOhm")
    print("hold capacitors: 58 fF on the MA gates, 200 fF on the MB gates")


if __name__ == "__main__":
    main()
