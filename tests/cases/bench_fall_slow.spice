* bench_fall_slow.spice  gain of 2, rising edge 414 ns, falling 691 ns
* ----------------------------------------------------------------------

.subckt opamp VDD VSS INP INN OUT IBIAS
egain     drive   VSS     INP     VSS     2
bcharge   VSS     held    i = V(drive,held) / (V(drive,held) > 0 ? 60k : 100k)
cpole     held    VSS     1p
ebuffer   OUT     VSS     held    VSS     1
rbias     IBIAS   VSS     100k
.ends opamp
