* ----------------------------------------------------------------------
* opamp.spice  two-stage class-AB amplifier
* ----------------------------------------------------------------------
* Widths, lengths and finger counts come from opamp_sizes.spice, which
* sizing/size_opamp.tcl writes.

.include opamp_sizes.spice

* ----------------------------------------------------------------------
* Input pair, in the form of the pair primitive's test cells
* ----------------------------------------------------------------------
.subckt opamp_pair DA DB GA GB S B
XA     DA  GA  S  B  sky130_fd_pr__pfet_g5v0d10v5  W={w_pair} L={l_pair} m={nf_pair}
XB     DB  GB  S  B  sky130_fd_pr__pfet_g5v0d10v5  W={w_pair} L={l_pair} m={nf_pair}
XDUMA  DA  S   S  B  sky130_fd_pr__pfet_g5v0d10v5  W={w_pair} L={l_pair} m=2
.ends

* ----------------------------------------------------------------------
* Compensation capacitor, in the form of the cap array's test cells
* ----------------------------------------------------------------------
.subckt opamp_cc A BOT
XA     A   BOT  sky130_fd_pr__cap_mim_m3_1  W={w_cc} L={w_cc} m={n_cc}
.ends

.subckt opamp VDD VSS INP INN OUT IBIAS

* bias legs from the reference current
XMB1   IBIAS   IBIAS   VSS     VSS     sky130_fd_pr__nfet_g5v0d10v5  W={w_nbias} L={l_nbias} m={nf_nbias}
XMB2   pbias   IBIAS   VSS     VSS     sky130_fd_pr__nfet_g5v0d10v5  W={w_pbias_sink} L={l_pbias_sink} m={nf_pbias_sink}
XMB3   pbias   pbias   VDD     VDD     sky130_fd_pr__pfet_g5v0d10v5  W={w_pbias} L={l_pbias} m={nf_pbias}
XMB4   pcas    IBIAS   VSS     VSS     sky130_fd_pr__nfet_g5v0d10v5  W={w_pcas_sink} L={l_pcas_sink} m={nf_pcas_sink}
XMB5   pcas    pcas    VDD     VDD     sky130_fd_pr__pfet_g5v0d10v5  W={w_pcas} L={l_pcas} m={nf_pcas}
XMB6   ncas    pbias   VDD     VDD     sky130_fd_pr__pfet_g5v0d10v5  W={w_ncas_source} L={l_ncas_source} m={nf_ncas_source}
XMB7   ncas    ncas    VSS     VSS     sky130_fd_pr__nfet_g5v0d10v5  W={w_ncas} L={l_ncas} m={nf_ncas}

* cascoded tail, and the pair with its well on the common source node
XM3    tail_d  pbias   VDD     VDD     sky130_fd_pr__pfet_g5v0d10v5  W={w_tail} L={l_tail} m={nf_tail}
XM4    tail    pcas    tail_d  VDD     sky130_fd_pr__pfet_g5v0d10v5  W={w_tail_cascode} L={l_tail_cascode} m={nf_tail_cascode}
xpair  fold_out fold_m INP INN tail tail opamp_pair

* folded cascode: NMOS sinks and cascodes, PMOS mirror on top
XM5    fold_m  IBIAS   VSS     VSS     sky130_fd_pr__nfet_g5v0d10v5  W={w_sink} L={l_sink} m={nf_sink}
XM6    fold_out IBIAS  VSS     VSS     sky130_fd_pr__nfet_g5v0d10v5  W={w_sink} L={l_sink} m={nf_sink}
XM7    m_bot   ncas    fold_m  VSS     sky130_fd_pr__nfet_g5v0d10v5  W={w_cascode} L={l_cascode} m={nf_cascode}
XM8    gn      ncas    fold_out VSS    sky130_fd_pr__nfet_g5v0d10v5  W={w_cascode} L={l_cascode} m={nf_cascode}
XM9    top_m   m_top   VDD     VDD     sky130_fd_pr__pfet_g5v0d10v5  W={w_top} L={l_top} m={nf_top}
XM10   top_out m_top   VDD     VDD     sky130_fd_pr__pfet_g5v0d10v5  W={w_top} L={l_top} m={nf_top}
XM11   m_top   pcas    top_m   VDD     sky130_fd_pr__pfet_g5v0d10v5  W={w_top_cascode} L={l_top_cascode} m={nf_top_cascode}
XM12   gp      pcas    top_out VDD     sky130_fd_pr__pfet_g5v0d10v5  W={w_top_cascode} L={l_top_cascode} m={nf_top_cascode}

* floating current source of the mirror branch, a copy of the class-AB pair
XMFP   m_bot   vab_p   m_top   m_top   sky130_fd_pr__pfet_g5v0d10v5  W={w_pfloat} L={l_pfloat} m={nf_pfloat}
XMFN   m_top   vab_n   m_bot   VSS     sky130_fd_pr__nfet_g5v0d10v5  W={w_nfloat} L={l_nfloat} m={nf_nfloat}

* class-AB control pair between the output gates
XMABP  gn      vab_p   gp      gp      sky130_fd_pr__pfet_g5v0d10v5  W={w_pfloat} L={l_pfloat} m={nf_pfloat}
XMABN  gp      vab_n   gn      VSS     sky130_fd_pr__nfet_g5v0d10v5  W={w_nfloat} L={l_nfloat} m={nf_nfloat}

* class-AB reference stacks; the lower PMOS diode has its own well
XMD1   sd1     sd1     VDD     VDD     sky130_fd_pr__pfet_g5v0d10v5  W={w_pdiode} L={l_pdiode} m={nf_pdiode}
XMD2   vab_p   vab_p   sd1     sd1     sky130_fd_pr__pfet_g5v0d10v5  W={w_pdiode} L={l_pdiode} m={nf_pdiode}
XMS1   vab_p   IBIAS   VSS     VSS     sky130_fd_pr__nfet_g5v0d10v5  W={w_pstack_sink} L={l_pstack_sink} m={nf_pstack_sink}
XMD3   sn1     sn1     VSS     VSS     sky130_fd_pr__nfet_g5v0d10v5  W={w_ndiode} L={l_ndiode} m={nf_ndiode}
XMD4   vab_n   vab_n   sn1     VSS     sky130_fd_pr__nfet_g5v0d10v5  W={w_ndiode} L={l_ndiode} m={nf_ndiode}
XMS2   vab_n   pbias   VDD     VDD     sky130_fd_pr__pfet_g5v0d10v5  W={w_nstack_source} L={l_nstack_source} m={nf_nstack_source}

* output stage
XMPO   OUT     gp      VDD     VDD     sky130_fd_pr__pfet_g5v0d10v5  W={w_pout} L={l_pout} m={nf_pout}
XMNO   OUT     gn      VSS     VSS     sky130_fd_pr__nfet_g5v0d10v5  W={w_nout} L={l_nout} m={nf_nout}

* cascoded Miller compensation to the output branch's folding node
xcc    fold_out OUT    opamp_cc

.ends
