* bench_vss_past.spice  VSS gain just past both limits
* ----------------------------------------------------------------------
* The VSS gain g0 + j omega k, both paths referred to the bench ground,
* solved for 20 log10(2 / |g|) = 59.9 dB at 10 kHz and 29.9 dB at 1 MHz.
* The capacitor's current through vslope is j omega 1 nF v(VSS).

.subckt opamp VDD VSS INP INN OUT IBIAS
.param g0 = 1.919433e-3  k = 1.017782e-8
cslope    VSS     slope   1e-9
vslope    slope   0       0
hslope    rate    0       vslope  {k / 1e-9}
bout      OUT     0       v = 2 * V(INP) + {g0} * V(VSS) + V(rate)
rbias     IBIAS   VSS     100k
.ends opamp
