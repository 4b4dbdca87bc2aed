* The cells of bench enable
* alykvco_core, extracted by the project
.subckt alykvco_core VDD VSS
.ends
