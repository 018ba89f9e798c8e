.subckt core VDD VSS EN TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IRAIL RAIL OUTP OUTN
xref VDD VSS EN RT IRING IRAIL ref
xstring RT TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VSS rstring
xring RAIL VSS IRING OUTP OUTN ring
.ends core
