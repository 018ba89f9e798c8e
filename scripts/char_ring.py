#!/usr/bin/env python3
"""Characterise the ring and rail cells: frequency against temperature, rail voltage, currents and trip margin."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from siltagclock import measure, spice, tables  # noqa: E402

TEMPS = [-40, 0, 27, 65, 105]
IRING = 0.5e-6
# A quarter of a reference branch at tt, TRIM 128, as the reference's IRAIL copy gives
IRAIL = 0.125e-6
SETTLE = 4e-6
STOP = 12e-6

# Restorer inputs stand in as one lv NMOS gate on each tap
TAP_LOAD = ("xloadp 0 outp 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u\n"
            "xloadn 0 outn 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u\n")
BIAS_PROBE = "@n.xring.xmmn.nsg13_lv_nmos[ids]"


def includes(wires):
    return "".join(f".include {path}\n" for path in (ROOT / "cells/ring.spice", ROOT / "cells/rail.spice", wires))


def oscillate(corner, temp, source, folder, name, wires, vectors):
    """Run a transient of the ring on the given supply lines; return frequency and averages over whole periods."""
    deck = ("* ring characterisation\n" + spice.header(corner, temp) + includes(wires) + source + TAP_LOAD
            + "xring rail 0 iring outp outn ring\n.ic v(outp)=0\n.options method=gear reltol=1e-4\n"
            + ".control\nset wr_singlescale\n"
            + f"save v(outp) v(rail) {' '.join(vectors)}\ntran 1n {STOP} 0 2n\n"
            + f"wrdata {name}.txt v(outp) v(rail) {' '.join(vectors)}\n.endc\n.end\n")
    spice.run(deck, folder, name)
    data = tables.read_columns(Path(folder) / f"{name}.txt")
    times = [row[0] for row in data]
    columns = [[row[k] for row in data] for k in range(1, len(data[0]))]
    late = [k for k, t in enumerate(times) if t > SETTLE]
    level = sum(columns[1][k] for k in late) / len(late) / 2
    edges = measure.crossings(times, columns[0], level, "rise", SETTLE)
    if len(edges) < 6:
        raise RuntimeError(f"ring did not oscillate in {folder}/{name}")
    first, last = edges[0], edges[-1]
    result = dict(f=(len(edges) - 1) / (last - first), rail=measure.mean_over(times, columns[1], first, last))
    for index, vector in enumerate(vectors):
        result[vector] = measure.mean_over(times, columns[2 + index], first, last)
    return result


def fixed_rail(corner, temp, v_rail, i_ring, folder, name, wires):
    source = f"vrail rail 0 {v_rail:.6f}\niiring 0 iring {i_ring:.6g}\n"
    result = oscillate(corner, temp, source, folder, name, wires, ["i(vrail)", BIAS_PROBE])
    result["i_rail"] = -result.pop("i(vrail)")
    result["i_bias"] = abs(result.pop(BIAS_PROBE))
    return result


def real_rail(corner, temp, vdd, i_rail, folder, name, wires):
    source = (f"vdd vdd 0 {vdd:.4f}\niirail vdd irail {i_rail:.6g}\niiring 0 iring {IRING:.6g}\n"
              "xrail vdd 0 irail rail rail\n")
    result = oscillate(corner, temp, source, folder, name, wires, ["i(vdd)", "v(irail)"])
    result["i_vdd"] = -result.pop("i(vdd)")
    result["gate"] = result.pop("v(irail)")
    return result


def coded_rail(corner, code, folder, wires):
    """Rail and IRING of the whole oscillator (schematic) at a TRIM code, averaged over whole periods."""
    cells = [ROOT / f"cells/{name}.spice" for name in ("ref", "rstring", "ring", "rail", "restorer")] + [wires]
    bits = " ".join(f"t{bit}" for bit in range(7, -1, -1))
    spec = {**spice.CORNERS, **spice.CROSSINGS}[corner]
    source = ("".join(f".include {path}\n" for path in cells) + f".include {ROOT / 'cells/osc.spice'}\n"
              + f"vdd vdd 0 pwl(0 0 1u {spec['vdd']})\nvddd vddd 0 pwl(0 0 1u {spec['vddd']})\n"
              + f"ven en 0 pwl(0 0 2u 0 2.005u {spec['vddd']})\n"
              + "".join(f"vt{bit} t{bit} 0 {spec['vddd'] * ((code >> bit) & 1)}\n" for bit in range(8))
              + f"x1 vdd vddd 0 en {bits} clk osc\n")
    probe = "@n.x1.xcore.xring.xmbn.nsg13_lv_nmos[ids]"
    deck = (f"* ring rail at TRIM {code}\n" + spice.header(corner) + source + ".options method=gear reltol=1e-4\n"
            + ".control\nset wr_singlescale\n"
            + f"save v(x1.outp) v(x1.rail) {probe}\ntran 5n {STOP + 8e-6} 0 5n uic\n"
            + f"wrdata coded.txt v(x1.outp) v(x1.rail) {probe}\n.endc\n.end\n")
    spice.run(deck, folder, f"coded_{code}")
    data = tables.read_columns(Path(folder) / "coded.txt")
    times = [row[0] for row in data]
    tap, rail, bias = ([row[k] for row in data] for k in (1, 2, 3))
    edges = measure.crossings(times, tap, max(rail) / 2, "rise", STOP)
    if len(edges) < 6:
        raise RuntimeError(f"the oscillator did not run at TRIM {code} in {folder}")
    first, last = edges[0], edges[-1]
    return measure.mean_over(times, rail, first, last), abs(measure.mean_over(times, bias, first, last))


def trip(corner, temp, v_rail, folder, wires, i_ring=IRING):
    """Stage 1 input levels at which its NMOS and PMOS carry half of their largest current, output held mid-rail."""
    probe = ["@n.xring.xstage1.xmn.nsg13_lv_nmos[ids]", "@n.xring.xstage1.xmp.nsg13_lv_pmos[ids]"]
    deck = ("* ring trip points\n" + spice.header(corner, temp) + includes(wires)
            + f"vrail rail 0 {v_rail:.6f}\niiring 0 iring {i_ring:.6g}\nvin outp 0 0\nvout outn 0 {v_rail / 2:.6f}\n"
            + "xring rail 0 iring outp outn ring\n"
            + ".control\nset wr_singlescale\nsave " + " ".join(probe) + "\n"
            + f"dc vin 0 {v_rail:.6f} 0.001\nwrdata trip.txt " + " ".join(probe) + "\n.endc\n.end\n")
    spice.run(deck, folder, "trip")
    data = tables.read_columns(Path(folder) / "trip.txt")
    inputs = [row[0] for row in data]
    sink = [abs(row[1]) for row in data]
    source = [-abs(row[2]) for row in data]
    up = measure.crossings(inputs, sink, max(sink) / 2, "rise")
    down = measure.crossings(inputs, source, min(source) / 2, "rise")
    if not up or not down:
        raise RuntimeError(f"no trip point in {folder}")
    return up[0], down[0]


def slope(xs, ys):
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    return sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / sum((x - mean_x) ** 2 for x in xs)


def temperature_figures(prefix, frequencies):
    f27 = frequencies[TEMPS.index(27)]
    for temp, f in zip(TEMPS, frequencies):
        print(f"{prefix}_f_{'m' if temp < 0 else ''}{abs(temp)}c_mhz = {f * 1e-6:.5f}")
    print(f"{prefix}_tc_ppm_per_k = {slope(TEMPS, frequencies) / f27 * 1e6:.0f}")
    print(f"{prefix}_spread_pct = {(max(frequencies) - min(frequencies)) / f27 * 100:.2f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default="build/char_ring")
    parser.add_argument("--corner", default="tt", choices=sorted({**spice.CORNERS, **spice.CROSSINGS}))
    parser.add_argument("--trip-only", action="store_true", help="only the trip margin, on the rail of a single run")
    parser.add_argument("--codes", type=int, nargs="+", help="with --trip-only: the margin at the rail and IRING "
                        "that the whole oscillator gives at these TRIM codes")
    parser.add_argument("--wires", default=str(ROOT / "cells/wireloads.spice"))
    args = parser.parse_args()
    work = Path(args.work) / args.corner
    corner = args.corner
    spec = {**spice.CORNERS, **spice.CROSSINGS}[corner]
    vdd = spec["vdd"]
    wires = Path(args.wires).resolve()
    if not wires.exists():
        parser.error(f"no wire loads at {wires}")

    if args.trip_only and args.codes:
        for code in args.codes:
            v_rail, i_ring = coded_rail(corner, code, work, wires)
            low, high = trip(corner, spec["temp"], v_rail, work, wires, i_ring)
            print(f"v_rail_{code}_v = {v_rail:.4f}")
            print(f"i_ring_{code}_ua = {i_ring * 1e6:.4f}")
            print(f"trip_margin_{code}_v = {high - low:.4f}")
        return
    if args.trip_only:
        run = real_rail(corner, spec["temp"], vdd, IRAIL, work, "rail_trip", wires)
        low, high = trip(corner, spec["temp"], run["rail"], work, wires)
        print(f"v_rail_v = {run['rail']:.4f}")
        print(f"trip_vin_n_v = {low:.4f}")
        print(f"trip_vin_p_v = {high:.4f}")
        print(f"trip_margin_v = {high - low:.4f}")
        return

    # REAL RAIL AGAINST TEMPERATURE
    railed = [real_rail(corner, temp, vdd, IRAIL, work, f"rail_t{index}", wires) for index, temp in enumerate(TEMPS)]
    nominal = railed[TEMPS.index(27)]
    v_fixed = nominal["rail"]

    # FIXED RAIL AND IRING AGAINST TEMPERATURE
    fixed = [fixed_rail(corner, temp, v_fixed, IRING, work, f"fixed_t{index}", wires) for index, temp in enumerate(TEMPS)]
    print(f"v_rail_fixed_v = {v_fixed:.4f}")
    temperature_figures("fixed", [run["f"] for run in fixed])

    # RING SENSITIVITIES AT 27 C
    center = fixed[TEMPS.index(27)]
    upper = fixed_rail(corner, 27, v_fixed + 0.02, IRING, work, "fixed_vp", wires)
    lower = fixed_rail(corner, 27, v_fixed - 0.02, IRING, work, "fixed_vm", wires)
    more = fixed_rail(corner, 27, v_fixed, IRING * 1.1, work, "fixed_ip", wires)
    print(f"dlnf_dvrail_per_v = {(upper['f'] - lower['f']) / 0.04 / center['f']:.3f}")
    print(f"dlnf_dlniring = {(more['f'] / center['f'] - 1) / 0.1:.3f}")

    temperature_figures("railed", [run["f"] for run in railed])

    # RAIL VOLTAGE
    for temp, run in zip(TEMPS, railed):
        print(f"v_rail_{'m' if temp < 0 else ''}{abs(temp)}c_v = {run['rail']:.4f}")
    print(f"v_rail_tc_mv_per_k = {slope(TEMPS, [run['rail'] for run in railed]) * 1e3:.3f}")
    supplies = {}
    for supply in (2.1, 2.3, 2.5):
        supplies[supply] = nominal if supply == vdd else real_rail(corner, 27, supply, IRAIL, work, f"rail_vdd{supply}", wires)
    rails = [run["rail"] for run in supplies.values()]
    print(f"v_rail_vdd_spread_mv = {(max(rails) - min(rails)) * 1e3:.2f}")
    frequencies = [run["f"] for run in supplies.values()]
    print(f"railed_vdd_spread_pct = {(max(frequencies) - min(frequencies)) / nominal['f'] * 100:.3f}")
    stronger = real_rail(corner, 27, vdd, IRAIL * 1.1, work, "rail_ip", wires)
    print(f"dvrail_dirail_mv_per_pct = {(stronger['rail'] - v_fixed) * 1e3 / 10:.3f}")
    print(f"dlnf_dlnirail = {(stronger['f'] / nominal['f'] - 1) / 0.1:.3f}")

    # FOLLOWER GATE AGAINST THE IRAIL MIRROR
    for temp, run in zip(TEMPS, railed):
        print(f"v_gate_{'m' if temp < 0 else ''}{abs(temp)}c_v = {run['gate']:.4f}")
    print(f"gate_headroom_2v1_v = {2.1 - max(run['gate'] for run in railed):.4f}")

    # CURRENTS AT 27 C
    print(f"i_ring_ua = {(center['i_rail'] - center['i_bias']) * 1e6:.4f}")
    print(f"i_bias_iring_ua = {IRING * 1e6:.4f}")
    print(f"i_bias_pmos_ua = {center['i_bias'] * 1e6:.4f}")
    print(f"i_rail_stack_ua = {IRAIL * 1e6:.4f}")
    print(f"i_follower_ua = {(nominal['i_vdd'] - IRAIL) * 1e6:.4f}")
    print(f"i_vdd_ua = {nominal['i_vdd'] * 1e6:.4f}")

    # TRIP MARGIN AT THE CORNER TEMPERATURE
    temp = spec["temp"]
    v_rail = railed[TEMPS.index(temp)]["rail"] if temp in TEMPS else v_fixed
    low, high = trip(corner, temp, v_rail, work, wires)
    print(f"trip_vin_n_v = {low:.4f}")
    print(f"trip_vin_p_v = {high:.4f}")
    print(f"trip_margin_v = {high - low:.4f}")


if __name__ == "__main__":
    main()
