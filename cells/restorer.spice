.subckt restorer VDDD VSS EN INP INN CLK

* INPUT PAIR
* Vgs 0.8 V at L 0.5u: 94 A/m (88 A/m ss_cold), 28 uA against 2 uA of the latch load
XMN1 LATCHN INP SOURCEN VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN2 LATCHP INN SOURCEP VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ENABLE FOOT
* EN low cuts the input pair. The taps of a stopped ring float and drift through the pair's
* threshold for milliseconds, and each pass drew up to 3 uA of crowbar from VDDD through the
* latch load. 1u at L 0.13u: under 30 mV at the pair's 28 uA
XMN8 SOURCEN EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN9 SOURCEP EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* INPUT-GATED SUPPLY
* The ring taps spend tens of ns near their threshold, so each latch load is fed
* through a PMOS gated by the same input. It passes 0.39 A/m at Vsg 0.4 V (L 0.5u),
* which cuts the fight while that side pulls down.
XMP1A FEEDN INP VDDD VDDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP2A FEEDP INN VDDD VDDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* LATCH LOAD
* Vsg 1.2 V at L 2u: 12.6 A/m, 1.9 uA limits the crowbar charge
XMP1 LATCHN LATCHP FEEDN VDDD sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP2 LATCHP LATCHN FEEDP VDDD sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* LATCH KEEPERS
* Opposite ring taps are both low for a few stage delays once in each period, so neither input
* NMOS holds the low side of the latch. Each keeper holds it from the other side, and the
* falling side can no longer kick it below VSS through the load's gate. N 73 A/m at 1.2 V and
* L 2u: 11 uA, off once the other side has fallen.
XMN6 LATCHN LATCHP VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN7 LATCHP LATCHN VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* LATCH CAPACITORS
* Without them a latch node holds about 5 fF against 10 to 20 uS of loop transconductance, so the
* latch snaps in about 0.5 ns, one tenth of the benches' 5 ns largest step, and ngspice meets the flip,
* the gate stage, the driver and the clock root inside one step (doc/failures.rst). With 38 fF
* (1.5 fF/um2 over 25 um2) each latch edge follows its input over 7 to 20 ns, so the step control
* sees it coming. They cost C V f = 2 x 38 fF x 1.2 V x 2.2 MHz = 0.2 uA from VDDD; the latch's
* delay lies outside the ring, so f does not move.
XCN LATCHN VSS cap_cmim w=5u l=5u
XCP LATCHP VSS cap_cmim w=5u l=5u

* ENABLE GATE
* L 0.5u keeps the crowbar on the 6 to 11 ns latch edges near 1.4 uA (P 4.6 A/m at Vsg 0.6 V)
XMN3 GATED LATCHP STACK VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN4 STACK EN VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP3 GATED LATCHP VDDD VDDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP4 GATED EN VDDD VDDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* OUTPUT DRIVER
* N 428 A/m, P 165 A/m at 1.2 V and L 0.13u: 0.35 ns edges into the clock root and its wire
XMN5 CLK GATED VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP5 CLK GATED VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

xwires INP INN LATCHP LATCHN GATED CLK FEEDN FEEDP STACK SOURCEN SOURCEP VSS restorer_wires
.ends
