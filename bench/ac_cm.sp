* ac_cm.sp  open-loop gain at both ends of the input range
* ----------------------------------------------------------------------
* As ac.sp, with the inputs at VSS - 0.1 V in one amplifier and at
* VDD - 1.75 V in the other. The lower 100 kOhm returns to a source at
* 2 Vcm - VDD/2, so each output sits at VDD/2, and the bench prints the
* level each output reached.

* KLU, as in step.sp: the default solver's figures, in less time
.option klu

vsupply   vdd     0       {vdd}
vref      ref     0       {vdd}

vin_l     inp_l   0       dc -0.1 ac 1
vret_l    ret_l   0       {-0.2 - vdd/2}
ibias_l   ref     bias_l  5u
x_low     vdd     0       inp_l   inn_l   out_l   bias_l  opamp
cload_l   out_l   0       10p
rtop_l    out_l   mid_l   100k
rbot_l    mid_l   ret_l   100k
lbreak_l  mid_l   inn_l   1e9
cbreak_l  inn_l   0       1

vin_h     inp_h   0       dc {vdd-1.75} ac 1
vret_h    ret_h   0       {2*(vdd-1.75) - vdd/2}
ibias_h   ref     bias_h  5u
x_high    vdd     0       inp_h   inn_h   out_h   bias_h  opamp
cload_h   out_h   0       10p
rtop_h    out_h   mid_h   100k
rbot_h    mid_h   ret_h   100k
lbreak_h  mid_h   inn_h   1e9
cbreak_h  inn_h   0       1

.control
op
echo "out_low_v = $&v(out_l)"
echo "out_high_v = $&v(out_h)"
ac dec 10 0.1 100
meas ac dc_gain_low_db find vdb(out_l) at=1
meas ac dc_gain_high_db find vdb(out_h) at=1
echo "dc_gain_low_db = $&dc_gain_low_db"
echo "dc_gain_high_db = $&dc_gain_high_db"
.endc
.end
