* pair.sp  systematic input offset of the pair test cells
* ----------------------------------------------------------------------
* Each side takes 0.5 uA for every um of its gate width from an ideal
* tail, and both drains are held at one voltage. The figure is the gate
* voltage GA - GB that makes the two drain currents equal, found by
* linear interpolation between two operating points.

* Offsets are a few uV on 1 to 80 uA. The tolerances are tightened so
* that solver error stays far below the 0.1 uV the figures resolve.
.options reltol=1e-6 abstol=1e-15 vntol=1e-10

vsupply   supply  0       {vdd}

* ----------------------------------------------------------------------
* Bias and differential input
* ----------------------------------------------------------------------
* Every drain sits 0.5 V beyond its gate (above it for NMOS, below it
* for PMOS), so each device stays saturated whatever its threshold. One
* step source moves GA of every cell.

vgate_n   supply  cm_n    1.0
vload_n   supply  load_n  0.5
vstep_n   ga_n    cm_n    0

vgate_p   cm_p    0       1.0
vload_p   load_p  0       0.5
e_step    ga_p    cm_p    ga_n  cm_n  1

* ----------------------------------------------------------------------
* NMOS pairs, bodies at ground
* ----------------------------------------------------------------------

x_ns      da_ns   db_ns   ga_n  cm_n  s_ns  0     pair_n_small
itail_ns  s_ns    0       2u
vma_ns    load_n  da_ns   0
vmb_ns    load_n  db_ns   0

x_nm      da_nm   db_nm   ga_n  cm_n  s_nm  0     pair_n_medium
itail_nm  s_nm    0       16u
vma_nm    load_n  da_nm   0
vmb_nm    load_n  db_nm   0

x_nl      da_nl   db_nl   ga_n  cm_n  s_nl  0     pair_n_large
itail_nl  s_nl    0       160u
vma_nl    load_n  da_nl   0
vmb_nl    load_n  db_nl   0

* ----------------------------------------------------------------------
* PMOS pairs, wells at the common source
* ----------------------------------------------------------------------

x_ps      da_ps   db_ps   ga_p  cm_p  s_ps  s_ps  pair_p_small
itail_ps  supply  s_ps    2u
vma_ps    da_ps   load_p  0
vmb_ps    db_ps   load_p  0

x_pm      da_pm   db_pm   ga_p  cm_p  s_pm  s_pm  pair_p_medium
itail_pm  supply  s_pm    16u
vma_pm    da_pm   load_p  0
vmb_pm    db_pm   load_p  0

x_pl      da_pl   db_pl   ga_p  cm_p  s_pl  s_pl  pair_p_large
itail_pl  supply  s_pl    160u
vma_pl    da_pl   load_p  0
vmb_pl    db_pl   load_p  0

.control
dc vstep_n 0 100u 100u

* signed offset of each cell, in uV
foreach cell ns nm nl ps pm pl
  let split = i(vma_$cell) - i(vmb_$cell)
  let signed_$cell = -100 * split[0] / (split[1] - split[0])
  let offset_$cell = abs(signed_$cell)
end

echo "n_small_offset_uv = $&offset_ns"
echo "n_medium_offset_uv = $&offset_nm"
echo "n_large_offset_uv = $&offset_nl"
echo "p_small_offset_uv = $&offset_ps"
echo "p_medium_offset_uv = $&offset_pm"
echo "p_large_offset_uv = $&offset_pl"
echo "n_small_signed_uv = $&signed_ns"
echo "n_medium_signed_uv = $&signed_nm"
echo "n_large_signed_uv = $&signed_nl"
echo "p_small_signed_uv = $&signed_ps"
echo "p_medium_signed_uv = $&signed_pm"
echo "p_large_signed_uv = $&signed_pl"
.endc
.end
