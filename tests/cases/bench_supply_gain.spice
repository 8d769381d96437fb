* bench_supply_gain.spice  gain of 2, 0.002 of VDD at the output
* ----------------------------------------------------------------------

.subckt opamp VDD VSS INP INN OUT IBIAS
bout      OUT     VSS     v = 2 * V(INP,VSS) + 0.002 * V(VDD,VSS)
rbias     IBIAS   VSS     100k
.ends opamp
