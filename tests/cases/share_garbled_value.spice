* share_garbled_value.spice  a capacitance that is no number on line 6
* ----------------------------------------------------------------------

.subckt opamp VDD VSS INP INN OUT IBIAS
Cw0 gp VSS 1e-15
Cw1 gp__a1 VSS 1.2x-15
.ends opamp
