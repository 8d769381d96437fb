* bench_pole_990.spice  single-pole gain of 2, settles in 990 ns
* ----------------------------------------------------------------------

.subckt opamp VDD VSS INP INN OUT IBIAS
egain     drive   VSS     INP     VSS     2
rpole     drive   held    143.317k
cpole     held    VSS     1p
ebuffer   OUT     VSS     held    VSS     1
rbias     IBIAS   VSS     100k
.ends opamp
