* The cells of bench bench
.subckt cell vcc vss a b
R1 vcc mid 1k
R2 mid a 1k
C1 mid vss 1f
R3 a b 2k
C2 b vss 1f
.ends cell
