* bench_clamp.spice  open-loop gain of 1e4 clipped 100 mV and 150 mV in
* ----------------------------------------------------------------------

.subckt opamp VDD VSS INP INN OUT IBIAS
bdrive    drive   VSS     v = min(max(1e4 * V(INP,INN) + V(VDD,VSS) / 2, 0.10), V(VDD,VSS) - 0.15)
rout      drive   OUT     1
rbias     IBIAS   VSS     100k
.ends opamp
