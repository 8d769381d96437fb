* cap.sp  ratio error of the cap array test cells
* ----------------------------------------------------------------------
* The bottom plates sit at VDD/2 with 1 V AC on top, and every top plate
* is held at ground through a 0 V source, so each source carries the
* current of one capacitor to the bottom plate, wiring included.
* Capacitance to the substrate does not enter. The figure is the
* magnitude of the error of C(A)/C(B) against the ratio of unit counts.

vbot_s    bot_s   0       dc {vdd/2} ac 1
x_s       a_s     b_s     bot_s   cap_small
va_s      a_s     0       0
vb_s      b_s     0       0

vbot_m    bot_m   0       dc {vdd/2} ac 1
x_m       a_m     b_m     bot_m   cap_medium
va_m      a_m     0       0
vb_m      b_m     0       0

vbot_l    bot_l   0       dc {vdd/2} ac 1
x_l       a_l     b_l     bot_l   cap_large
va_l      a_l     0       0
vb_l      b_l     0       0

.control
ac lin 1 1meg 1meg
let small_ratio_error_pct  = abs(mag(i(va_s)) / mag(i(vb_s)) / (2 / 2)  - 1) * 100
let medium_ratio_error_pct = abs(mag(i(va_m)) / mag(i(vb_m)) / (4 / 12) - 1) * 100
let large_ratio_error_pct  = abs(mag(i(va_l)) / mag(i(vb_l)) / (8 / 8)  - 1) * 100
let small_a_ff  = mag(i(va_s)) / (2 * pi * 1meg) * 1e15
let medium_a_ff = mag(i(va_m)) / (2 * pi * 1meg) * 1e15
let medium_b_ff = mag(i(vb_m)) / (2 * pi * 1meg) * 1e15
echo "small_ratio_error_pct = $&small_ratio_error_pct"
echo "medium_ratio_error_pct = $&medium_ratio_error_pct"
echo "large_ratio_error_pct = $&large_ratio_error_pct"
echo "small_a_ff = $&small_a_ff"
echo "medium_a_ff = $&medium_a_ff"
echo "medium_b_ff = $&medium_b_ff"
.endc
.end
