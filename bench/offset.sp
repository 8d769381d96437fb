* offset.sp  input offset of the amplifier, one sample a run
* ----------------------------------------------------------------------
* Unity-gain follower at 1.0 V and 10 pF. The figure is signed, so the
* spread over samples is the mismatch alone.

* KLU solves the extracted netlist, with its wire resistors, to the
* figures of ngspice's default solver and faster: the step bench at tt
* took 35 s against 120 s, the ac bench at ff_cold 5.2 s against 7.8 s,
* on the extracted netlist of commit ef671ba, one run each on one core.
.option klu

vsupply   vdd     0       {vdd}
vref      ref     0       {vdd}
ibias     ref     bias    5u
vin       inp     0       1.0
x1        vdd     0       inp     out     out     bias    opamp
cload     out     0       10p

.control
op
let offset_mv = (v(out) - v(inp)) * 1000
echo "offset_mv = $&offset_mv"
.endc
.end
