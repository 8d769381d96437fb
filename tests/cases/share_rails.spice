* share_rails.spice  rail capacitance of nets in pieces
* ----------------------------------------------------------------------
* By hand, gp carries 1.2 + 0.5 = 1.7 fF to VSS and 0.25 fF to VDD,
* m_top 2.0 fF to VSS and a_10_20 0.75 fF to VDD. Cw2 joins two pieces
* of gp, Cw5 two signal nets and Cw6 the two rails, so none of them
* counts. VSS_sub is a net of its own, not a piece of VSS.

.subckt opamp VDD VSS INP INN OUT IBIAS
Cw0 gp__a1 VSS__x 1.2e-15
Cw1 gp VSS 0.5f
Cw2 gp__a1 gp__b2 7e-15
Cw3 VDD__p1 gp__b2 0.25e-15
Cw4 m_top__w1 VSS__x 2e-15
Cw5 gp__a1 m_top 3e-15
Cw6 VDD VSS__x 9e-15
cw7 a_10_20 VDD__p2 7.5e-16
Cw8 fold_m VSS_sub 4e-15
Rw0 gp gp__a1 10.5
.ends opamp
