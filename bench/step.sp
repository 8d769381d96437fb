* step.sp  settling of the gain-of-2 amplifier, both edges
* ----------------------------------------------------------------------
* The input steps by 1 V about VDD/4 with 1 ns edges, up at 100 ns and
* down at 1300 ns. Each edge settles when the output last leaves a band
* of 2 mV (0.1 % of the 2 V ideal step) centred on the output before the
* edge plus or minus 2 V. The figure is the slower edge, counted from the
* start of its input edge. An edge that ends its 1.2 us window outside
* the band reads 1200 ns.

* KLU solves the extracted netlist, with its wire resistors, to the
* figures of ngspice's default solver and faster: the step bench at tt
* took 35 s against 120 s, the ac bench at ff_cold 5.2 s against 7.8 s,
* on the extracted netlist of commit ef671ba, one run each on one core.
.option klu

vsupply   vdd     0       {vdd}
vref      ref     0       {vdd}
ibias     ref     bias    5u
vin       inp     0       pwl(0 {vdd/4-0.5} 100n {vdd/4-0.5} 101n {vdd/4+0.5} 1300n {vdd/4+0.5} 1301n {vdd/4-0.5})
x1        vdd     0       inp     inn     out     bias    opamp
cload     out     0       10p
rtop      out     inn     100k
rbot      inn     0       100k

.control
tran 0.5n 2.5u 0 0.5n
meas tran before_rise find v(out) at=99n
meas tran before_fall find v(out) at=1299n
let rise_target = before_rise + 2
let fall_target = before_fall - 2
let last_rise = 100n
let last_fall = 1300n
let count = length(time)
let i = 0
while i < count
    let t = time[i]
    let v = v(out)[i]
    if (t > 100n) & (t <= 1300n)
        if abs(v - rise_target) > 2m
            let last_rise = t
        end
    end
    if (t > 1300n) & (t <= 2500n)
        if abs(v - fall_target) > 2m
            let last_fall = t
        end
    end
    let i = i + 1
end
let rise_ns = (last_rise - 100n) * 1e9
let fall_ns = (last_fall - 1300n) * 1e9
let settling_ns = rise_ns
if fall_ns > rise_ns
    let settling_ns = fall_ns
end
echo "settling_ns = $&settling_ns"
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
.endc
.end
