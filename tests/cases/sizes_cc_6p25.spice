* sizes of another amplifier for the halved-Cc fault test, written by hand; Cc side 6.25 um
* not written by the sizing script, and never simulated
* W is the finger width and NF the finger count, um
.param w_nbias            =    1.10  l_nbias            =     4  nf_nbias           =  12
.param w_pbias_sink       =    1.10  l_pbias_sink       =     4  nf_pbias_sink      =   6
.param w_pcas_sink        =    1.10  l_pcas_sink        =     4  nf_pcas_sink       =   4
.param w_pstack_sink      =    1.10  l_pstack_sink      =     4  nf_pstack_sink     =   4
.param w_sink             =    1.10  l_sink             =     4  nf_sink            =   8
.param w_pbias            =    0.60  l_pbias            =     2  nf_pbias           =  12
.param w_ncas_source      =    0.60  l_ncas_source      =     2  nf_ncas_source     =  12
.param w_nstack_source    =    0.60  l_nstack_source    =     2  nf_nstack_source   =  12
.param w_tail             =    0.60  l_tail             =     2  nf_tail            =  10
.param w_pair             =    0.90  l_pair             =     1  nf_pair            =   4
.param w_top              =    3.10  l_top              =     2  nf_top             =   2
.param w_tail_cascode     =    1.20  l_tail_cascode     =   0.5  nf_tail_cascode    =   2
.param w_top_cascode      =    2.40  l_top_cascode      =   0.5  nf_top_cascode     =   2
.param w_cascode          =    1.00  l_cascode          =   0.5  nf_cascode         =   2
.param w_pdiode           =    2.90  l_pdiode           =     1  nf_pdiode          =   2
.param w_pfloat           =    1.30  l_pfloat           =     1  nf_pfloat          =   2
.param w_pout             =    9.80  l_pout             =     1  nf_pout            =   4
.param w_ndiode           =    1.50  l_ndiode           =     1  nf_ndiode          =   2
.param w_nfloat           =    0.70  l_nfloat           =     1  nf_nfloat          =   2
.param w_nout             =    5.10  l_nout             =     1  nf_nout            =   4
.param w_pcas             =    0.80  l_pcas             =     2  nf_pcas            =   2
.param w_ncas             =    0.75  l_ncas             =     4  nf_ncas            =   2
.param w_cc               =    6.25  n_cc               =     4  n_cc_dummy         =  12
