* pair_mc.sp  input offset of the medium pairs under mismatch
* ----------------------------------------------------------------------
* One mismatch sample a run, biased as in pair.sp. The figures are
* signed, so the spread about the mean is the mismatch alone.

.options reltol=1e-6 abstol=1e-15 vntol=1e-10

vsupply   supply  0       {vdd}

* ----------------------------------------------------------------------
* Bias and differential inputs
* ----------------------------------------------------------------------

vgate_n   supply  cm_n    1.0
vload_n   supply  load_n  0.5
vstep_n   step_n  cm_n    0
vguess_n  ga_n    step_n  0

vgate_p   cm_p    0       1.0
vload_p   load_p  0       0.5
e_step    step_p  cm_p    step_n  cm_n  1
vguess_p  ga_p    step_p  0

* ----------------------------------------------------------------------
* Medium pairs
* ----------------------------------------------------------------------

x_n       da_n    db_n    ga_n  cm_n  s_n  0    pair_n_medium
itail_n   s_n     0       16u
vma_n     load_n  da_n    0
vmb_n     load_n  db_n    0

x_p       da_p    db_p    ga_p  cm_p  s_p  s_p  pair_p_medium
itail_p   supply  s_p     16u
vma_p     da_p    load_p  0
vmb_p     db_p    load_p  0

* Mismatch offsets reach tens of mV, where a line through 0 and 100 uV
* is off by up to 3 %. The second round starts from the first answer,
* which it reads back from the solved gate voltages.
.control
foreach round 1 2
  dc vstep_n 0 100u 100u
  foreach side n p
    let split = i(vma_$side) - i(vmb_$side)
    let input = v(ga_$side) - v(cm_$side)
    let guess = input[0] - 100u * split[0] / (split[1] - split[0])
    let offset_$side = guess
    alter vguess_$side dc = $&guess
  end
end

let n_offset_mv = offset_n * 1000
let p_offset_mv = offset_p * 1000
echo "n_offset_mv = $&n_offset_mv"
echo "p_offset_mv = $&p_offset_mv"
.endc
.end
