* bench_gain_error.spice  single pole with gain 1.99, ends 10 mV short
* ----------------------------------------------------------------------

.subckt opamp VDD VSS INP INN OUT IBIAS
egain     drive   VSS     INP     VSS     1.99
rpole     drive   held    100k
cpole     held    VSS     1p
ebuffer   OUT     VSS     held    VSS     1
rbias     IBIAS   VSS     100k
.ends opamp
