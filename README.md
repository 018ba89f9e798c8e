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
           │ hv beta   │       │ hv       │ 0.95 V│ lv, five │           │ lv, on   │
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

Figures from `bash .ci/run` on a clean clone (`signoff run` of both configurations and the
reference margins, commit 197759b). The core (ref, rstring and ring) is simulated from its
extracted layout with its coupling capacitors kept; the rail and the restorer are schematic with
estimated wire loads. `signoff/core.toml` and `signoff/siltagclock.toml` both end SIGNOFF PASS.
`signoff/pending` holds two rows of the project's own: the jitter stretch row, whose estimate
misses its goal, and the trim-settling budget of the architecture.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| function_typical, function: error after calibration (loop bench) | 1.5 % | 0.40 % (TRIM 154) | 0.02 % (TRIM 174) | 0.32 % (TRIM 123) |
| calibrated_error: transistors at the code the model search found | 1.5 % | 0.22 % (TRIM 153) | 0.02 % (TRIM 174) | 0.32 % (TRIM 123) |
| calibrated_error_mismatch: five samples at tt | 1.5 % | 0.05 to 0.50 % | | |
| search: model with logic | 1 % | 0.19 % | 0.03 % | 0.31 % |
| model_agreement: model against transistors at TRIM 0, 128, 255 | 0.5 % | 0.24 % | 0.20 % | 0.12 % |
| trim_low: highest f at TRIM 0 over -40 to 105 C | 1.7 MHz max | 1.130 MHz | 0.965 MHz | 1.339 MHz |
| trim_high: lowest f at TRIM 255 over -40 to 105 C | 2.9 MHz min | 4.489 MHz | 3.718 MHz | 5.470 MHz |
| supply_pull at TRIM 128 | 3 % | 0.35 % | 0.45 % | 0.29 % |
| supply_pull_plain_ring (stretch, plain ring on VDDD, schematic) | | 1.79 % | 1.35 % | 1.54 % |
| drift at TRIM 128, -40 to 105 C | 8 % (4 % goal) | 2.03 % | 1.37 % | 2.50 % |
| startup: worst error from 40 us on, after a 10 us ramp | 10 % | 0.036 % | 0.022 % | 0.041 % |
| reference_startup: worst settling of six cases (drawn core) | 20 us | 4.23 us | 4.29 us | 4.36 us |
| supply_current at 2.2 MHz (TRIM 144 and 176) | 6 uA (tt) | 4.13 uA | | |
| jitter (stretch): period jitter, rms, estimated from .noise at TRIM 112 | 0.5 ns | 1.20 ns | 1.47 ns | 0.96 ns |

Printed beside the rows (same run): the supply pull at TRIM 0 and 255 over VDD 2.1 to 2.5 V
(trim search) is 0.09 and 0.11 % at tt, 0.08 and 0.13 % at ss_cold, 0.11 and 0.11 % at ff_hot.
The model's code step at the code found is 0.62, 0.76 and 0.50 % at tt, ss_cold and ff_hot and
0.58 to 0.66 % in the five mismatch samples (TRIM 142 to 162), so the largest step between the
lowest and the highest calibrated code (TRIM 123 to 174) is 0.76 %, against the 0.8 % of the
plan. The model's supply checks reach 0.23 % and its temperature checks 1.37 % (TRIM 255 at
105 C, tt) and 0.29 % at the codes found. With EN low the oscillator draws 0.58 nA from VDD and
0.48 nA from VDDD at tt (current bench). The reference's saturation margin (budget 100 mV) is at
least 286, 208 and 133 mV at tt, ss_cold and ff_hot on every device at TRIM 0, 128 and 255 and
VDD 2.1 and 2.5 V; XMPA, the IRAIL output, keeps 343, 208 and 492 mV.

The logic rows are met: the self-checking bench reports 0 failures in fourteen cases, the reset
test 0 unknown outputs, and the stock OpenROAD flow 0 violations with 4.50 ns setup and 0.117 ns
hold slack at the slow and fast corners with a 5 % derate (40 ns clock). Under ten fixed-seed
mismatch samples at tt, f(0) stays at or below 1.213 MHz and f(255) at or above 4.205 MHz.
`fault_circuit` (the ring supplied from VDDD) fails supply_pull, `fault_circuit_model` (TRIM bits
6 and 7 crossed) fails calibrated_error_mismatch, `fault_logic` (the SAR decision on count[7])
fails the logic bench, and `fault_layout` (a shorted rstring unit) fails LVS. The jitter estimate
misses the stretch goal at every corner. Its edges alone give 0.36 to 0.49 ns, and noise common to
every stage (the reference's PMOS mirror and the ring's own bias) gives the rest; three attempts on
the schematic reached 0.90 ns at tt (`doc/failures.rst`, "Jitter estimate").

Every transient of CI runs through. The stops that ngspice made at the restorer's latch flip are
cured by a 38 fF MIM capacitor on each latch node (`cells/restorer.spice`), and the one at the
reference's enable latch at ff_hot by a gate capacitor on its latch node (XMCL); the causes and
the runs that show them (`scripts/stop_rate.py`) are in `doc/failures.rst`.

In the run of 197759b the loop bench took 1322, 1300 and 1228 s of ngspice analysis at tt,
ss_cold and ff_hot, and the jitter bench 25, 21 and 22 s. CI took 30 min 13 s on 8 cores (20:38:10
to 21:08:23), with 1444 s for the specification check and 363 s for the planted faults, which
signoff runs once the check has ended; `signoff/core.toml`, the margins bench and the measurement
tests ran beside it on one core. That is 13 s over the 30-minute aim. The clean-clone run of
65e8ef8, which differs from 197759b only in the jitter bench's check of its analysis time, took
27 min 30 s (21:30:16 to 21:57:46, 1299 s for the check, 345 s for the faults, loop analysis 1226,
1158 and 1085 s), and its `values.csv` is byte-equal to that of 197759b. The check ends once its
other benches have run on the four cores that the loops leave, and the model fault's five trim
searches take three rounds on its two cores (`doc/failures.rst`, "Sign-off at 32 minutes"). The
run of 7cd1f2d took 32 min 8 s with the loop's kit cells and the longer windows.

The drawn core is 208 x 77 um, `core.area_um2` = 15896 (0.016 mm2 against 0.025 mm2), with zero
DRC errors and an LVS match in `signoff/core.toml`. `layout/core.py` draws it from one module a
block (`layout/ref.py`, `layout/rstring.py`, `layout/ring.py`) with the kit's PCells, and `make
layout` writes `build/gds/core.gds` and the reduced extracted netlist that the benches simulate.

![core layout](doc/plots/core_layout.png)

The crossing and mismatch runs outside CI are in `doc/crossings.rst`. What is not met or not built
yet is listed in `signoff/pending`, which CI prints.

## Blocks

| Block | File | Devices | Ports |
|---|---|---|---|
| ref | `cells/ref.spice` | hv NMOS and PMOS, rsil | VDD VSS EN RT IRING IRAIL |
| rstring | `cells/rstring.spice` | rppd units, lv NMOS switches | RT TRIM7..TRIM0 VSS |
| rail | `cells/rail.spice` | hv NMOS (the follower in an isolated p-well), cap_cmim | VDD VSS IRAIL RAIL |
| ring | `cells/ring.spice` | lv NMOS and PMOS, cap_cmim | RAIL VSS IRING OUTP OUTN |
| restorer | `cells/restorer.spice` | lv NMOS and PMOS, cap_cmim | VDDD VSS EN INP INN CLK |
| core | `cells/core.spice` | ref, rstring, ring | VDD VSS EN TRIM7..TRIM0 IRAIL RAIL OUTP OUTN |
| osc | `cells/osc.spice` | core, rail, restorer | VDD VDDD VSS EN TRIM7..TRIM0 CLK |
| tagclock_cal | `rtl/tagclock_cal.sv` | sg13g2_stdcell | CLK RSTN EN CAL TRIM[7:0] DONE |
| tagclock_osc | `model/tagclock_osc.sv` | real-number model of osc | VDD TEMP (real) TRIM[7:0] EN CLK |
| plain_ring | `cells/plain_ring.spice` | lv NMOS and PMOS, rppd, cap_cmim | VDDD VSS EN CLK |

`plain_ring` is not part of the product. It is the usual current-starved ring, biased and powered
from VDDD and sized for 2.2 MHz at tt, run through the same supply-pull bench for the datasheet.

The model follows the reference's own equations. The resistor in string steps is
R = R_FIXED (1 + TC_FIXED dT) + (255 - TRIM) (1 + TC_STEP dT), and the pair sets XMN1's inversion level
i through i I_SPEC R = v(i) - v(i/K) + VDD_PAIR dV / U_T, with v(i) = 2 ln(exp(sqrt(i)) - 1), K = 2
(XMN2 over XMN1), U_T as T and I_spec as T^0.5. The ring's period is its swing over the current,
and the rail's share of the swing (RAIL) grows as the overdrive of the rail diodes, so
f = F_REF x / (1 + RAIL (sqrt(x / mu) - 1)) with x the current over its value at TRIM 128 and mu
the mobility, times a VDD term and first- and second-order temperature terms, after a start-up
delay. The trim search (`siltagclock/trimsearch.py`) fits it (`siltagclock/fit.py`) at each
corner to ten runs of the extracted core: TRIM 16, 64, 112, 176 and 240 at the corner, TRIM 16 and
240 at the other end of VDD, TRIM 16 and 240 at the first other temperature, and TRIM 112 at the
last. A
mismatch sample runs the five codes at its corner alone, and its supply and temperature terms stay
at zero. The fit never uses TRIM 0, 128 or 255. The search then runs `tagclock_cal` on the model in
Icarus (`benches/search_tb.sv`) with eight 116 us CAL pulses and simulates the transistors at
the code found. At a corner it also simulates TRIM 0, 128 and 255 over the same settled window
(`model_error_pct`), and TRIM 0, 255 and the code found at each end of VDD and temperature that
the corner is not at (`model_error_vdd_pct`, `model_error_temp_pct`). With TRIM 0 and 255 at
2.3 V where the corner is not there, the same cases give the supply pull at both ends of the code
range (`pull_0_pct`, `pull_255_pct`). Every run prints the model's larger frequency step from
the code found to either neighbour (`code_step_pct`). A mismatch sample's model is judged by no
row, so a sample simulates the code found alone. The logic has a self-checking bench around the model
(`benches/logic_tb.sv`), a reset test (`benches/reset_tb.sv`) and the stock OpenROAD flow
(`scripts/flow.py` with `flow/`).

The core's layout is drawn by `layout/core.py` (`layout/ref.py`, `layout/rstring.py` and
`layout/ring.py` hold one block each, `layout/kit.py` the kit's PCells and vias), and
`siltagclock/reduce.py` turns Magic's netlist of it into the one that the benches simulate:
parallel fingers merged, dummies dropped, and the capacitors summed per pair of nets with their
coupling kept. Magic makes each resistor body a node of its own; its coupling to other nets is
put on the ends of its resistor (read from Magic's .ext file), and its capacitance to the
substrate is left to the kit's resistor model, which carries it already.

Estimated wire loads of the rail and the restorer are in `cells/wireloads.spice`. Devices are sized from the gm/ID tables and
the starved-inverter delay tables in `tables/`, which `make tables` rebuilds from ngspice sweeps.
Design notes are in `doc/`: the temperature design (`doc/temperature.rst`), the review table
(`doc/design_review.rst`), the design failures (`doc/failures.rst`) and the crossings
(`doc/crossings.rst`).

## Set-up and use

The machine needs ngspice 45, Icarus Verilog, Magic, Netgen, KLayout, Yosys, OpenROAD with the
OpenROAD flow scripts under `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with pip
(gdstk, klayout, numpy, matplotlib and pytest come from `requirements.txt`), and
`signoff`, the project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`, which also lists
every part not built yet.

Two commands do all the set-up on a fresh machine:

```
make loop    # calibration loop at typical: CLK before and after calibration, final TRIM
make test    # measurement tests, signoff run on both configurations, reference margins, signoff/pending
```

The reference's saturation margins (V_DS - V_dsat of each device of its branches, cascodes, bias
and outputs at TRIM 0, 128 and 255 and VDD 2.1 and 2.5 V) are a budget of the architecture, not a
row of the specification, so `make test` runs their bench (`siltagclock/margins.py`) at each
corner with `signoff sim` and judges the 100 mV budget against `signoff/pending`.

`bash .ci/run` installs what is missing and runs `make test`. `make characterise` runs the
reference and ring characterisation at tt, and `make crossings` and `make mismatch` run the
corner crossings and the mismatch samples of `doc/crossings.rst`. `make loop-timing` runs the loop
at tt in four decks that differ from the main job in timing alone (`doc/failures.rst`).
