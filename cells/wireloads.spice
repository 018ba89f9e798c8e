* ESTIMATED WIRE LOADS
* About 0.2 fF per um of wire from the planned floorplan, for the blocks that are not drawn yet.
* The drawn core (ref, rstring, ring) takes its capacitance from extraction.

.subckt rail_wires IRAIL MID RAIL VSS
C1 IRAIL VSS 10f
C2 MID VSS 2f
C3 RAIL VSS 20f
.ends rail_wires

.subckt restorer_wires INP INN LATCHP LATCHN GATED CLK VSS
C1 INP VSS 2f
C2 INN VSS 2f
C3 LATCHP VSS 2f
C4 LATCHN VSS 2f
C5 GATED VSS 1f
C6 CLK VSS 10f
.ends restorer_wires
