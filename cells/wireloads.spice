* ESTIMATED WIRE LOADS
* About 0.2 fF per um of wire from the planned floorplan. A block's subcircuit drops out of its
* netlist once the block is drawn and extracted.

.subckt ref_wires gate_p gate_n cascode_n cascode_p drain2 source2 drain_p2 stack_n ring_tap en_b latch disable start_b inject EN RT IRING IRAIL VSS
Cgate_p gate_p VSS 10f
Cgate_n gate_n VSS 8f
Ccascode_n cascode_n VSS 3f
Ccascode_p cascode_p VSS 4f
Cdrain2 drain2 VSS 2f
Csource2 source2 VSS 5f
Cdrain_p2 drain_p2 VSS 2f
Cstack_n stack_n VSS 1f
Cring_tap ring_tap VSS 2f
Cen_b en_b VSS 2f
Clatch latch VSS 2f
Cdisable disable VSS 3f
Cstart_b start_b VSS 2f
Cinject inject VSS 2f
CEN EN VSS 5f
CRT RT VSS 10f
CIRING IRING VSS 20f
CIRAIL IRAIL VSS 20f
.ends

.subckt rstring_wires RT tap7 tap6 tap5 tap4 tap3 tap2 tap1 TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VSS
CRT RT VSS 4f
Ctap7 tap7 VSS 3f
Ctap6 tap6 VSS 3f
Ctap5 tap5 VSS 3f
Ctap4 tap4 VSS 3f
Ctap3 tap3 VSS 3f
Ctap2 tap2 VSS 3f
Ctap1 tap1 VSS 3f
CTRIM7 TRIM7 VSS 12f
CTRIM6 TRIM6 VSS 12f
CTRIM5 TRIM5 VSS 12f
CTRIM4 TRIM4 VSS 12f
CTRIM3 TRIM3 VSS 12f
CTRIM2 TRIM2 VSS 12f
CTRIM1 TRIM1 VSS 12f
CTRIM0 TRIM0 VSS 12f
.ends

.subckt rail_wires IRAIL MID RAIL VSS
C1 IRAIL VSS 10f
C2 MID VSS 2f
C3 RAIL VSS 20f
.ends rail_wires

.subckt ring_wires OUTP OUTN N2 N3 N4 IRING BIASP RAIL VSS
C1 OUTP VSS 8f
C2 OUTN VSS 8f
C3 N2 VSS 3f
C4 N3 VSS 3f
C5 N4 VSS 3f
C6 IRING VSS 10f
C7 BIASP VSS 4f
C8 RAIL VSS 10f
.ends ring_wires

.subckt restorer_wires INP INN LATCHP LATCHN GATED CLK VSS
C1 INP VSS 2f
C2 INN VSS 2f
C3 LATCHP VSS 2f
C4 LATCHN VSS 2f
C5 GATED VSS 1f
C6 CLK VSS 10f
.ends restorer_wires
