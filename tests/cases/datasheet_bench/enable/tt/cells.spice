* The cells of bench enable
* alykvco_dac
.subckt alykvco_dac VDD VSS
.ends
