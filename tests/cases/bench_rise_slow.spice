* bench_rise_slow.spice  gain of 2, rising edge 691 ns, falling 414 ns
* ----------------------------------------------------------------------

* The current is zero where the two resistances swap, so the switch
* leaves no step.
.subckt opamp VDD VSS INP INN OUT IBIAS
egain     drive   VSS     INP     VSS     2
bcharge   VSS     held    i = V(drive,held) / (V(drive,held) > 0 ? 100k : 60k)
cpole     held    VSS     1p
ebuffer   OUT     VSS     held    VSS     1
rbias     IBIAS   VSS     100k
.ends opamp
