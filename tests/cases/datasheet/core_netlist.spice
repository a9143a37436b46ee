* fixture: the placement structure of chimed_core_earpiece (subcircuit bodies left out)
.subckt bias vdd vss o
.ends
.subckt comparator a b y vdd vss
.ends
.subckt bridge_leg g o vdd vss
.ends
.subckt bridge ga gb oa ob vdd vss
Xa ga oa vdd vss bridge_leg
Xb gb ob vdd vss bridge_leg
.ends
.subckt leg p o vdd vss
Xpw p o vdd vss bridge_leg
.ends
.subckt chimed_core_earpiece VDD VSS INP INN OUTA OUTB
Xbias VDD VSS b bias
Xcmpa INP t pa VDD VSS comparator
Xcmpb INN t pb VDD VSS comparator
Xlega pa OUTA VDD VSS leg
Xlegb pb OUTB VDD VSS leg
.ends
