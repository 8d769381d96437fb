* bench_vss_none.spice  gain of 2 with no path from VSS to the output
* ----------------------------------------------------------------------

.subckt opamp VDD VSS INP INN OUT IBIAS
bout      OUT     0       v = 2 * V(INP)
rbias     IBIAS   VSS     100k
.ends opamp
