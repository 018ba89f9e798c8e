#!/usr/bin/env python3
"""Characterise the current reference at tt: temperature, supply and trim code."""

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from siltagclock import spice  # noqa: E402

CORNER = "tt"
TEMPERATURES = (-40, 105, 5)
RSIL_TC1 = 3100e-6  # kit model of rsil
RSIL_TC2 = 0.3e-6


def trim_sources(code):
    return "\n".join(f"vtrim{bit} trim{bit} 0 {{vddd*{(code >> bit) & 1}}}" for bit in range(8))


def deck(cells, code=128, string=True, resistor="", analysis="op", probes=""):
    """The reference with the bench loads of refstart; RT reaches the string or a bench resistor through an ammeter."""
    load = ("xstring rt_string trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 0 rstring\n" + trim_sources(code)
            if string else resistor)
    return f"""* reference characterisation
{spice.header(CORNER)}
.include {cells}/ref.spice
.include {cells}/rstring.spice
.include {cells}/wireloads.spice
.options method=gear reltol=1e-4
vdd vdd 0 {{vdd}}
ven en 0 {{vddd}}
xref vdd 0 en rt iring irail ref
vrt rt rt_string 0
{load}
vring iring ring_load 0
xring ring_load ring_load 0 0 sg13_lv_nmos w=0.5u l=5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
vrail irail rail_load 0
xrail1 rail_load rail_load stack 0 sg13_hv_nmos w=8u l=10u ng=1 as=3.2p ad=3.2p ps=16.8u pd=16.8u
xrail2 stack stack 0 0 sg13_hv_nmos w=8u l=10u ng=1 as=3.2p ad=3.2p ps=16.8u pd=16.8u
.nodeset v(xref.gate_n)=0.8 v(xref.gate_p)={{vdd-0.8}}
.control
{analysis}
{probes}
.endc
.end
"""


def values(log, names):
    """Scalars printed as 'name = value'; a missing one raises."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^(\w+)\s*=\s*(\S+)", line)
        if match and match[1] in names:
            found[match[1]] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise RuntimeError(f"ngspice printed no {', '.join(missing)}")
    return found


def columns(path):
    """wrdata output: the sweep variable, then each vector after its own copy of the sweep."""
    rows = [list(map(float, line.split())) for line in Path(path).read_text().splitlines() if line.strip()]
    if not rows:
        raise RuntimeError(f"{path} is empty")
    return [row[0] for row in rows], [[row[k] for row in rows] for k in range(1, len(rows[0]), 2)]


def slope_ppm(x, y, at):
    """Least-squares slope of y over x, relative to y at x = at, in ppm per unit of x."""
    mean_x, mean_y = sum(x) / len(x), sum(y) / len(y)
    slope = sum((a - mean_x) * (b - mean_y) for a, b in zip(x, y)) / sum((a - mean_x) ** 2 for a in x)
    reference = min(zip(x, y), key=lambda pair: abs(pair[0] - at))[1]
    return 1e6 * slope / reference


def spread_pct(y):
    return 100 * (max(y) - min(y)) / (sum(y) / len(y))


def check_running(currents, what):
    if min(currents) < 0.1e-6:
        raise RuntimeError(f"{what}: the reference fell to {min(currents):.3g} A, not running")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default="build/char_ref")
    parser.add_argument("--cells", default=str(ROOT / "cells"), help="folder with ref, rstring and wireloads")
    args = parser.parse_args()
    work, cells = Path(args.work).resolve(), Path(args.cells).resolve()

    # OPERATING POINT AT EACH CODE
    probes = """let iref = i(vrt)
let iring_out = i(vring)
let irail_out = i(vrail)
let idd_total = -i(vdd)
let vsource = v(xref.source2)
let vrt = v(rt)
let gm1 = @n.xref.xmn1.nsg13_hv_nmos[gm]
let gm2 = @n.xref.xmn2.nsg13_hv_nmos[gm]
let gmb2 = @n.xref.xmn2.nsg13_hv_nmos[gmb]
let id1 = @n.xref.xmn1.nsg13_hv_nmos[ids]
print iref iring_out irail_out idd_total vsource vrt gm1 gm2 gmb2 id1"""
    names = ["iref", "iring_out", "irail_out", "idd_total", "vsource", "vrt", "gm1", "gm2", "gmb2", "id1"]
    point = {}
    for code in (0, 128, 255):
        point[code] = values(spice.run(deck(cells, code, probes=probes), work, f"op_{code}"), names)
        check_running([point[code]["iref"]], f"TRIM {code}")
    middle = point[128]
    resistance = {code: point[code]["vsource"] / point[code]["iref"] for code in point}
    rsil = (middle["vsource"] - middle["vrt"]) / middle["iref"]
    exponent = math.log(point[0]["iref"] / point[255]["iref"]) / math.log(resistance[255] / resistance[0])
    loop = middle["gm2"] / (middle["gm1"] * (1 + (middle["gm2"] + middle["gmb2"]) * resistance[128]))

    # ZERO-TC RESISTOR
    # A bench resistor in place of the string, with a TC that cancels the rsil section, keeps R at R(128).
    rest = resistance[128] - rsil
    flat = (f"rflat rt_string 0 {rest:.6g} tc1={-rsil * RSIL_TC1 / rest:.6g} tc2={-rsil * RSIL_TC2 / rest:.6g}")
    sweep = f"dc temp {TEMPERATURES[0]} {TEMPERATURES[1]} {TEMPERATURES[2]}"
    table = work / "flat.txt"
    spice.run(deck(cells, string=False, resistor=flat, analysis=sweep,
                   probes=f"let ohms = v(xref.source2) / i(vrt)\nwrdata {table} i(vrt) ohms"), work, "flat")
    temperature, (current, ohms) = columns(table)
    check_running(current, "zero-TC resistor sweep")
    print(f"tc_i0_ppm_k = {slope_ppm(temperature, current, 27):.0f}")
    print(f"i0_spread_pct = {spread_pct(current):.2f}")
    print(f"tc_flat_resistor_ppm_k = {slope_ppm(temperature, ohms, 27):.1f}")

    # REAL RESISTOR AT TRIM 128
    table = work / "real.txt"
    spice.run(deck(cells, 128, analysis=sweep, probes=f"let ohms = v(xref.source2) / i(vrt)\nwrdata {table} i(vrt) ohms"),
              work, "real")
    temperature, (current, ohms) = columns(table)
    check_running(current, "TRIM 128 sweep")
    for wanted in (-40, 27, 105):
        index = min(range(len(temperature)), key=lambda k: abs(temperature[k] - wanted))
        print(f"iref_{'m40' if wanted < 0 else wanted}_ua = {1e6 * current[index]:.4f}")
    print(f"tc_iref_ppm_k = {slope_ppm(temperature, current, 27):.0f}")
    print(f"iref_spread_pct = {spread_pct(current):.2f}")
    print(f"tc_r128_ppm_k = {slope_ppm(temperature, ohms, 27):.0f}")

    # SUPPLY
    table = work / "supply.txt"
    spice.run(deck(cells, 128, analysis="dc vdd 2.1 2.5 0.05", probes=f"wrdata {table} i(vrt) i(vring)"), work, "supply")
    supply, (current, ring) = columns(table)
    check_running(current, "VDD sweep")
    print(f"iref_vdd_spread_pct = {spread_pct(current):.4f}")
    print(f"iring_vdd_spread_pct = {spread_pct(ring):.4f}")

    # TRIM CODES
    for code in (0, 128, 255):
        print(f"i_trim{code}_ua = {1e6 * point[code]['iref']:.4f}")
        print(f"r_trim{code}_kohm = {resistance[code] / 1e3:.3f}")
    print(f"r_ratio_0_255 = {resistance[0] / resistance[255]:.3f}")
    print(f"rsil_share_128_pct = {100 * rsil / resistance[128]:.1f}")
    print(f"k_exponent = {exponent:.3f}")
    print(f"ir_trim128_mv = {1e3 * middle['vsource']:.2f}")
    print(f"gm_id_mn1 = {middle['gm1'] / middle['id1']:.2f}")
    print(f"gm_id_mn2 = {middle['gm2'] / middle['iref']:.2f}")
    print(f"loop_gain = {loop:.3f}")
    print(f"iring_trim128_ua = {1e6 * middle['iring_out']:.4f}")
    print(f"irail_trim128_ua = {1e6 * middle['irail_out']:.4f}")
    print(f"idd_ref_ua = {1e6 * (middle['idd_total'] - middle['iring_out'] - middle['irail_out']):.4f}")


if __name__ == "__main__":
    main()
