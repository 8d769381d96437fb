* bench_carry_1010.spice  single-pole gain of 2, the step bench's figure 1010 ns
* ----------------------------------------------------------------------

.subckt opamp VDD VSS INP INN OUT IBIAS
egain     drive   VSS     INP     VSS     2
rpole     drive   held    141.438k
cpole     held    VSS     1p
ebuffer   OUT     VSS     held    VSS     1
rbias     IBIAS   VSS     100k
.ends opamp
