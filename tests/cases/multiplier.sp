* Multiplier cases for the netlist test

.subckt cell a b
r1 a b 1k
.ends cell

* repeated instances are fine
xone n1 n2 cell
xtwo n1 n2 cell m=1

* a multiplier on our own cell, plain and on a continuation line
xtwice n1 n2 cell m=2
xcontinued n1 n2
+ cell m=3

* a kit device may carry m=
xkit n1 n2 vss rppd w=1u l=1u m=2
