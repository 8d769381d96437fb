* share_no_rails.spice  capacitors between signal nets only
* ----------------------------------------------------------------------

.subckt opamp VDD VSS INP INN OUT IBIAS
Cw0 gp m_top 1e-15
Cw1 VDD VSS 2e-15
.ends opamp
