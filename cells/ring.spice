.subckt ring RAIL VSS IRING OUTP OUTN

* STARVED STAGE
.subckt ring_stage RAIL VSS BIASN BIASP IN OUT
* gm/ID 15 at L 2u: 0.22 A/m, 0.5 uA. Short enough to keep BIASP settling well inside a trim step
XMSP SP BIASP RAIL RAIL sg13_lv_pmos w=0.45u l=2u ng=1 m=5 as=0.153p ad=0.153p ps=1.58u pd=1.58u
* delay table: W 3u, L 0.5u trades trip margin against gate load
XMP OUT IN SP RAIL sg13_lv_pmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* delay table: gm/ID 27 at L 0.5u, lowest trip level per fF
XMN OUT IN SN VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* gm/ID 18 at L 5u: 0.2 A/m, 0.5 uA
XMSN SN BIASN VSS VSS sg13_lv_nmos w=0.5u l=5u ng=1 m=5 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 18.9 fF, sets 1.9 MHz at IRING 0.5 uA with the device and wire load
XC OUT VSS cap_cmim w=3.5u l=3.5u
.ends ring_stage

* BIAS
* gm/ID 18 at L 5u: 0.2 A/m, same unit as the starving NMOS
XMBN IRING IRING VSS VSS sg13_lv_nmos w=0.5u l=5u ng=1 m=5 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMMN BIASP IRING VSS VSS sg13_lv_nmos w=0.5u l=5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* gm/ID 15 at L 2u: 0.22 A/m, 0.1 uA
XMBP BIASP BIASP RAIL RAIL sg13_lv_pmos w=0.45u l=2u ng=1 m=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u

* RING
XSTAGE1 RAIL VSS IRING BIASP OUTP OUTN ring_stage
XSTAGE2 RAIL VSS IRING BIASP OUTN N2 ring_stage
XSTAGE3 RAIL VSS IRING BIASP N2 N3 ring_stage
XSTAGE4 RAIL VSS IRING BIASP N3 N4 ring_stage
XSTAGE5 RAIL VSS IRING BIASP N4 OUTP ring_stage

.ends ring
