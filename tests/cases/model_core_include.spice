* The cells of a bench, the core from another file
.include "model_core_extracted.spice"
.subckt alykvco_dac VDD VSS VREF VBIAS
.ends alykvco_dac
