* coil written in other units
.subckt alykvco_coil P N
L1 P M 0.0025u
R1 M N 5.5
.ends alykvco_coil
