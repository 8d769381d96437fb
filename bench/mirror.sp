* mirror.sp  systematic ratio error of the mirror test cells
* ----------------------------------------------------------------------
* Each reference takes 0.5 uA for every um of reference gate width, and
* each output is held at its reference's voltage. The figure is the
* magnitude of the output-to-reference ratio error against -mult.

vsupply supply 0 {vdd}

* ----------------------------------------------------------------------
* NMOS mirrors, sources at ground
* ----------------------------------------------------------------------

iref_ns  supply in_ns  1u
x_ns     in_ns  out_ns  0  mirror_n_small
e_ns     hold_ns 0 in_ns 0 1
vm_ns    hold_ns out_ns 0

iref_nm  supply in_nm  4u
x_nm     in_nm  out_nm  0  mirror_n_medium
e_nm     hold_nm 0 in_nm 0 1
vm_nm    hold_nm out_nm 0

iref_nl  supply in_nl  20u
x_nl     in_nl  out_nl  0  mirror_n_large
e_nl     hold_nl 0 in_nl 0 1
vm_nl    hold_nl out_nl 0

* ----------------------------------------------------------------------
* PMOS mirrors, sources at the supply
* ----------------------------------------------------------------------

iref_ps  in_ps  0  1u
x_ps     in_ps  out_ps  supply  mirror_p_small
e_ps     hold_ps 0 in_ps 0 1
vm_ps    out_ps hold_ps 0

iref_pm  in_pm  0  4u
x_pm     in_pm  out_pm  supply  mirror_p_medium
e_pm     hold_pm 0 in_pm 0 1
vm_pm    out_pm hold_pm 0

iref_pl  in_pl  0  20u
x_pl     in_pl  out_pl  supply  mirror_p_large
e_pl     hold_pl 0 in_pl 0 1
vm_pl    out_pl hold_pl 0

.control
op
let n_small_error_pct  = abs(i(vm_ns) / (1 * 1u)  - 1) * 100
let n_medium_error_pct = abs(i(vm_nm) / (2 * 4u)  - 1) * 100
let n_large_error_pct  = abs(i(vm_nl) / (4 * 20u) - 1) * 100
let p_small_error_pct  = abs(i(vm_ps) / (1 * 1u)  - 1) * 100
let p_medium_error_pct = abs(i(vm_pm) / (2 * 4u)  - 1) * 100
let p_large_error_pct  = abs(i(vm_pl) / (4 * 20u) - 1) * 100
echo "n_small_error_pct = $&n_small_error_pct"
echo "n_medium_error_pct = $&n_medium_error_pct"
echo "n_large_error_pct = $&n_large_error_pct"
echo "p_small_error_pct = $&p_small_error_pct"
echo "p_medium_error_pct = $&p_medium_error_pct"
echo "p_large_error_pct = $&p_large_error_pct"
.endc
.end
