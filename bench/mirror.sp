* mirror.sp  systematic ratio error of the mirror test cells
* ----------------------------------------------------------------------
* The single-output mirrors take 0.5 uA for every um of reference gate
* width, and every output is held at its reference's voltage. The figure
* is the magnitude of the output-to-reference ratio error against -mult,
* or against each output's ratio in a mirror with several outputs.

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

* ----------------------------------------------------------------------
* Mirrors with several outputs, at the bias mirrors' density in the
* amplifier: 0.76 uA/um for NMOS and 0.37 uA/um for PMOS of reference
* gate width
* ----------------------------------------------------------------------

iref_nms   supply in_nms  3.04u
x_nms      in_nms  out_nms1 out_nms2 0  mirror_n_multi_small
e_nms      hold_nms 0 in_nms 0 1
vm_nms1    hold_nms out_nms1 0
vm_nms2    hold_nms out_nms2 0

iref_pmm   in_pmm  0  2.96u
x_pmm      in_pmm  out_pmm1 out_pmm2 out_pmm3 supply  mirror_p_multi_medium
e_pmm      hold_pmm 0 in_pmm 0 1
vm_pmm1    out_pmm1 hold_pmm 0
vm_pmm2    out_pmm2 hold_pmm 0
vm_pmm3    out_pmm3 hold_pmm 0

iref_nml   supply in_nml  24.32u
x_nml      in_nml  out_nml1 out_nml2 out_nml3 out_nml4 out_nml5 0  mirror_n_multi_large
e_nml      hold_nml 0 in_nml 0 1
vm_nml1    hold_nml out_nml1 0
vm_nml2    hold_nml out_nml2 0
vm_nml3    hold_nml out_nml3 0
vm_nml4    hold_nml out_nml4 0
vm_nml5    hold_nml out_nml5 0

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
let n_multi_small_out1_error_pct = abs(i(vm_nms1) / (1 * 3.04u) - 1) * 100
let n_multi_small_out2_error_pct = abs(i(vm_nms2) / (1 * 3.04u) - 1) * 100
let p_multi_medium_out1_error_pct = abs(i(vm_pmm1) / (1 * 2.96u) - 1) * 100
let p_multi_medium_out2_error_pct = abs(i(vm_pmm2) / (1 * 2.96u) - 1) * 100
let p_multi_medium_out3_error_pct = abs(i(vm_pmm3) / (2 * 2.96u) - 1) * 100
let n_multi_large_out1_error_pct = abs(i(vm_nml1) / (0.5 * 24.32u) - 1) * 100
let n_multi_large_out2_error_pct = abs(i(vm_nml2) / (0.5 * 24.32u) - 1) * 100
let n_multi_large_out3_error_pct = abs(i(vm_nml3) / (0.5 * 24.32u) - 1) * 100
let n_multi_large_out4_error_pct = abs(i(vm_nml4) / (1 * 24.32u) - 1) * 100
let n_multi_large_out5_error_pct = abs(i(vm_nml5) / (1 * 24.32u) - 1) * 100
echo "n_multi_small_out1_error_pct = $&n_multi_small_out1_error_pct"
echo "n_multi_small_out2_error_pct = $&n_multi_small_out2_error_pct"
echo "p_multi_medium_out1_error_pct = $&p_multi_medium_out1_error_pct"
echo "p_multi_medium_out2_error_pct = $&p_multi_medium_out2_error_pct"
echo "p_multi_medium_out3_error_pct = $&p_multi_medium_out3_error_pct"
echo "n_multi_large_out1_error_pct = $&n_multi_large_out1_error_pct"
echo "n_multi_large_out2_error_pct = $&n_multi_large_out2_error_pct"
echo "n_multi_large_out3_error_pct = $&n_multi_large_out3_error_pct"
echo "n_multi_large_out4_error_pct = $&n_multi_large_out4_error_pct"
echo "n_multi_large_out5_error_pct = $&n_multi_large_out5_error_pct"
.endc
.end
