* op.sp  operating point of the amplifier as a unity-gain follower
* ----------------------------------------------------------------------
* The input sits at 1.0 V, the output drives 10 pF and 5 uA flows into
* IBIAS from a reference of its own, so vsupply carries VDD alone.

vsupply   vdd     0       {vdd}
vref      ref     0       {vdd}
vin       inp     0       1.0
ibias     ref     bias    5u
x1        vdd     0       inp     out     out     bias    opamp
cload     out     0       10p

.control
op
let supply_ua = -i(vsupply) * 1e6 + 5
echo "supply_ua = $&supply_ua"
echo "out_v = $&v(out)"
.endc
.end
