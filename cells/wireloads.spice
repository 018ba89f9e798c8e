* ESTIMATED WIRE LOADS
* About 0.2 fF per um of wire from the planned floorplan, for the blocks that are not drawn yet.
* The drawn core (ref, rstring, ring) takes its capacitance from extraction.

.subckt rail_wires IRAIL MID RAIL VSS
C1 IRAIL VSS 10f
C2 MID VSS 2f
C3 RAIL VSS 20f
.ends rail_wires

.subckt restorer_wires INP INN LATCHP LATCHN GATED CLK FEEDN FEEDP STACK SOURCEN SOURCEP VSS
C1 INP VSS 2f
C2 INN VSS 2f
C3 LATCHP VSS 2f
C4 LATCHN VSS 2f
C5 GATED VSS 1f
C6 CLK VSS 10f
* The series nodes (FEEDN, FEEDP, STACK, SOURCEN, SOURCEP) join two devices of different length that sit in
* separate columns, about 2.5 um of Metal1 each. Magic's IHP rules give 0.085 fF/um to substrate
* for a 0.16 um line, about 0.2 fF/um with its neighbours. Left at their 0.1 fF of junction, these
* nodes stopped ngspice at the latch's flip (doc/failures.rst).
C7 FEEDN VSS 0.5f
C8 FEEDP VSS 0.5f
C9 STACK VSS 0.5f
C10 SOURCEN VSS 0.5f
C11 SOURCEP VSS 0.5f
.ends restorer_wires

.subckt plain_ring_wires BIASN BIASP N1 N2 N3 N4 N5 GATED CLK VSS
C1 BIASN VSS 12f
C2 BIASP VSS 12f
C3 N1 VSS 2f
C4 N2 VSS 2f
C5 N3 VSS 2f
C6 N4 VSS 2f
C7 N5 VSS 3f
C8 GATED VSS 1f
C9 CLK VSS 10f
.ends plain_ring_wires
