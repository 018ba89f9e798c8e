# siltagclock

siltagclock is a calibrated 2.2 MHz system clock for a passive UHF RFID tag, built at transistor
level on IHP SG13G2. A beta-multiplier reference, whose resistor is an rsil section in series with a
TRIM-switched rppd string, starves a five-stage ring. The ring runs from its own NMOS
source-follower rail, so the trimmed frequency holds while the harvested supply VDD moves. The
logic block `tagclock_cal` finds TRIM once per session from eight 116 us CAL pulses of the reader.

```
 VDD 2.1-2.5 V ──┬──────────────────┬──────────────────┐
                 │                  │                  │
           ┌─────┴─────┐ IRAIL ┌────┴─────┐  RAIL ┌────┴─────┐ OUTP/OUTN ┌──────────┐
   EN ────►│ ref       ├──────►│ rail     ├──────►│ ring     ├──────────►│ restorer ├──► CLK
           │ hv beta   │       │ hv       │ 0.88 V│ lv, five │           │ lv, on   │
           │ multiplier├──────────────────────────►  stages  │           │ VDDD     │
           └─────┬─────┘ IRING └──────────┘       └──────────┘           └────┬─────┘
              RT │                                                           │
           ┌─────┴──────┐       TRIM[7:0]   ┌──────────────────────┐  CLK    │
           │ rstring    │◄──────────────────┤ tagclock_cal (VDDD)  │◄────────┘
           │ rppd, lv   │                   │ sync, 8-bit SAR,     │◄── CAL
           │ switches   │                   │ 9-bit counter        │◄── RSTN, EN
           └─────┬──────┘                   └──────────┬───────────┘──► DONE
                VSS
```

## Results

Figures from `make test` on a clean clone (`signoff run`, schematic with estimated wire loads; no
layout is drawn yet). It took 24 minutes on 8 cores, most of it the loop bench, which needs about
1400 s of ngspice analysis at each corner.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| function_typical, function: error after calibration | 1.5 % | 0.20 % (TRIM 151) | 0.16 % (TRIM 169) | 0.34 % (TRIM 128) |
| trim_low: highest f at TRIM 0 over -40 to 105 C | 1.7 MHz max | 1.118 MHz | 0.979 MHz | 1.288 MHz |
| trim_high: lowest f at TRIM 255 over -40 to 105 C | 2.9 MHz min | 5.032 MHz | 4.365 MHz | 5.975 MHz |
| supply_pull at TRIM 128 | 3 % | 0.31 % | 0.42 % | 0.26 % |
| drift at TRIM 128, -40 to 105 C | 8 % (4 % goal) | 0.32 % | 1.40 % | 1.64 % |
| startup: error 30 us after a 10 us ramp | 10 % | 0.006 % | 0.012 % | 0.025 % |
| reference_startup: worst settling | 20 us | 3.41 us | 3.58 us | 3.43 us |
| supply_current at TRIM 128 | 6 uA (tt) | 3.40 uA | 2.61 uA | 4.91 uA |
| f at TRIM 128 and 27 C, corner supplies (drift bench) | | 1.910 MHz | 1.636 MHz | 2.244 MHz |

Under ten fixed-seed mismatch samples at tt, f(0) stays at or below 1.167 MHz and f(255) at or
above 4.864 MHz. All figures are schematic. The trim search, its model rows and the mismatch rows of the calibrated
error are not built yet (see `signoff/pending`).

## Blocks

| Block | File | Devices | Ports |
|---|---|---|---|
| ref | `cells/ref.spice` | hv NMOS and PMOS, rsil | VDD VSS EN RT IRING IRAIL |
| rstring | `cells/rstring.spice` | rppd units, lv NMOS switches | RT TRIM7..TRIM0 VSS |
| rail | `cells/rail.spice` | hv NMOS, cap_cmim | VDD VSS IRAIL RAIL |
| ring | `cells/ring.spice` | lv NMOS and PMOS, cap_cmim | RAIL VSS IRING OUTP OUTN |
| restorer | `cells/restorer.spice` | lv NMOS and PMOS | VDDD VSS EN INP INN CLK |
| core | `cells/core.spice` | ref, rstring, ring | VDD VSS EN TRIM7..TRIM0 IRAIL RAIL OUTP OUTN |
| osc | `cells/osc.spice` | core, rail, restorer | VDD VDDD VSS EN TRIM7..TRIM0 CLK |
| tagclock_cal | `rtl/tagclock_cal.sv` | sg13g2_stdcell | CLK RSTN EN CAL TRIM[7:0] DONE |

Estimated wire loads are in `cells/wireloads.spice`. Devices are sized from the gm/ID tables and
the starved-inverter delay tables in `tables/`, which `make tables` rebuilds from ngspice sweeps.
Design notes are in `doc/`: the temperature design (`doc/temperature.rst`), the review table
(`doc/design_review.rst`) and the design failures (`doc/failures.rst`).

## Set-up and use

The machine needs ngspice 45, Icarus Verilog, Python 3 with pip, and `signoff`, the project's
sign-off command. Only a run that ends in `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
every failure is listed in `signoff/pending`, which also lists every part not built yet.

Two commands do all the set-up on a fresh machine:

```
make loop    # calibration loop at typical: CLK before and after calibration, final TRIM
make test    # measurement tests, then signoff run on every configuration, then signoff/pending
```

`bash .ci/run` installs what is missing and runs `make test`. `make characterise` runs the
reference and ring characterisation at tt.
