* bench_vss_vdd_heavy.spice  gain of 2, 0.5 of VDD and 1e-6 of VSS
* ----------------------------------------------------------------------

.subckt opamp VDD VSS INP INN OUT IBIAS
.param g_vdd = 0.5  g_vss = 1e-6
bout      OUT     0       v = 2 * V(INP) + {g_vdd} * V(VDD) + {g_vss} * V(VSS)
rbias     IBIAS   VSS     100k
.ends opamp
