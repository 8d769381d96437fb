* ac.sp  open-loop gain, and the loop gain of the gain-of-2 configuration
* ----------------------------------------------------------------------
* x1, the open loop: the gain-of-2 network (100 kOhm, 100 kOhm) sets the
* DC bias through an inductor that is open for AC, and a capacitor holds
* INN at AC ground, so v(out) over the input is the open-loop gain with
* the network's load. It gives the DC gain, and the margin of the
* open-loop gain where it falls through 1 (follower_margin_deg). That
* gain carries the network's DC load on OUT, which a follower does not
* have, so the figure is not the margin of a unity-gain follower.
*
* x2 and x3, the loop: the gain-of-2 configuration itself, with the
* network on INN, broken at INN by Middlebrook's double injection, so
* that the network keeps its real load, the capacitance of INN.
* x2 has a voltage in series between the network's tap (midv) and INN
* (innv): Tv = -v(midv) / v(innv). x3 has a current injected where the
* tap meets INN (joini), and senses the current from there into the
* network (vnet) and into INN (vamp): Ti = i(vnet) / i(vamp). The loop
* gain is T = (Tv Ti - 1) / (Tv + Ti + 2), written over i(vamp) so that
* an input that draws no current (Ti infinite, T = Tv) divides by no
* zero, and the phase margin is read where |T| falls through 1. Both
* copies close the loop at DC, so INP at VDD/4 sets the output at VDD/2.

* KLU, as in step.sp: the default solver's figures, in less time
.option klu

vsupply   vdd     0       {vdd}
vref      ref     0       {vdd}

* the open loop
ibias     ref     bias    5u
vin       inp     0       dc {vdd/4} ac 1
x1        vdd     0       inp     inn     out     bias    opamp
cload     out     0       10p
rtop      out     mid     100k
rbot      mid     0       100k
lbreak    mid     inn     1e9
cbreak    inn     0       1

* the loop, voltage injection
vinl      inl     0       dc {vdd/4}
ibiasv    ref     biasv   5u
x2        vdd     0       inl     innv    outv    biasv   opamp
cloadv    outv    0       10p
rtopv     outv    midv    100k
rbotv     midv    0       100k
vinj      innv    midv    dc 0 ac 1

* the loop, current injection
ibiasi    ref     biasi   5u
x3        vdd     0       inl     inni    outi    biasi   opamp
cloadi    outi    0       10p
rtopi     outi    midi    100k
rboti     midi    0       100k
vnet      joini   midi    0
vamp      joini   inni    0
iinj      0       joini   dc 0 ac 1

.control
ac dec 40 0.1 1g
let gain_db = vdb(out)
let gain_deg = cph(v(out)) * 180 / pi
meas ac dc_gain_db find gain_db at=1
meas ac unity when gain_db=0 fall=1
meas ac unity_phase find gain_deg at=unity
let follower_margin_deg = 180 + unity_phase
let tv = -v(midv) / v(innv)
let loop = (tv * i(vnet) - i(vamp)) / (tv * i(vamp) + i(vnet) + 2 * i(vamp))
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi
meas ac crossover when loop_db=0 fall=1
meas ac crossover_phase find loop_deg at=crossover
let phase_margin_deg = 180 + crossover_phase
echo "dc_gain_db = $&dc_gain_db"
echo "phase_margin_deg = $&phase_margin_deg"
echo "crossover_hz = $&crossover"
echo "follower_margin_deg = $&follower_margin_deg"
echo "follower_crossover_hz = $&unity"
.endc
.end
