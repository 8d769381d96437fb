* ----------------------------------------------------------------------
* pair_dummies_only.spice  pair cell with no input device
* ----------------------------------------------------------------------

.subckt pair_n_small DA DB GA GB S B
X0 DA__label0xt0 S__label4xt0 S__label4xt1 B sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X1 S__label4xt2 S__label4xt3 DA__label0xt1 B sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
Rw0 GA GA__label2xt0 12.5
Rw1 S S__label4xt0 8.2
.ends pair_n_small
