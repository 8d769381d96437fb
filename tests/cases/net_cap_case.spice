* written case for layout/net_capacitance.py: by hand, net a carries
* 1.0 + 2.5 + 0.25 = 3.75 fF (Cw2 joins two pieces of a and is left out)
* and net b 1.0 + 0.5 = 1.5 fF
.subckt case a b VSS
Cw0 a b 1e-15
Cw1 a__n1 VSS 2.5e-15
Cw2 a a__n2 7e-15
Cw3 b__t4 VSS 0.5f
C5 VSS a__n1 0.25f
Rw0 a a__n1 10.5
.ends
