* bench_ideal.spice  gain of 100 dB drawing 100 uA from VDD
* ----------------------------------------------------------------------

.subckt opamp VDD VSS INP INN OUT IBIAS
egain     OUT     VSS     INP     INN     1e5
rsupply   VDD     VSS     33k
rbias     IBIAS   VSS     100k
.ends opamp
