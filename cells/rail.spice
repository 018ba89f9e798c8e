.subckt rail VDD VSS IRAIL RAIL

* GATE BIAS STACK
* gm/ID 8 at L 10u: 0.25 A/m. Its V_GS near 0.8 V sets the rail level
XMA MID MID VSS VSS sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
* gm/ID 22 at L 2u: 0.05 A/m
XMB IRAIL IRAIL MID VSS sg13_hv_nmos w=10u l=2u ng=1 as=4p ad=4p ps=20.8u pd=20.8u

* FOLLOWER
* gm/ID 28 at L 2u: 0.005 A/m for 0.8 uA of ring load. L 2u holds DIBL to about 1 mV over VDD
XMF VDD IRAIL RAIL VSS sg13_hv_nmos w=10u l=2u ng=1 m=16 as=4p ad=4p ps=20.8u pd=20.8u

* DECOUPLING
XC1 RAIL VSS cap_cmim w=29u l=29u
XC2 RAIL VSS cap_cmim w=29u l=29u
XC3 RAIL VSS cap_cmim w=29u l=29u
XC4 RAIL VSS cap_cmim w=29u l=29u

xwires IRAIL MID RAIL VSS rail_wires
.ends rail
