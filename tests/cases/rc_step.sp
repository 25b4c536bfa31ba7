* RC step for the ngspice session tests
v1 a m pwl(0 0 1f 1)
v2 m 0 0
r1 a b 1k
c1 b 0 1p
.end
