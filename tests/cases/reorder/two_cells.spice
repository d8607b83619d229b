* two cells
.subckt first a b
R1 a m 1
R2 m b 2
C1 m 0 1f
.ends first

.subckt second a b
R1 a m 1
C1 m b 1f
.ends second
.end
