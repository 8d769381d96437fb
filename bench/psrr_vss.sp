* psrr_vss.sp  ground rejection of the gain-of-2 amplifier
* ----------------------------------------------------------------------
* 1 V AC on the amplifier's VSS pin alone. The input, the network, the
* load and both references return to the bench ground, so v(out) is the
* output that a ground-referred load sees. PSRR = 20 log10(2 / |vout/vss|).

* KLU, as in step.sp: the default solver's figures, in less time
.option klu

vsupply   vdd     0       {vdd}
vground   vss     0       dc 0 ac 1
vref      ref     0       {vdd}
ibias     ref     bias    5u
vin       inp     0       {vdd/4}
x1        vdd     vss     inp     inn     out     bias    opamp
cload     out     0       10p
rtop      out     inn     100k
rbot      inn     0       100k

.control
ac dec 20 1k 10meg
meas ac ground_gain_10k find vm(out) at=10k
meas ac ground_gain_1m find vm(out) at=1meg
let psrr_10k_db = 20 * log10(2 / ground_gain_10k)
let psrr_1m_db = 20 * log10(2 / ground_gain_1m)
echo "psrr_10k_db = $&psrr_10k_db"
echo "psrr_1m_db = $&psrr_1m_db"
.endc
.end
