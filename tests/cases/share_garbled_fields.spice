* share_garbled_fields.spice  a capacitor without a value on line 6
* ----------------------------------------------------------------------

.subckt opamp VDD VSS INP INN OUT IBIAS
Cw0 gp VSS 1e-15
Cw1 gp__a1 VSS
.ends opamp
