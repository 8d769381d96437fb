* iq.sp  quiescent current of the amplifier
* ----------------------------------------------------------------------
* Unity-gain follower at 1.0 V, 10 pF, no resistive load. IBIAS comes
* from a reference of its own, so vsupply carries VDD alone, and the
* figure adds the 5 uA reference.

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
let supply_ua = -i(vsupply) * 1e6 + 5
echo "supply_ua = $&supply_ua"
.endc
.end
