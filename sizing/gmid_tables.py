#!/usr/bin/env python3
"""gm/ID tables of nfet_01v8 and pfet_01v8 from ngspice DC sweeps."""

import argparse
import os
import pathlib
import subprocess
import sys
import tempfile

import numpy as np

CORNERS = {
    "tt": ("tt", 1.8, 27.0),
    "ss_cold": ("ss", 1.62, -40.0),
    "ff_hot": ("ff", 1.98, 85.0),
}
LENGTHS = [0.15, 0.25, 0.35, 0.5, 1.0, 1.4, 2.0]
WIDTH = 5.0
DEVICES = ["nfet_01v8", "nfet_01v8_lvt", "pfet_01v8"]
COLUMNS = ["vgs", "id", "gm", "gds", "vdsat", "vth", "cgg"]


def deck(process, vdd, temp, device, lengths, outfile):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lib = f"{pdk}/sky130A/libs.tech/combined/sky130.lib.spice"
    nmos = device.startswith("n")
    area = WIDTH * 0.29
    perimeter = 2 * (WIDTH + 0.29)
    lines = [f"gm/ID sweep {device} {process}", f".lib {lib} {process}",
             f".temp {temp}"]

    # devices at vds = vdd/2, source and bulk at the rail
    for index, length in enumerate(lengths):
        if nmos:
            nodes = f"d{index} g 0 0"
        else:
            nodes = f"d{index} g s s"
        lines.append(f"XM{index} {nodes} sky130_fd_pr__{device} W={WIDTH} L={length} "
                     f"ad={area:.3f} as={area:.3f} pd={perimeter:.3f} ps={perimeter:.3f}")
        drain = vdd / 2
        lines.append(f"vd{index} d{index} 0 {drain}")
    lines.append(f"vs s 0 {vdd}")
    lines.append("vg g 0 0")

    vectors = []
    for index in range(len(lengths)):
        model = f"@m.xm{index}.msky130_fd_pr__{device}"
        vectors += [f"{model}[{name}]" for name in COLUMNS[1:]]
    if nmos:
        sweep = f"dc vg 0 {vdd} 0.005"
    else:
        sweep = f"dc vg {vdd} 0 -0.005"
    lines += [".control", "set num_threads=1", "set wr_singlescale",
              "save " + " ".join(vectors), sweep,
              f"wrdata {outfile} " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(corner, device, workdir):
    process, vdd, temp = CORNERS[corner]
    outfile = pathlib.Path(workdir) / f"{device}_{corner}.dat"
    text = deck(process, vdd, temp, device, LENGTHS, outfile)
    deckfile = pathlib.Path(workdir) / f"{device}_{corner}.sp"
    deckfile.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deckfile)], capture_output=True, text=True)
    if result.returncode != 0 or not outfile.exists():
        sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
        raise RuntimeError(f"ngspice failed for {device} at {corner}")
    data = np.loadtxt(outfile)
    gate = data[:, 0]
    vgs = gate if device.startswith("n") else vdd - gate
    width = len(COLUMNS) - 1
    tables = {}
    for index, length in enumerate(LENGTHS):
        block = data[:, 1 + index * width: 1 + (index + 1) * width]
        values = np.column_stack([vgs, np.abs(block)])
        tables[length] = values
    return tables


def table(values):
    """Rows of gm/ID, ID/W, VGS, gds/ID, vdsat, gm/gds, cgg/W, from weak to strong inversion."""
    vgs, current, gm, gds, vdsat, vth, cgg = values.T
    keep = current > 1e-12
    gmid = gm[keep] / current[keep]
    rows = np.column_stack([gmid, current[keep] / WIDTH, vgs[keep], gds[keep] / current[keep],
                            vdsat[keep], gm[keep] / gds[keep], cgg[keep] / WIDTH])
    # strong-inversion branch only: from the peak of gm/ID upward in VGS
    peak = int(np.argmax(rows[:, 0]))
    return rows[peak:]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/sizing")
    parser.add_argument("--corners", nargs="*", default=list(CORNERS))
    arguments = parser.parse_args()
    out = pathlib.Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)

    header = "gm_id_per_v id_per_w_a_per_um vgs_v gds_per_id_per_v vdsat_v intrinsic_gain cgg_f_per_um"
    with tempfile.TemporaryDirectory() as workdir:
        for corner in arguments.corners:
            for device in DEVICES:
                tables = sweep(corner, device, workdir)
                for length, values in tables.items():
                    name = out / f"{device}_{corner}_l{length:g}.txt"
                    np.savetxt(name, table(values), header=header, fmt="%.6e")
                print(f"{device} {corner}: {len(tables)} lengths written to {out}")


if __name__ == "__main__":
    main()
