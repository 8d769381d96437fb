* iq.sp  quiescent current of the amplifier
* ----------------------------------------------------------------------
* Unity-gain follower at 1.0 V, 10 pF, no resistive load. IBIAS comes
* from a reference of its own, so vsupply carries VDD alone, and the
* figure adds the 5 uA reference.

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
let supply_ua = -i(vsupply) * 1e6 + 5
echo "supply_ua = $&supply_ua"
.endc
.end
