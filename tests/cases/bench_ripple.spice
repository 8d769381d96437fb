* bench_ripple.spice  single pole with 5 mV of 1 MHz output ripple
* ----------------------------------------------------------------------

.subckt opamp VDD VSS INP INN OUT IBIAS
egain     drive   VSS     INP     VSS     2
rpole     drive   held    100k
cpole     held    VSS     1p
ebuffer   quiet   VSS     held    VSS     1
vripple   OUT     quiet   sin(0 5m 1meg)
rbias     IBIAS   VSS     100k
.ends opamp
