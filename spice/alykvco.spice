* alykvco: core, bias DAC and output buffer

.subckt alykvco VDD VSS LP LN VTUNE IREF VREF EN ATRIM1 ATRIM0 B3 B2 B1 B0
+ R7 R6 R5 R4 R3 R2 R1 R0 C7 C6 C5 C4 C3 C2 C1 C0 OUTP OUTN
xcore VDD VSS LP LN VTUNE VBIAS IREF EN ATRIM1 ATRIM0 B3 B2 B1 B0 NBIAS alykvco_core
xdac VDD VSS VREF R7 R6 R5 R4 R3 R2 R1 R0 C7 C6 C5 C4 C3 C2 C1 C0 VBIAS alykvco_dac
xbuffer VDD VSS LP LN OUTP OUTN IREF EN alykvco_buffer
.ends alykvco
