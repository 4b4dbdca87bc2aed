* coil with its loss split in two
.subckt alykvco_coil P N
l1 P M 3n
r1 M K 3.38
r2 K N 3.38
.ends alykvco_coil
