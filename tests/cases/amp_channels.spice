* ----------------------------------------------------------------------
* amp_channels.spice  instances in known rows for the channel count
* ----------------------------------------------------------------------
* xpair is in row 1, XMB7 in row 2, XM4 in row 3, xcc in row 4 and XMPO
* in row 5. a runs from row 1 to row 2, b from row 2 to row 5, c stays
* in row 3, INP comes from the north edge to row 1 and OUT goes from row
* 4 to the south edge.

.subckt opamp VDD VSS INP INN OUT IBIAS
xpair  a    INP  VDD  VDD  opamp_pair
XMB7   a    b    VSS       opamp_ncas
XM4    c    c    c    VDD  opamp_tail_cascode
xcc    OUT  VSS            opamp_cc
XMPO   b    b    VDD       opamp_pout
.ends
