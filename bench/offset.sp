* offset.sp  input offset of the amplifier, one sample a run
* ----------------------------------------------------------------------
* Unity-gain follower at 1.0 V and 10 pF. The figure is signed, so the
* spread over samples is the mismatch alone.

* KLU, as in step.sp: the default solver's figures, in less time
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
