.subckt rail VDD VSS IRAIL RAIL

* GATE BIAS STACK
* 0.11 uA at tt, TRIM 128, a quarter of a reference branch. XMA at gm/ID 17 keeps the rail's TC near
* -0.4 mV/K: a stack of two weak-inversion diodes moved less with the code but took the TC to about
* -1 mV/K, more than the rsil share can balance (doc/failures.rst)
XMA MID MID VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
* gm/ID 18 on XMA's V_GS with its body effect. Its density sets the rail at 1.02 V at ss_cold, where
* the ring's trip margin is 0.21 V at TRIM 0 and 128
XMB IRAIL IRAIL MID VSS sg13_hv_nmos w=1u l=2.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

* FOLLOWER
* In an isolated p-well tied to RAIL, so that its V_GS carries no body effect. On the substrate it
* needed its gate 0.25 V higher, which left XMPA no headroom at TRIM 255, ss_cold, 2.1 V. gm/ID 28
* at L 2u for 0.84 uA of ring load at tt, TRIM 128
XMF VDD IRAIL RAIL RAIL sg13_hv_nmos w=10u l=2u ng=1 m=16 as=4p ad=4p ps=20.8u pd=20.8u
XISO RAIL VDD VSS isolbox w=60u l=14u

* DECOUPLING
XC1 RAIL VSS cap_cmim w=29u l=29u
XC2 RAIL VSS cap_cmim w=29u l=29u
XC3 RAIL VSS cap_cmim w=29u l=29u
XC4 RAIL VSS cap_cmim w=29u l=29u

xwires IRAIL MID RAIL VSS rail_wires
.ends rail
