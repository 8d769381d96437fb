* study_pfloat.spice  floating PMOS cell extracted alone, cut short
* ----------------------------------------------------------------------
* Test input of the supply study. By hand, S carries 1.5 + 2.0 + 0.25 =
* 3.75 fF to untied_substrate. Cw3 joins D and Cw4 G to the substrate,
* and Cw5 joins S to G, so none of them counts.

.subckt opamp_pfloat D G S
X0 S__label1xt10 G__label2xt0 D__label0xt0 S__label1xt9 sky130_fd_pr__pfet_g5v0d10v5 ad=0.14 pd=1.26 as=0.14 ps=1.26 w=0.97 l=1
Rw0 D D__label0xn0 208.034
Cw0 S__label1xn112 untied_substrate 1.5e-15
Cw1 untied_substrate S__label1xn136 2f
Cw2 S untied_substrate 0.25e-15
Cw3 D__label0xn0 untied_substrate 6.1745e-17
Cw4 G__label2xn0 untied_substrate 1.1305e-17
Cw5 G__label2xn0 S__label1xn112 2.58425e-16
.ends opamp_pfloat
