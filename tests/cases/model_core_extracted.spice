* extracted core, flat
.subckt alykvco_core VDD VSS LP LN VTUNE VBIAS IREF EN ATRIM1 ATRIM0 B3 B2 B1 B0 NBIAS
.ends alykvco_core
