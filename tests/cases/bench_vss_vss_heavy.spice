* bench_vss_vss_heavy.spice  gain of 2, 1e-6 of VDD and 0.5 of VSS
* ----------------------------------------------------------------------

.subckt opamp VDD VSS INP INN OUT IBIAS
.param g_vdd = 1e-6  g_vss = 0.5
bout      OUT     0       v = 2 * V(INP) + {g_vdd} * V(VDD) + {g_vss} * V(VSS)
rbias     IBIAS   VSS     100k
.ends opamp
