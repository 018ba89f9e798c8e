#!/usr/bin/env python3
"""Build the gm/ID sizing tables of the four MOS devices from ngspice sweeps with the kit's models."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from siltagclock import spice, tables  # noqa: E402

DEVICES = {
    # name: (polarity, VDS magnitude, VGS top, lengths in um)
    "sg13_lv_nmos": (1, 0.6, 1.2, [0.13, 0.5, 1, 2, 5, 10]),
    "sg13_lv_pmos": (-1, 0.6, 1.2, [0.13, 0.5, 1, 2, 5, 10]),
    "sg13_hv_nmos": (1, 1.0, 2.5, [0.45, 1, 2, 5, 10, 20]),
    "sg13_hv_pmos": (-1, 1.0, 2.5, [0.4, 1, 2, 5, 10, 20]),
}
WIDTH = 10e-6
VARS = ["ids", "gm", "gds", "vth", "cgg"]


def sweep(device, corner, temp, folder):
    sign, vds, top, lengths = DEVICES[device]
    prefix = "n" if device.endswith("nmos") else "p"
    rows = []
    for length in lengths:
        probe = [f"@n.xm1.n{device}[{name}]" for name in VARS]
        deck = (f"* gm/ID sweep {device} L={length}u\n" + spice.header(corner, temp)
                + f"vd d 0 {sign * vds}\nvg g 0 0\n"
                + f"xm1 d g 0 0 {device} w={WIDTH} l={length}u ng=1 as={WIDTH * 0.34e-6} ad={WIDTH * 0.34e-6} "
                + f"ps={2 * (WIDTH + 0.34e-6)} pd={2 * (WIDTH + 0.34e-6)}\n"
                + ".control\nsave " + " ".join(probe) + "\n"
                + f"dc vg 0 {sign * top} {sign * 0.01}\n"
                + "wrdata sweep.txt " + " ".join(probe) + "\n.endc\n.end\n")
        spice.run(deck, folder, f"{prefix}_{length}")
        data = [list(map(float, line.split())) for line in (Path(folder) / "sweep.txt").read_text().splitlines() if line.strip()]
        for row in data:
            vgs = abs(row[0])
            ids, gm, gds, vth, cgg = (abs(row[2 * k + 1]) for k in range(5))
            if ids <= 0:
                continue
            rows.append(dict(device=device, corner=corner, temp=temp, l_um=length, vgs=round(vgs, 4),
                             id_w=ids / WIDTH * 1e-6, gm_id=gm / ids, gm_gds=gm / gds if gds > 0 else float("inf"),
                             vth=vth, cgg_w=cgg / WIDTH * 1e-6))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="tables")
    parser.add_argument("--work", default="build/gmid")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for device in DEVICES:
        rows = []
        for corner, temp in (("tt", -40), ("tt", 27), ("tt", 105), ("ss_cold", None), ("ff_hot", None)):
            rows += sweep(device, corner, temp if temp is not None else spice.CORNERS[corner]["temp"], Path(args.work) / device)
        tables.write(out / f"gmid_{device}.csv", rows, "scripts/gmid.py")


if __name__ == "__main__":
    main()
