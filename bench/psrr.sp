* psrr.sp  supply rejection of the gain-of-2 amplifier
* ----------------------------------------------------------------------
* 1 V AC on VDD alone, the input at VDD/4. PSRR = 20 log10(2 / |vout/vdd|).

* KLU, as in step.sp: the default solver's figures, in less time
.option klu

vsupply   vdd     0       dc {vdd} ac 1
vref      ref     0       {vdd}
ibias     ref     bias    5u
vin       inp     0       {vdd/4}
x1        vdd     0       inp     inn     out     bias    opamp
cload     out     0       10p
rtop      out     inn     100k
rbot      inn     0       100k

.control
ac dec 20 1k 10meg
meas ac supply_gain_10k find vm(out) at=10k
meas ac supply_gain_1m find vm(out) at=1meg
let psrr_10k_db = 20 * log10(2 / supply_gain_10k)
let psrr_1m_db = 20 * log10(2 / supply_gain_1m)
echo "psrr_10k_db = $&psrr_10k_db"
echo "psrr_1m_db = $&psrr_1m_db"
.endc
.end
