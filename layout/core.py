#!/usr/bin/env python3
"""Draw the core (ring, reference and resistor string side by side) and write its GDS."""

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))

import kit  # noqa: E402
import ref  # noqa: E402
import ring  # noqa: E402
import rstring  # noqa: E402

GAP = 4.0  # between blocks, for the IRING and RT jogs
CHANNEL = 6.0  # above the tallest block, for the VSS bus and the port ends
WIRE = 1.0  # Metal3 and Metal4 width of the top-level wires
PORTS = ["VDD", "VSS", "EN", "TRIM7", "TRIM6", "TRIM5", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0",
         "IRAIL", "RAIL", "OUTP", "OUTN"]


def shifted(ports, dx):
    return {name: (layer, (x0 + dx, y0, x1 + dx, y1)) for name, (layer, (x0, y0, x1, y1)) in ports.items()}


def jog(cell, start, end, x):
    """Metal3 from the right edge of port `start` to the left edge of port `end`, turning at x in the gap."""
    _, (sx0, sy0, sx1, sy1) = start
    _, (ex0, ey0, ex1, ey1) = end
    y_start, y_end = (sy0 + sy1) / 2, (ey0 + ey1) / 2
    kit.rect(cell, "metal3", sx0, y_start - WIRE / 2, x + WIRE / 2, y_start + WIRE / 2)
    kit.rect(cell, "metal3", x - WIRE / 2, min(y_start, y_end) - WIRE / 2, x + WIRE / 2, max(y_start, y_end) + WIRE / 2)
    kit.rect(cell, "metal3", x - WIRE / 2, y_end - WIRE / 2, ex1, y_end + WIRE / 2)


def draw():
    core = gdstk.Cell("core")

    # BLOCKS
    x, blocks = 0.0, []
    for module in (ring, ref, rstring):
        cell, ports = module.draw()
        (left, bottom), (right, _) = cell.bounding_box()
        kit.place(core, cell, x - left, -bottom)
        blocks.append(shifted(ports, x - left))
        x += right - left + GAP
    ring_ports, ref_ports, string_ports = blocks
    top = max(y1 for ports in blocks for _, (_, _, _, y1) in ports.values())

    # IRING AND RT
    jog(core, ring_ports["IRING"], ref_ports["IRING"], ring_ports["IRING"][1][2] + GAP / 2)
    jog(core, ref_ports["RT"], string_ports["RT"], ref_ports["RT"][1][2] + GAP / 2)

    # PORT ENDS
    # Every top-edge port runs up on Metal3 to the core's top edge. The VSS ends stop at a Metal4 bus.
    edge = top + CHANNEL
    bus = top + CHANNEL / 2
    vss = []
    for ports in blocks:
        for name, (layer, (x0, y0, x1, y1)) in ports.items():
            if name in ("IRING", "RT"):
                continue
            centre = (x0 + x1) / 2
            if name == "VSS":
                kit.rect(core, "metal3", x0, y1 - 0.1, x1, bus + WIRE / 2)
                kit.via(core, centre, bus, "metal3", "metal4", rows=2, columns=2)
                vss.append(centre)
                continue
            kit.rect(core, "metal3", x0, y1 - 0.1, x1, edge)
            kit.label(core, "metal3", name, centre, edge - 0.5)
    kit.rect(core, "metal4", min(vss) - WIRE, bus - WIRE / 2, max(vss) + WIRE, bus + WIRE / 2)
    kit.rect(core, "metal4", max(vss) - WIRE, bus - WIRE / 2, max(vss) + WIRE, edge)
    kit.label(core, "metal4", "VSS", max(vss), edge - 0.5)
    return core


def main():
    path = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds")
    path.parent.mkdir(parents=True, exist_ok=True)
    core = draw()
    library = gdstk.Library("core")
    library.add(core, *core.dependencies(True))
    library.write_gds(str(path))
    (left, bottom), (right, top) = core.bounding_box()
    print(f"{path}: {right - left:.2f} x {top - bottom:.2f} um, {(right - left) * (top - bottom):.0f} um2")


if __name__ == "__main__":
    main()
