* small extracted cell
.subckt cell a b vss
R1 a mid 10
R2 inner 0 5
C1 mid inner 2.5e-17
X1 a mid inner vss npn13G2
+ Nx=1 le=0.9u
X2 inner b vss rppd w=1u l=1u
C2 b vss 1e-15
R3 mid b 3
C3 a inner 1e-18
.ends cell
.end
