* swing.sp  output headroom to each rail, open loop
* ----------------------------------------------------------------------
* 100 mV of differential overdrive about 1.0 V, 10 kOhm to VDD/2 and
* 10 pF at the output. One amplifier is driven high and one low.

* KLU, as in step.sp: the default solver's figures, in less time
.option klu

vsupply   vdd     0       {vdd}
vref      ref     0       {vdd}
vhalf     half    0       {vdd/2}
vhigh_p   inp_h   0       1.05
vhigh_n   inn_h   0       0.95
vlow_p    inp_l   0       0.95
vlow_n    inn_l   0       1.05

ibias_h   ref     bias_h  5u
x_high    vdd     0       inp_h   inn_h   out_h   bias_h  opamp
rload_h   out_h   half    10k
cload_h   out_h   0       10p

ibias_l   ref     bias_l  5u
x_low     vdd     0       inp_l   inn_l   out_l   bias_l  opamp
rload_l   out_l   half    10k
cload_l   out_l   0       10p

.control
op
let headroom_high_mv = (v(vdd) - v(out_h)) * 1000
let headroom_low_mv = v(out_l) * 1000
echo "headroom_high_mv = $&headroom_high_mv"
echo "headroom_low_mv = $&headroom_low_mv"
.endc
.end
