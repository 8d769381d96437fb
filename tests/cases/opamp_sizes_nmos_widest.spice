* ----------------------------------------------------------------------
* opamp_sizes_nmos_widest.spice  sizes with the NMOS row the widest
* ----------------------------------------------------------------------
* The committed sizes of netlist/opamp_sizes.spice with the NMOS bias
* mirror at L = 20 um and each sink of eight fingers, so row 2 is the
* widest row of the floorplan
.param w_nbias            =    0.83  l_nbias            =    20  nf_nbias           =   8
.param w_pbias_sink       =    0.83  l_pbias_sink       =    20  nf_pbias_sink      =   4
.param w_pcas_sink        =    0.83  l_pcas_sink        =    20  nf_pcas_sink       =   4
.param w_pstack_sink      =    0.83  l_pstack_sink      =    20  nf_pstack_sink     =   4
.param w_sink             =    0.83  l_sink             =    20  nf_sink            =   8
.param w_pbias            =    0.43  l_pbias            =     2  nf_pbias           =  16
.param w_ncas_source      =    0.43  l_ncas_source      =     2  nf_ncas_source     =  16
.param w_nstack_source    =    0.43  l_nstack_source    =     2  nf_nstack_source   =  16
.param w_tail             =    0.43  l_tail             =     2  nf_tail            =   6
.param w_pair             =    0.45  l_pair             =     1  nf_pair            =   2
.param w_top              =    2.76  l_top              =     2  nf_top             =   2
.param w_tail_cascode     =    0.91  l_tail_cascode     =   0.5  nf_tail_cascode    =   2
.param w_top_cascode      =    1.97  l_top_cascode      =   0.5  nf_top_cascode     =   2
.param w_cascode          =    0.82  l_cascode          =   0.5  nf_cascode         =   2
.param w_pdiode           =    2.38  l_pdiode           =     1  nf_pdiode          =   2
.param w_pfloat           =    0.97  l_pfloat           =     1  nf_pfloat          =   2
.param w_pout             =    7.60  l_pout             =     1  nf_pout            =   2
.param w_ndiode           =    1.22  l_ndiode           =     1  nf_ndiode          =   2
.param w_nfloat           =    0.50  l_nfloat           =     1  nf_nfloat          =   2
.param w_nout             =    3.90  l_nout             =     1  nf_nout            =   2
.param w_pcas             =    0.66  l_pcas             =     2  nf_pcas            =   2
.param w_ncas             =    0.60  l_ncas             =     4  nf_ncas            =   2
.param w_cc               =    4.00  n_cc               =     4  n_cc_dummy         =  12
