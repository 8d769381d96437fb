* bench_vss_ota.spice  transconductance amplifier, VSS path to ground
* ----------------------------------------------------------------------
* Both output currents return to the bench ground, and the bench's load
* and network alone set the output node, so v(out) / v(VSS) is
* gx / (gm / 2 + 1 / 200 kOhm + j omega 10 pF). A load, network or input
* returned to VSS instead adds j omega 10 pF, about -gm / 2 or gm to the
* numerator.

.subckt opamp VDD VSS INP INN OUT IBIAS
.param gm = 1e-3  gx = 5e-7
gdiff     0       OUT     INP     INN     {gm}
gground   0       OUT     VSS     0       {gx}
rbias     IBIAS   VSS     100k
.ends opamp
