.subckt rstring RT TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VSS
* Units are rppd of 1.77 kohm (4 LSB of 441 ohm). Switch i has 2^(7-i) fingers of 0.65 um at
* 1.1 kohm a finger (1.2 V gate), a fiftieth of its segment. The LSB end sits at VSS so that the
* gate current of the widest switches returns without crossing the string.

* BASE
* Six units that no switch bypasses. With the rsil section they hold R at TRIM 255 near R(128)/2.1,
* which the trim range needs, and they sit at the RT end, in the string's array
XRB_0 RT base1 VSS rppd w=1u l=6.6u b=0 m=1
XRB_1 base1 base2 VSS rppd w=1u l=6.6u b=0 m=1
XRB_2 base2 base3 VSS rppd w=1u l=6.6u b=0 m=1
XRB_3 base3 base4 VSS rppd w=1u l=6.6u b=0 m=1
XRB_4 base4 base5 VSS rppd w=1u l=6.6u b=0 m=1
XRB_5 base5 head VSS rppd w=1u l=6.6u b=0 m=1

* BIT 7
XR7_0 head seg7_1 VSS rppd w=1u l=6.6u b=0 m=1
XR7_1 seg7_1 seg7_2 VSS rppd w=1u l=6.6u b=0 m=1
XR7_2 seg7_2 seg7_3 VSS rppd w=1u l=6.6u b=0 m=1
XR7_3 seg7_3 seg7_4 VSS rppd w=1u l=6.6u b=0 m=1
XR7_4 seg7_4 seg7_5 VSS rppd w=1u l=6.6u b=0 m=1
XR7_5 seg7_5 seg7_6 VSS rppd w=1u l=6.6u b=0 m=1
XR7_6 seg7_6 seg7_7 VSS rppd w=1u l=6.6u b=0 m=1
XR7_7 seg7_7 seg7_8 VSS rppd w=1u l=6.6u b=0 m=1
XR7_8 seg7_8 seg7_9 VSS rppd w=1u l=6.6u b=0 m=1
XR7_9 seg7_9 seg7_10 VSS rppd w=1u l=6.6u b=0 m=1
XR7_10 seg7_10 seg7_11 VSS rppd w=1u l=6.6u b=0 m=1
XR7_11 seg7_11 seg7_12 VSS rppd w=1u l=6.6u b=0 m=1
XR7_12 seg7_12 seg7_13 VSS rppd w=1u l=6.6u b=0 m=1
XR7_13 seg7_13 seg7_14 VSS rppd w=1u l=6.6u b=0 m=1
XR7_14 seg7_14 seg7_15 VSS rppd w=1u l=6.6u b=0 m=1
XR7_15 seg7_15 seg7_16 VSS rppd w=1u l=6.6u b=0 m=1
XR7_16 seg7_16 seg7_17 VSS rppd w=1u l=6.6u b=0 m=1
XR7_17 seg7_17 seg7_18 VSS rppd w=1u l=6.6u b=0 m=1
XR7_18 seg7_18 seg7_19 VSS rppd w=1u l=6.6u b=0 m=1
XR7_19 seg7_19 seg7_20 VSS rppd w=1u l=6.6u b=0 m=1
XR7_20 seg7_20 seg7_21 VSS rppd w=1u l=6.6u b=0 m=1
XR7_21 seg7_21 seg7_22 VSS rppd w=1u l=6.6u b=0 m=1
XR7_22 seg7_22 seg7_23 VSS rppd w=1u l=6.6u b=0 m=1
XR7_23 seg7_23 seg7_24 VSS rppd w=1u l=6.6u b=0 m=1
XR7_24 seg7_24 seg7_25 VSS rppd w=1u l=6.6u b=0 m=1
XR7_25 seg7_25 seg7_26 VSS rppd w=1u l=6.6u b=0 m=1
XR7_26 seg7_26 seg7_27 VSS rppd w=1u l=6.6u b=0 m=1
XR7_27 seg7_27 seg7_28 VSS rppd w=1u l=6.6u b=0 m=1
XR7_28 seg7_28 seg7_29 VSS rppd w=1u l=6.6u b=0 m=1
XR7_29 seg7_29 seg7_30 VSS rppd w=1u l=6.6u b=0 m=1
XR7_30 seg7_30 seg7_31 VSS rppd w=1u l=6.6u b=0 m=1
XR7_31 seg7_31 tap7 VSS rppd w=1u l=6.6u b=0 m=1
XM7 head TRIM7 tap7 VSS sg13_lv_nmos w=0.65u l=0.13u ng=1 as=0.221p ad=0.221p ps=1.98u pd=1.98u

* BIT 6
XR6_0 tap7 seg6_1 VSS rppd w=1u l=6.6u b=0 m=1
XR6_1 seg6_1 seg6_2 VSS rppd w=1u l=6.6u b=0 m=1
XR6_2 seg6_2 seg6_3 VSS rppd w=1u l=6.6u b=0 m=1
XR6_3 seg6_3 seg6_4 VSS rppd w=1u l=6.6u b=0 m=1
XR6_4 seg6_4 seg6_5 VSS rppd w=1u l=6.6u b=0 m=1
XR6_5 seg6_5 seg6_6 VSS rppd w=1u l=6.6u b=0 m=1
XR6_6 seg6_6 seg6_7 VSS rppd w=1u l=6.6u b=0 m=1
XR6_7 seg6_7 seg6_8 VSS rppd w=1u l=6.6u b=0 m=1
XR6_8 seg6_8 seg6_9 VSS rppd w=1u l=6.6u b=0 m=1
XR6_9 seg6_9 seg6_10 VSS rppd w=1u l=6.6u b=0 m=1
XR6_10 seg6_10 seg6_11 VSS rppd w=1u l=6.6u b=0 m=1
XR6_11 seg6_11 seg6_12 VSS rppd w=1u l=6.6u b=0 m=1
XR6_12 seg6_12 seg6_13 VSS rppd w=1u l=6.6u b=0 m=1
XR6_13 seg6_13 seg6_14 VSS rppd w=1u l=6.6u b=0 m=1
XR6_14 seg6_14 seg6_15 VSS rppd w=1u l=6.6u b=0 m=1
XR6_15 seg6_15 tap6 VSS rppd w=1u l=6.6u b=0 m=1
XM6 tap7 TRIM6 tap6 VSS sg13_lv_nmos w=1.3u l=0.13u ng=2 as=0.442p ad=0.442p ps=3.28u pd=3.28u

* BIT 5
XR5_0 tap6 seg5_1 VSS rppd w=1u l=6.6u b=0 m=1
XR5_1 seg5_1 seg5_2 VSS rppd w=1u l=6.6u b=0 m=1
XR5_2 seg5_2 seg5_3 VSS rppd w=1u l=6.6u b=0 m=1
XR5_3 seg5_3 seg5_4 VSS rppd w=1u l=6.6u b=0 m=1
XR5_4 seg5_4 seg5_5 VSS rppd w=1u l=6.6u b=0 m=1
XR5_5 seg5_5 seg5_6 VSS rppd w=1u l=6.6u b=0 m=1
XR5_6 seg5_6 seg5_7 VSS rppd w=1u l=6.6u b=0 m=1
XR5_7 seg5_7 tap5 VSS rppd w=1u l=6.6u b=0 m=1
XM5 tap6 TRIM5 tap5 VSS sg13_lv_nmos w=2.6u l=0.13u ng=4 as=0.884p ad=0.884p ps=5.88u pd=5.88u

* BIT 4
XR4_0 tap5 seg4_1 VSS rppd w=1u l=6.6u b=0 m=1
XR4_1 seg4_1 seg4_2 VSS rppd w=1u l=6.6u b=0 m=1
XR4_2 seg4_2 seg4_3 VSS rppd w=1u l=6.6u b=0 m=1
XR4_3 seg4_3 tap4 VSS rppd w=1u l=6.6u b=0 m=1
XM4 tap5 TRIM4 tap4 VSS sg13_lv_nmos w=5.2u l=0.13u ng=8 as=1.768p ad=1.768p ps=11.08u pd=11.08u

* BIT 3
XR3_0 tap4 seg3_1 VSS rppd w=1u l=6.6u b=0 m=1
XR3_1 seg3_1 tap3 VSS rppd w=1u l=6.6u b=0 m=1
XM3 tap4 TRIM3 tap3 VSS sg13_lv_nmos w=10.4u l=0.13u ng=16 as=3.536p ad=3.536p ps=21.48u pd=21.48u

* BIT 2
XR2_0 tap3 tap2 VSS rppd w=1u l=6.6u b=0 m=1
XM2 tap3 TRIM2 tap2 VSS sg13_lv_nmos w=20.8u l=0.13u ng=32 as=7.072p ad=7.072p ps=42.28u pd=42.28u

* BIT 1
XR1_0 tap2 tap1 VSS rppd w=1u l=6.6u b=0 m=1
XR1_1 tap2 tap1 VSS rppd w=1u l=6.6u b=0 m=1
XM1 tap2 TRIM1 tap1 VSS sg13_lv_nmos w=41.6u l=0.13u ng=64 as=14.14p ad=14.14p ps=83.88u pd=83.88u

* BIT 0
XR0_0 tap1 VSS VSS rppd w=1u l=6.6u b=0 m=1
XR0_1 tap1 VSS VSS rppd w=1u l=6.6u b=0 m=1
XR0_2 tap1 VSS VSS rppd w=1u l=6.6u b=0 m=1
XR0_3 tap1 VSS VSS rppd w=1u l=6.6u b=0 m=1
XM0 tap1 TRIM0 VSS VSS sg13_lv_nmos w=83.2u l=0.13u ng=128 as=28.29p ad=28.29p ps=167.1u pd=167.1u

.ends
