* ac.sp  open-loop gain and loop phase margin of the amplifier
* ----------------------------------------------------------------------
* The gain-of-2 network (100 kOhm, 100 kOhm) sets the DC bias through an
* inductor that is open for AC, and a capacitor holds INN at AC ground,
* so v(out) over the input is the open-loop gain with the network's load.
* The loop gain of the gain-of-2 configuration is half of it.

* KLU, as in step.sp: the default solver's figures, in less time
.option klu

vsupply   vdd     0       {vdd}
vref      ref     0       {vdd}
ibias     ref     bias    5u
vin       inp     0       dc {vdd/4} ac 1
x1        vdd     0       inp     inn     out     bias    opamp
cload     out     0       10p
rtop      out     mid     100k
rbot      mid     0       100k
lbreak    mid     inn     1e9
cbreak    inn     0       1

.control
ac dec 40 0.1 1g
let gain_db = vdb(out)
let phase_deg = cph(v(out)) * 180 / pi
meas ac dc_gain_db find gain_db at=1
meas ac crossover when gain_db=6.0206 fall=1
meas ac crossover_phase find phase_deg at=crossover
let phase_margin_deg = 180 + crossover_phase
echo "dc_gain_db = $&dc_gain_db"
echo "phase_margin_deg = $&phase_margin_deg"
echo "crossover_hz = $&crossover"
.endc
.end
