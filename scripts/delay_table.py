#!/usr/bin/env python3
"""Build the starved lv inverter delay tables from ngspice runs of a five-stage ring with the kit's models."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from siltagclock import measure, spice, tables  # noqa: E402

STAGES = 5

# Starving and bias devices as in cells/ring.spice: (W um, L um, copies)
STARVE_N = (0.5, 5.0, 5)
STARVE_P = (0.45, 2.0, 5)
MIRROR_N = (0.5, 5.0, 1)
DIODE_P = (0.45, 2.0, 1)
INVERTER_W = (2.0, 3.0)  # NMOS, PMOS
DEVICE_LOAD_FF = 15.0  # only sizes the run length

# Nominal point and the sweeps around it
NOMINAL = dict(i_ua=0.5, cmim_ff=20.0, v_rail=0.88, l_um=0.5)
SWEEPS = dict(i_ua=[0.25, 0.5, 1.0], cmim_ff=[10.0, 20.0, 40.0], v_rail=[0.8, 0.88, 0.96, 1.04], l_um=[0.5, 1.0, 2.0])
CORNER_POINTS = dict(v_rail=[0.8, 0.88, 0.96, 1.04], l_um=[0.5, 1.0])


def mos(name, drain, gate, source, bulk, device, width, length, copies=1):
    """One kit MOSFET line with its junction areas written out."""
    extension = 0.34
    area = width * extension
    perimeter = 2 * (width + extension)
    return (f"{name} {drain} {gate} {source} {bulk} {device} w={width:g}u l={length:g}u ng=1 m={copies} "
            f"as={area:.4g}p ad={area:.4g}p ps={perimeter:.4g}u pd={perimeter:.4g}u\n")


def cmim_side(cmim_ff):
    """Side in um of a square cap_cmim of cmim_ff (1.5 fF/um2 and 0.04 fF/um of edge)."""
    return (-0.16 + (0.16 ** 2 + 6.0 * cmim_ff) ** 0.5) / 3.0


def circuit(point):
    """Bias branch and five starved stages on an ideal rail, as the ring cell builds them."""
    lines = "vrail rail 0 {:g}\nibias 0 biasn {:g}u\n".format(point["v_rail"], point["i_ua"])
    lines += mos("xmdn", "biasn", "biasn", "0", "0", "sg13_lv_nmos", *STARVE_N)
    lines += mos("xmmn", "biasp", "biasn", "0", "0", "sg13_lv_nmos", *MIRROR_N)
    lines += mos("xmdp", "biasp", "biasp", "rail", "rail", "sg13_lv_pmos", *DIODE_P)
    side = cmim_side(point["cmim_ff"])
    for k in range(STAGES):
        node_in, node_out = f"n{k}", f"n{(k + 1) % STAGES}"
        lines += mos(f"xmsp{k}", f"sp{k}", "biasp", "rail", "rail", "sg13_lv_pmos", *STARVE_P)
        lines += mos(f"xmip{k}", node_out, node_in, f"sp{k}", "rail", "sg13_lv_pmos", INVERTER_W[1], point["l_um"])
        lines += mos(f"xmin{k}", node_out, node_in, f"sn{k}", "0", "sg13_lv_nmos", INVERTER_W[0], point["l_um"])
        lines += mos(f"xmsn{k}", f"sn{k}", "biasn", "0", "0", "sg13_lv_nmos", *STARVE_N)
        lines += f"xc{k} {node_out} 0 cap_cmim w={side:.3f}u l={side:.3f}u\n"
    return lines


def ring_run(point, corner, temp, folder, name):
    """Period, rise and fall delays per stage and rail current of the ring at one point."""
    estimate = 2 * STAGES * (point["cmim_ff"] + DEVICE_LOAD_FF) * 1e-15 * point["v_rail"] / (point["i_ua"] * 1e-6)
    stop = 12 * estimate
    nodes = " ".join(f"v(n{k})" for k in range(STAGES))
    deck = ("* starved ring delay point\n" + spice.header(corner, temp) + circuit(point)
            + ".ic v(n0)=0\n.options method=gear reltol=1e-4\n"
            + ".control\nset wr_singlescale\n"
            + f"save {nodes} i(vrail)\ntran {estimate / 500:.4g} {stop:.4g} 0 {estimate / 300:.4g}\n"
            + f"wrdata {name}.txt {nodes} i(vrail)\n.endc\n.end\n")
    spice.run(deck, folder, name)
    data = tables.read_columns(Path(folder) / f"{name}.txt")
    times = [row[0] for row in data]
    waves = [[row[1 + k] for row in data] for k in range(STAGES)]
    supply = [-row[1 + STAGES] for row in data]
    level = point["v_rail"] / 2
    start = stop / 3
    rises = [measure.crossings(times, wave, level, "rise", start) for wave in waves]
    falls = [measure.crossings(times, wave, level, "fall", start) for wave in waves]
    if len(rises[0]) < 4:
        raise RuntimeError(f"ring did not oscillate in {folder}/{name}")
    first, last = rises[0][0], rises[0][-1]
    period = (last - first) / (len(rises[0]) - 1)

    low_to_high, high_to_low = [], []
    for k in range(STAGES):
        after = (k + 1) % STAGES
        for t in falls[k]:
            later = [u for u in rises[after] if u > t]
            if later and t < last:
                low_to_high.append(later[0] - t)
        for t in rises[k]:
            later = [u for u in falls[after] if u > t]
            if later and t < last:
                high_to_low.append(later[0] - t)

    charge = 0.0
    for k in range(1, len(times)):
        if first <= times[k - 1] and times[k] <= last:
            charge += 0.5 * (supply[k] + supply[k - 1]) * (times[k] - times[k - 1])
    return dict(t_plh_ns=sum(low_to_high) / len(low_to_high) * 1e9, t_phl_ns=sum(high_to_low) / len(high_to_low) * 1e9,
                delay_ns=period / (2 * STAGES) * 1e9, f_mhz=1e-6 / period, i_rail_ua=charge / (last - first) * 1e6)


def trip_run(point, corner, temp, folder, name):
    """Input levels at which the inverter NMOS and PMOS of one stage carry half the starving current."""
    half = point["v_rail"] / 2
    probe = ["@n.xmin0.nsg13_lv_nmos[ids]", "@n.xmip0.nsg13_lv_pmos[ids]"]
    deck = ("* starved stage trip points\n" + spice.header(corner, temp)
            + f"vrail rail 0 {point['v_rail']:g}\nibias 0 biasn {point['i_ua']:g}u\nvin n0 0 0\nvout n1 0 {half:g}\n"
            + mos("xmdn", "biasn", "biasn", "0", "0", "sg13_lv_nmos", *STARVE_N)
            + mos("xmmn", "biasp", "biasn", "0", "0", "sg13_lv_nmos", *MIRROR_N)
            + mos("xmdp", "biasp", "biasp", "rail", "rail", "sg13_lv_pmos", *DIODE_P)
            + mos("xmsp0", "sp0", "biasp", "rail", "rail", "sg13_lv_pmos", *STARVE_P)
            + mos("xmip0", "n1", "n0", "sp0", "rail", "sg13_lv_pmos", INVERTER_W[1], point["l_um"])
            + mos("xmin0", "n1", "n0", "sn0", "0", "sg13_lv_nmos", INVERTER_W[0], point["l_um"])
            + mos("xmsn0", "sn0", "biasn", "0", "0", "sg13_lv_nmos", *STARVE_N)
            + ".control\nset wr_singlescale\nsave " + " ".join(probe) + "\n"
            + f"dc vin 0 {point['v_rail']:g} 0.002\nwrdata {name}.txt " + " ".join(probe) + "\n.endc\n.end\n")
    spice.run(deck, folder, name)
    data = tables.read_columns(Path(folder) / f"{name}.txt")
    inputs = [row[0] for row in data]
    sink = [abs(row[1]) for row in data]
    source = [abs(row[2]) for row in data]
    up = measure.crossings(inputs, sink, max(sink) / 2, "rise")
    down = measure.crossings(inputs, source, max(source) / 2, "fall")
    if not up or not down:
        raise RuntimeError(f"no trip point in {folder}/{name}")
    return dict(vin_n_v=up[0], vin_p_v=down[-1], overlap_v=down[-1] - up[0])


def points_of(sweeps):
    seen, result = set(), []
    for key, values in sweeps.items():
        for value in values:
            point = dict(NOMINAL, **{key: value})
            label = tuple(point.values())
            if label not in seen:
                seen.add(label)
                result.append(point)
    return result


def grid_of(sweeps):
    result = [dict(NOMINAL)]
    for key, values in sweeps.items():
        result = [dict(point, **{key: value}) for point in result for value in values]
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="tables")
    parser.add_argument("--work", default="build/delay")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    plans = {
        "tt": [("tt", temp, point) for temp in (-40, 27, 105) for point in points_of(SWEEPS)],
        "ss_cold": [("ss_cold", spice.CORNERS["ss_cold"]["temp"], point) for point in grid_of(CORNER_POINTS)],
        "ff_hot": [("ff_hot", spice.CORNERS["ff_hot"]["temp"], point) for point in grid_of(CORNER_POINTS)],
    }
    for table, plan in plans.items():
        rows = []
        for index, (corner, temp, point) in enumerate(plan):
            folder = Path(args.work) / table
            row = dict(corner=corner, temp=temp, **point)
            row.update(ring_run(point, corner, temp, folder, f"ring{index}"))
            row.update(trip_run(point, corner, temp, folder, f"trip{index}"))
            rows.append(row)
        tables.write(out / f"delay_{table}.csv", rows, "scripts/delay_table.py")


if __name__ == "__main__":
    main()
