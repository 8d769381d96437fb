PMOS input device at low common mode
* ----------------------------------------------------------------------
* input_cm_low.sp  PMOS input device at low common mode
* ----------------------------------------------------------------------
* Runs at tt as written. The other corners are run from the repository
* root by editing the corner, supply and temperature on the fly:
*   for c in "tt 3.3 27" "ss 3.0 125" "fs 3.6 125"; do set -- $c
*   sed "s/ tt$/ $1/; s/supply = 3.3/supply = $2/; s/^.temp 27/.temp $3/" \
*     doc/studies/input_cm_low.sp | ngspice -b; done

* ngspice-45 expands $PDK_ROOT here and stops with an error if it is unset.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param supply = 3.3
.temp 27

* ----------------------------------------------------------------------
* Half of the input pair
* ----------------------------------------------------------------------
* 30 um as 6 fingers of 5 um, 15 uA, so 0.5 uA/um. The well is tied to
* the source as in the pair. Fingers use m= because nf= is read
* differently without the kit's ngbehavior=hsa setting.
vdd    vdd  0    {supply}
itail  vdd  s    15u
vg     g    0    -0.1
vd     d    0    0.75
x1     d    g    s    s    sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 m=6

.control
save all @m.x1.msky130_fd_pr__pfet_g5v0d10v5[gm] @m.x1.msky130_fd_pr__pfet_g5v0d10v5[gds]
+ @m.x1.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.x1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]

foreach gate -0.1 1.0
  alter vg dc = $gate

  * operating point at 0.75 V drain
  alter vd dc = 0.75
  op
  let vg_in = $gate
  let vdd = v(vdd)
  let vs = v(s)
  let vth = abs(@m.x1.msky130_fd_pr__pfet_g5v0d10v5[vth])
  let vdsat = abs(@m.x1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  let vds = v(s) - v(d)
  let gm_us = 1e6 * @m.x1.msky130_fd_pr__pfet_g5v0d10v5[gm]
  let gm_gds = @m.x1.msky130_fd_pr__pfet_g5v0d10v5[gm] / @m.x1.msky130_fd_pr__pfet_g5v0d10v5[gds]
  let vg_plus_vth = vg_in + vth
  let vd_sat_limit = vs - vdsat
  print vdd vg_in vs vth vdsat vds gm_us gm_gds vg_plus_vth vd_sat_limit
  if vds > vdsat
    echo "region = saturation"
  else
    echo "region = triode"
  end

  * drain sweep
  dc vd 0.3 1.2 0.005
  let gm_gds = @m.x1.msky130_fd_pr__pfet_g5v0d10v5[gm] / @m.x1.msky130_fd_pr__pfet_g5v0d10v5[gds]
  let gm_gds_at_0v3 = gm_gds[0]
  let vd_half_gain = 0
  let k = 0
  while k < length(gm_gds)
    if gm_gds[k] >= 0.5 * gm_gds_at_0v3
      let vd_half_gain = v(d)[k]
    end
    let k = k + 1
  end
  print gm_gds_at_0v3 vd_half_gain
  if vd_half_gain > 1.199
    echo "note = gm_gds stays above half over the whole sweep"
  end
end
.endc

.end
