* ----------------------------------------------------------------------
* opamp.spice  two-stage class-AB amplifier
* ----------------------------------------------------------------------
* Widths, lengths and finger counts come from opamp_sizes.spice, which
* sizing/size_opamp.tcl writes. Each group is a subcircuit in the form of
* the Locant cell that draws it, dummies included.

.include opamp_sizes.spice

* ----------------------------------------------------------------------
* Bias mirrors, in the form of mirrors with several outputs
* ----------------------------------------------------------------------
.subckt opamp_nmirror IN OUT1 OUT2 OUT3 OUT4 OUT5 S
XREF   IN    IN  S  S  sky130_fd_pr__nfet_g5v0d10v5  W={w_nbias} L={l_nbias} m={nf_nbias}
XOUT1  OUT1  IN  S  S  sky130_fd_pr__nfet_g5v0d10v5  W={w_pbias_sink} L={l_pbias_sink} m={nf_pbias_sink}
XOUT2  OUT2  IN  S  S  sky130_fd_pr__nfet_g5v0d10v5  W={w_pcas_sink} L={l_pcas_sink} m={nf_pcas_sink}
XOUT3  OUT3  IN  S  S  sky130_fd_pr__nfet_g5v0d10v5  W={w_pstack_sink} L={l_pstack_sink} m={nf_pstack_sink}
XOUT4  OUT4  IN  S  S  sky130_fd_pr__nfet_g5v0d10v5  W={w_sink} L={l_sink} m={nf_sink}
XOUT5  OUT5  IN  S  S  sky130_fd_pr__nfet_g5v0d10v5  W={w_sink} L={l_sink} m={nf_sink}
XDUM   S     S   S  S  sky130_fd_pr__nfet_g5v0d10v5  W={w_nbias} L={l_nbias} m=2
.ends

.subckt opamp_pmirror IN OUT1 OUT2 OUT3 S
XREF   IN    IN  S  S  sky130_fd_pr__pfet_g5v0d10v5  W={w_pbias} L={l_pbias} m={nf_pbias}
XOUT1  OUT1  IN  S  S  sky130_fd_pr__pfet_g5v0d10v5  W={w_ncas_source} L={l_ncas_source} m={nf_ncas_source}
XOUT2  OUT2  IN  S  S  sky130_fd_pr__pfet_g5v0d10v5  W={w_nstack_source} L={l_nstack_source} m={nf_nstack_source}
XOUT3  OUT3  IN  S  S  sky130_fd_pr__pfet_g5v0d10v5  W={w_tail} L={l_tail} m={nf_tail}
XDUM   S     S   S  S  sky130_fd_pr__pfet_g5v0d10v5  W={w_pbias} L={l_pbias} m=2
.ends

* ----------------------------------------------------------------------
* Input pair and top mirror, in the form of the pair cells; the end
* dummies drain on DA
* ----------------------------------------------------------------------
.subckt opamp_pair DA DB GA GB S B
XA     DA  GA  S  B  sky130_fd_pr__pfet_g5v0d10v5  W={w_pair} L={l_pair} m={nf_pair}
XB     DB  GB  S  B  sky130_fd_pr__pfet_g5v0d10v5  W={w_pair} L={l_pair} m={nf_pair}
XDUMA  DA  S   S  B  sky130_fd_pr__pfet_g5v0d10v5  W={w_pair} L={l_pair} m=2
.ends

.subckt opamp_top DA DB GA GB S B
XA     DA  GA  S  B  sky130_fd_pr__pfet_g5v0d10v5  W={w_top} L={l_top} m={nf_top}
XB     DB  GB  S  B  sky130_fd_pr__pfet_g5v0d10v5  W={w_top} L={l_top} m={nf_top}
XDUMA  DA  S   S  B  sky130_fd_pr__pfet_g5v0d10v5  W={w_top} L={l_top} m=2
.ends

* ----------------------------------------------------------------------
* Single devices, in the form of the device cells, body on S unless the
* cell has a pin B
* ----------------------------------------------------------------------
.subckt opamp_tail_cascode D G S B
XD     D  G  S  B  sky130_fd_pr__pfet_g5v0d10v5  W={w_tail_cascode} L={l_tail_cascode} m={nf_tail_cascode}
XDUM   S  S  S  B  sky130_fd_pr__pfet_g5v0d10v5  W={w_tail_cascode} L={l_tail_cascode} m=2
.ends

.subckt opamp_pcascode D G S B
XD     D  G  S  B  sky130_fd_pr__pfet_g5v0d10v5  W={w_top_cascode} L={l_top_cascode} m={nf_top_cascode}
XDUM   S  S  S  B  sky130_fd_pr__pfet_g5v0d10v5  W={w_top_cascode} L={l_top_cascode} m=2
.ends

.subckt opamp_ncascode D G S B
XD     D  G  S  B  sky130_fd_pr__nfet_g5v0d10v5  W={w_cascode} L={l_cascode} m={nf_cascode}
XDUM   S  S  S  B  sky130_fd_pr__nfet_g5v0d10v5  W={w_cascode} L={l_cascode} m=2
.ends

.subckt opamp_pcas D G S
XD     D  G  S  S  sky130_fd_pr__pfet_g5v0d10v5  W={w_pcas} L={l_pcas} m={nf_pcas}
XDUM   S  S  S  S  sky130_fd_pr__pfet_g5v0d10v5  W={w_pcas} L={l_pcas} m=2
.ends

.subckt opamp_ncas D G S
XD     D  G  S  S  sky130_fd_pr__nfet_g5v0d10v5  W={w_ncas} L={l_ncas} m={nf_ncas}
XDUM   S  S  S  S  sky130_fd_pr__nfet_g5v0d10v5  W={w_ncas} L={l_ncas} m=2
.ends

.subckt opamp_pdiode D G S
XD     D  G  S  S  sky130_fd_pr__pfet_g5v0d10v5  W={w_pdiode} L={l_pdiode} m={nf_pdiode}
XDUM   S  S  S  S  sky130_fd_pr__pfet_g5v0d10v5  W={w_pdiode} L={l_pdiode} m=2
.ends

.subckt opamp_ndiode D G S B
XD     D  G  S  B  sky130_fd_pr__nfet_g5v0d10v5  W={w_ndiode} L={l_ndiode} m={nf_ndiode}
XDUM   S  S  S  B  sky130_fd_pr__nfet_g5v0d10v5  W={w_ndiode} L={l_ndiode} m=2
.ends

.subckt opamp_pfloat D G S
XD     D  G  S  S  sky130_fd_pr__pfet_g5v0d10v5  W={w_pfloat} L={l_pfloat} m={nf_pfloat}
XDUM   S  S  S  S  sky130_fd_pr__pfet_g5v0d10v5  W={w_pfloat} L={l_pfloat} m=2
.ends

.subckt opamp_nfloat D G S B
XD     D  G  S  B  sky130_fd_pr__nfet_g5v0d10v5  W={w_nfloat} L={l_nfloat} m={nf_nfloat}
XDUM   S  S  S  B  sky130_fd_pr__nfet_g5v0d10v5  W={w_nfloat} L={l_nfloat} m=2
.ends

.subckt opamp_pout D G S
XD     D  G  S  S  sky130_fd_pr__pfet_g5v0d10v5  W={w_pout} L={l_pout} m={nf_pout}
XDUM   S  S  S  S  sky130_fd_pr__pfet_g5v0d10v5  W={w_pout} L={l_pout} m=2
.ends

.subckt opamp_nout D G S
XD     D  G  S  S  sky130_fd_pr__nfet_g5v0d10v5  W={w_nout} L={l_nout} m={nf_nout}
XDUM   S  S  S  S  sky130_fd_pr__nfet_g5v0d10v5  W={w_nout} L={l_nout} m=2
.ends

* ----------------------------------------------------------------------
* Compensation capacitor, in the form of the cap array: the units of A
* inside a ring of dummies on the bottom plate
* ----------------------------------------------------------------------
.subckt opamp_cc A BOT
XA     A    BOT  sky130_fd_pr__cap_mim_m3_1  W={w_cc} L={w_cc} m={n_cc}
XDUM   BOT  BOT  sky130_fd_pr__cap_mim_m3_1  W={w_cc} L={w_cc} m={n_cc_dummy}
.ends

.subckt opamp VDD VSS INP INN OUT IBIAS

* bias: NMOS mirror from the reference current, with the three legs and
* the folding sinks; PMOS mirror with the legs and the tail source. The
* mirror draws its output straps in port order, so fold_m (OUT5) lies
* between fold_out and the source strap, away from vab_p (OUT3).
xnmirror IBIAS pbias pcas vab_p fold_out fold_m VSS opamp_nmirror
xpmirror pbias ncas vab_n tail_d VDD opamp_pmirror
XMB5   pcas    pcas    VDD     opamp_pcas
XMB7   ncas    ncas    VSS     opamp_ncas

* cascoded tail, and the pair with its well on the common source node
XM4    tail    pcas    tail_d  VDD     opamp_tail_cascode
xpair  fold_out fold_m INP INN tail tail opamp_pair

* folded cascode: NMOS cascodes over the sinks, PMOS mirror on top
XM7    m_bot   ncas    fold_m  VSS     opamp_ncascode
XM8    gn      ncas    fold_out VSS    opamp_ncascode
xtop   top_m   top_out m_top   m_top   VDD  VDD  opamp_top
XM11   m_top   pcas    top_m   VDD     opamp_pcascode
XM12   gp      pcas    top_out VDD     opamp_pcascode

* floating current source of the mirror branch, a copy of the class-AB pair
XMFP   m_bot   vab_p   m_top           opamp_pfloat
XMFN   m_top   vab_n   m_bot   VSS     opamp_nfloat

* class-AB control pair between the output gates
XMABP  gn      vab_p   gp              opamp_pfloat
XMABN  gp      vab_n   gn      VSS     opamp_nfloat

* class-AB reference stacks; the lower PMOS diode has its own well
XMD1   sd1     sd1     VDD             opamp_pdiode
XMD2   vab_p   vab_p   sd1             opamp_pdiode
XMD3   sn1     sn1     VSS     VSS     opamp_ndiode
XMD4   vab_n   vab_n   sn1     VSS     opamp_ndiode

* output stage
XMPO   OUT     gp      VDD             opamp_pout
XMNO   OUT     gn      VSS             opamp_nout

* cascoded Miller compensation to the output branch's folding node
xcc    fold_out OUT    opamp_cc

.ends
