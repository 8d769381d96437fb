* share_broken.spice  an amplifier that ngspice refuses
* ----------------------------------------------------------------------
* Q1 names a model that no file defines.

.subckt opamp VDD VSS INP INN OUT IBIAS
Q1     OUT        INP        VSS        nomodel
rout   OUT        VSS        1k
Cw0    gp         VSS        1p
rgp    VDD        gp         1meg
.ends opamp
