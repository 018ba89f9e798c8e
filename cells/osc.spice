.include core.spice

.subckt osc VDD VDDD VSS EN TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CLK
xcore VDD VSS EN TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IRAIL RAIL OUTP OUTN core
xrail VDD VSS IRAIL RAIL rail
xrestorer VDDD VSS EN OUTP OUTN CLK restorer
.ends osc
