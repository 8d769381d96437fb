* bench_offset.spice  gain of 120 dB with 1.5 mV of input offset
* ----------------------------------------------------------------------

.subckt opamp VDD VSS INP INN OUT IBIAS
voffset   shifted INP     1.5m
egain     OUT     VSS     shifted INN     1e6
rbias     IBIAS   VSS     100k
.ends opamp
