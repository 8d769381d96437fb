* share_amplifier.spice  gain of 2 with three supply paths
* ----------------------------------------------------------------------
* gp and m_top follow VDD through 1 MOhm with 0.3 pF and 0.4 pF to VSS,
* and gn follows VSS through 1 MOhm with 0.2 pF to VDD. V(VDD, gp) is
* vdd j omega R C / (1 + j omega R C), about j omega R C vdd at low
* frequency, so the supply gain is about j omega R (0.3 - 0.4 + 0.2) pF
* and the 10 kHz shares of gp, m_top and gn are about 3, -4 and 2.

.subckt opamp VDD VSS INP INN OUT IBIAS
bout   OUT        VSS        v = 2 * V(INP, VSS) + V(VDD, gp) - V(VDD, m_top) + V(gn, VSS)
rbias  IBIAS      VSS        100k
rgp    VDD__t1    gp         1meg
rtop   VDD__t2    m_top      1meg
rgn    gn         VSS__t3    1meg
Rw0    VDD        VDD__t1    1
Rw1    VDD        VDD__t2    1
Rw2    VSS        VSS__t3    1
Rw3    gp         gp__w4     1
Cw0    gp__w4     VSS        0.3p
Cw1    m_top      VSS__t3    0.4p
Cw2    VDD__t2    gn         0.2p
.ends opamp
