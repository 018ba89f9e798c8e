.subckt plain_ring VDDD VSS EN CLK

* STARVED STAGE
.subckt plain_ring_stage VDDD VSS BIASN BIASP IN OUT
* gm/ID 16 at L 2u: 0.22 A/m, 0.8 uA
XMSP SP BIASP VDDD VDDD sg13_lv_pmos w=0.45u l=2u ng=1 m=8 as=0.153p ad=0.153p ps=1.58u pd=1.58u
* delay table stage: W 3u and 2u at L 0.5u
XMP OUT IN SP VDDD sg13_lv_pmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMN OUT IN SN VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* gm/ID 18 at L 5u: 0.2 A/m, 0.8 uA
XMSN SN BIASN VSS VSS sg13_lv_nmos w=0.5u l=5u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* delay table rows at 0.8 to 1.04 V give 1.37 MHz at 0.5 uA and 20 fF on 1.2 V. With the
* device and wire load, 17.9 fF sets 2.2 MHz at 0.8 uA.
XC OUT VSS cap_cmim w=3.4u l=3.4u
.ends plain_ring_stage

* ENABLE
XMNI ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPI ENB EN VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 165 A/m at full drive, drops 1.5 mV at 0.8 uA
XMPE RTOP ENB VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNOFF BIASN ENB VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPOFF BIASP EN VDDD VDDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* BIAS
* 1.18 Mohm in five meanders of ten 45 um legs: (1.2 V - 0.26 V of XMBN) / 0.8 uA
XR1 RTOP R1 VSS rppd w=0.5u l=45u b=9 m=1
XR2 R1 R2 VSS rppd w=0.5u l=45u b=9 m=1
XR3 R2 R3 VSS rppd w=0.5u l=45u b=9 m=1
XR4 R3 R4 VSS rppd w=0.5u l=45u b=9 m=1
XR5 R4 BIASN VSS rppd w=0.5u l=45u b=9 m=1
* gm/ID 18 at L 5u: 0.2 A/m, same unit as the starving NMOS
XMBN BIASN BIASN VSS VSS sg13_lv_nmos w=0.5u l=5u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMMN BIASP BIASN VSS VSS sg13_lv_nmos w=0.5u l=5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 0.1 uA, one unit of the starving PMOS
XMBP BIASP BIASP VDDD VDDD sg13_lv_pmos w=0.45u l=2u ng=1 m=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u

* RING
XSTAGE1 VDDD VSS BIASN BIASP N5 N1 plain_ring_stage
XSTAGE2 VDDD VSS BIASN BIASP N1 N2 plain_ring_stage
XSTAGE3 VDDD VSS BIASN BIASP N2 N3 plain_ring_stage
XSTAGE4 VDDD VSS BIASN BIASP N3 N4 plain_ring_stage
XSTAGE5 VDDD VSS BIASN BIASP N4 N5 plain_ring_stage

* OUTPUT GATE
* N5 spends tens of ns near mid-rail, so the gate has L 1u. Its PMOS passes 2.6 A/m at
* Vsg 0.6 V, which holds the crowbar near 0.8 uA on each ring edge.
XMNG1 GATED N5 STACK VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNG2 STACK EN VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPG1 GATED N5 VDDD VDDD sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPG2 GATED EN VDDD VDDD sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* OUTPUT DRIVER
* N 428 A/m, P 165 A/m at 1.2 V and L 0.13u, as the restorer's driver into the clock root
XMND CLK GATED VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPD CLK GATED VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

xwires BIASN BIASP N1 N2 N3 N4 N5 GATED CLK VSS plain_ring_wires
.ends plain_ring
