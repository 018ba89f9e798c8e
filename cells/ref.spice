.subckt ref VDD VSS EN RT IRING IRAIL

* PAIR
* gm/ID 8.2 at L 20u: 100 nA/um, 100 um2 of gate
XMN1 gate_n gate_n VSS VSS sg13_hv_nmos w=5u l=20u ng=1 as=2p ad=2p ps=10.8u pd=10.8u
* two fingers of XMN1, gm/ID 10.5 at 50 nA/um
XMN2 drain2 gate_n source2 VSS sg13_hv_nmos w=10u l=20u ng=2 as=4p ad=4p ps=20.8u pd=20.8u

* PMOS MIRROR
* gm/ID 14 at L 5u: 31 nA/um
XMP1 gate_p gate_p VDD VDD sg13_hv_pmos w=16u l=5u ng=2 as=6.4p ad=6.4p ps=32.8u pd=32.8u
XMP2 drain_p2 gate_p VDD VDD sg13_hv_pmos w=16u l=5u ng=2 as=6.4p ad=6.4p ps=32.8u pd=32.8u

* CASCODES
* gm/ID 16 at L 5u: 50 nA/um
XMNC gate_p cascode_n drain2 VSS sg13_hv_nmos w=10u l=5u ng=1 as=4p ad=4p ps=20.8u pd=20.8u
* gm/ID 17 at L 2u: 42 nA/um
XMPC gate_n cascode_p drain_p2 VDD sg13_hv_pmos w=12u l=2u ng=1 as=4.8p ad=4.8p ps=24.8u pd=24.8u

* CASCODE BIAS
* 0.1 uA at the mirror density
XMPN cascode_n gate_p VDD VDD sg13_hv_pmos w=3.2u l=5u ng=1 as=1.28p ad=1.28p ps=7.2u pd=7.2u
* XMNC over XMNS2, which runs at a sixteenth of the XMN1 density, so drain2 sits at 0.41 to 0.76 V
* rather than at V_GS of XMN1, and XMNC keeps its V_dsat and 0.1 V at TRIM 255, ss_cold, 2.1 V
XMNS1 cascode_n cascode_n stack_n VSS sg13_hv_nmos w=2u l=5u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XMNS2 stack_n stack_n VSS VSS sg13_hv_nmos w=4u l=5u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
* copy of XMNS2, 0.1 uA. Mirrored from XMN1 it shared its 0.33 V of V_dsat at ss_cold, TRIM 255,
* and fell out of saturation under cascode_p
XMNP cascode_p stack_n VSS VSS sg13_hv_nmos w=4u l=5u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
* XMPC's density, so cascode_p follows V_SG of XMPC over the code range and the mirror keeps the
* V_SG of XMPD across its drain. In a well of its own on its source: on VDD its V_SG grew by
* 0.2 V of body effect and left XMNP out of saturation at TRIM 255, ss_cold, 2.1 V
XMPB cascode_p cascode_p cascode_s cascode_s sg13_hv_pmos w=2.4u l=2u ng=1 as=0.96p ad=0.96p ps=5.6u pd=5.6u
* gm/ID 21 at tt, TRIM 128. Its 0.5 to 0.8 V of V_SG is the V_SD of XMP2
XMPD cascode_s cascode_s VDD VDD sg13_hv_pmos w=8u l=2u ng=1 as=3.2p ad=3.2p ps=16.8u pd=16.8u

* OUTPUTS
XMPR ring_tap gate_p VDD VDD sg13_hv_pmos w=16u l=5u ng=2 as=6.4p ad=6.4p ps=32.8u pd=32.8u
XMPCR IRING cascode_p ring_tap VDD sg13_hv_pmos w=12u l=2u ng=1 as=4.8p ad=4.8p ps=24.8u pd=24.8u

* IRAIL BRANCH
* A copy of XMN1 at a quarter of its width feeds a diode of its own, so that XMPA runs at a low
* density and keeps its V_dsat near 4 U_T at TRIM 255. A resized copy on gate_p would share the
* mirror's V_SG and with it the mirror's inversion level. L 20u: 1 mV/V of DIBL
XMNA gate_a gate_n VSS VSS sg13_hv_nmos w=1.25u l=20u ng=1 as=0.5p ad=0.5p ps=3.3u pd=3.3u
* gm/ID 21 at tt, TRIM 128, and 20 nA/um at TRIM 255, ss_cold. L 5u: 0.5 mV/V of DIBL
XMPAD gate_a gate_a VDD VDD sg13_hv_pmos w=20u l=5u ng=2 as=8p ad=8p ps=40.8u pd=40.8u
XMPA IRAIL gate_a VDD VDD sg13_hv_pmos w=20u l=5u ng=2 as=8p ad=8p ps=40.8u pd=40.8u

* ENABLE LATCH
* EN only gates hv NMOS here. When EN falls, XMPE lifts en_b from the running mirror and the latch
* then holds disable high with no current, after the reference has stopped.
* 22 uA/um at EN 1.08 V, ss_cold: overrides XMPL
XMENB en_b EN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
* 19 nA at the mirror density sets the latch when EN falls
XMPE en_b gate_p VDD VDD sg13_hv_pmos w=0.6u l=5u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
* keeper, about 3 uA
XMPL en_b latch VDD VDD sg13_hv_pmos w=0.5u l=5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XMPQ latch en_b VDD VDD sg13_hv_pmos w=0.5u l=2u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XMNQ latch en_b VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XMPO disable latch VDD VDD sg13_hv_pmos w=0.5u l=2u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XMNO disable latch VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
* gate capacitance on the latch node, so the latch turns over in tens of ns. With the few fF of its
* gates alone it snapped inside one time step and stopped the reference start-up bench at ff_hot
XMCL VSS latch VSS VSS sg13_hv_nmos w=5u l=5u ng=1 as=2p ad=2p ps=10.8u pd=10.8u

* POWER-DOWN HOLD
XMND gate_n disable VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMPG gate_p latch VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

* START-UP
* start_b is held low while disabled (XMPS cuts the injection then) and stays low through a VDD ramp,
* so the injectors run until the mirror pulls start_b up. XCSTART outweighs the PMOS gates that couple
* start_b to VDD.
* 50 nA at the mirror density
XMPW start_b gate_p VDD VDD sg13_hv_pmos w=1.6u l=5u ng=1 as=0.64p ad=0.64p ps=4u pd=4u
XMNW start_b disable VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XCSTART start_b VSS cap_cmim w=5u l=5u
* 6.6 uA/um at 2.3 V limits the injection to about 3 uA
XMPS inject disable VDD VDD sg13_hv_pmos w=0.5u l=5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XMPI1 gate_n start_b inject VDD sg13_hv_pmos w=0.5u l=1u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XMPI2 cascode_n start_b inject VDD sg13_hv_pmos w=0.5u l=1u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u

* RSIL SECTION
* 29 units of 1.36 kohm, 37 % of R at TRIM 128. The count sets the rsil share of R, chosen
* so that the resistor's TC cancels the drift of the reference and the ring.
XR1 source2 rsil1 VSS rsil w=0.5u l=100u b=0 m=1
XR2 rsil1 rsil2 VSS rsil w=0.5u l=100u b=0 m=1
XR3 rsil2 rsil3 VSS rsil w=0.5u l=100u b=0 m=1
XR4 rsil3 rsil4 VSS rsil w=0.5u l=100u b=0 m=1
XR5 rsil4 rsil5 VSS rsil w=0.5u l=100u b=0 m=1
XR6 rsil5 rsil6 VSS rsil w=0.5u l=100u b=0 m=1
XR7 rsil6 rsil7 VSS rsil w=0.5u l=100u b=0 m=1
XR8 rsil7 rsil8 VSS rsil w=0.5u l=100u b=0 m=1
XR9 rsil8 rsil9 VSS rsil w=0.5u l=100u b=0 m=1
XR10 rsil9 rsil10 VSS rsil w=0.5u l=100u b=0 m=1
XR11 rsil10 rsil11 VSS rsil w=0.5u l=100u b=0 m=1
XR12 rsil11 rsil12 VSS rsil w=0.5u l=100u b=0 m=1
XR13 rsil12 rsil13 VSS rsil w=0.5u l=100u b=0 m=1
XR14 rsil13 rsil14 VSS rsil w=0.5u l=100u b=0 m=1
XR15 rsil14 rsil15 VSS rsil w=0.5u l=100u b=0 m=1
XR16 rsil15 rsil16 VSS rsil w=0.5u l=100u b=0 m=1
XR17 rsil16 rsil17 VSS rsil w=0.5u l=100u b=0 m=1
XR18 rsil17 rsil18 VSS rsil w=0.5u l=100u b=0 m=1
XR19 rsil18 rsil19 VSS rsil w=0.5u l=100u b=0 m=1
XR20 rsil19 rsil20 VSS rsil w=0.5u l=100u b=0 m=1
XR21 rsil20 rsil21 VSS rsil w=0.5u l=100u b=0 m=1
XR22 rsil21 rsil22 VSS rsil w=0.5u l=100u b=0 m=1
XR23 rsil22 rsil23 VSS rsil w=0.5u l=100u b=0 m=1
XR24 rsil23 rsil24 VSS rsil w=0.5u l=100u b=0 m=1
XR25 rsil24 rsil25 VSS rsil w=0.5u l=100u b=0 m=1
XR26 rsil25 rsil26 VSS rsil w=0.5u l=100u b=0 m=1
XR27 rsil26 rsil27 VSS rsil w=0.5u l=100u b=0 m=1
XR28 rsil27 rsil28 VSS rsil w=0.5u l=100u b=0 m=1
XR29 rsil28 RT VSS rsil w=0.5u l=100u b=0 m=1

.ends
