* mirror_mc.sp  ratio error of the medium mirrors under mismatch
* ----------------------------------------------------------------------
* One operating point a mismatch sample. The figures are signed, so the
* spread about the mean is the mismatch alone.

vsupply supply 0 {vdd}

iref_n  supply in_n  4u
x_n     in_n  out_n  0  mirror_n_medium
e_n     hold_n 0 in_n 0 1
vm_n    hold_n out_n 0

iref_p  in_p  0  4u
x_p     in_p  out_p  supply  mirror_p_medium
e_p     hold_p 0 in_p 0 1
vm_p    out_p hold_p 0

.control
op
let n_error_pct = (i(vm_n) / (2 * 4u) - 1) * 100
let p_error_pct = (i(vm_p) / (2 * 4u) - 1) * 100
echo "n_error_pct = $&n_error_pct"
echo "p_error_pct = $&p_error_pct"
.endc
.end
