# ----------------------------------------------------------------------
# design.tcl  design variables of the class-AB amplifier
# ----------------------------------------------------------------------

namespace eval ::design {
    # branch currents, A: the starting values of the operating-point
    # form; the search of size_opamp.tcl sets leg, stack, tail, top and
    # output
    variable currents {
        bias     5e-6
        leg      5e-6
        stack    5e-6
        tail     30e-6
        top      21e-6
        output   84e-6
    }

    # device groups: type, gm/Id (1/V) at the corner that binds it, L (um).
    # Members of one group share a current density, so mirrors copy. The
    # search sets pair, ptop and nsink from search_area.
    variable groups {
        pair      {pfet 10  1}
        ptail     {pfet 8   2}
        ptop      {pfet 8   2}
        pcascode  {pfet 12  0.5}
        nsink     {nfet 8   2}
        ncascode  {nfet 12  0.5}
        pstack    {pfet 10  1}
        nstack    {nfet 10  1}
    }

    # cascode bias diodes: type and L (um). The NMOS diode is 4 um long
    # so that its two fingers stay 0.42 um wide or more at the leg current.
    variable diodes {
        pcas  {pfet 2}
        ncas  {nfet 4}
    }

    # Margin over Vdsat that the cascode bias diodes leave under the top
    # sources and the tail source, V. The tables hold no body effect, and
    # with 0.25 V ngspice finds 0.120 V under the top sources and 0.134 V
    # under the tail source at sf_cold (make op, doc/opamp_op.txt), over
    # the 0.05 V saturation check.
    variable cascode_margin 0.25

    # Margin over Vdsat at the folding nodes, V. With 0.20 V ngspice finds
    # 0.139 V under the folding sinks at fs_hot (doc/opamp_op.txt).
    variable fold_margin 0.20
}

namespace eval ::design {
    # Cells of the layout and the devices that each draws (Locant
    # architecture, section 4.2): a mirror's reference, its fixed outputs
    # and its searched outputs, or the device of each side of a pair.
    # Every other device is a cell of its own.
    variable cells {
        nmirror  {mirror nbias {pbias_sink pcas_sink pstack_sink} {sink sink}}
        pmirror  {mirror pbias {ncas_source nstack_source} {tail}}
        pair     {pair pair}
        top      {pair top}
    }

    # Search space. The tail and the folding sinks are counted in whole
    # units of their mirrors, the tail every second unit, and the legs
    # are half or all of the reference. The swing row sets the least
    # output current: with 6 uA the candidates missed it at ss_hot by
    # 6.3 mV or more (make sizes on the tree of commit 94be0d1), so the
    # list starts at 8 uA.
    variable search_leg    {2.5e-6 5e-6}
    variable search_tail   {1 64 2}
    variable search_sink   {2 32}
    variable search_output {8e-6 10e-6 12e-6 16e-6 20e-6 24e-6 32e-6 48e-6 64e-6 84e-6}

    # Gate area of the pair, the top mirror and the NMOS mirror that
    # holds the folding sinks: gm/Id at the binding corner and L (um) of
    # each, which set the width and so the finger count. The pair runs
    # in weak inversion for matching, the sinks and the top mirror at a
    # low gm/Id so that their gain to the input stays small. The sinks'
    # gm/Id stops at 6, where Vdsat near 0.26 V and the fold margin
    # already take the folding node to 0.46 V of its 0.5 V.
    # The top mirror stops at 8 um: its gate pole, gm over both gates'
    # capacitance, does not depend on the current at one gm/Id and L, and
    # at 20 um it lies at 1.05 MHz for gm/Id 5 at ss_hot, inside the loop
    # of any candidate that settles in time (6.8 MHz at 8 um).
    variable search_area {
        pair   {gm_id {12 14 16}  length {1 2 4 8}}
        ptop   {gm_id {5 6 8}     length {2 4 8}}
        nsink  {gm_id {6 7 8}     length {2 4 8}}
    }

    # A mirror's reference takes fingers whose count times L is at most
    # this, um, so that a long mirror is drawn with fewer, wider fingers
    variable reference_span 64

    # Stretch rows of the search: the offset sigma predicted with one
    # draw a finger, held at the 2 mV row over the ratio of the extracted
    # netlist's Monte Carlo to the predictor, 2.200 against 1.660 mV on
    # the sizes of commit 4bc027e (sign-off run on that tree, 30 samples
    # at tt; 2.198 against 1.830 mV on those of commit 731545d and 2.039
    # against 1.950 mV on those of commit ba5cfd6), PSRR
    # from VDD at 1 MHz, and the project's row on PSRR from VSS at
    # 10 kHz. Each PSRR row is held with the loss that the extracted
    # layout showed against the schematic, the largest over the five
    # corners on the sizes of commit 2c2bba6: 11.38 dB from VDD at 1 MHz
    # (49.72 against 38.34 dB at fs_hot) and 0.48 dB from VSS at 10 kHz
    # (56.84 against 56.37 dB at ff_cold), signoff sim with --schematic
    # against that tree's sign-off run. The project's row at 1 MHz is
    # not searched: it needs a gain-bandwidth product of 37 MHz at every
    # corner, a crossover of 18 MHz into 10 pF, whose output pole alone
    # asks for about 2 mS, near 200 uA of output current.
    variable offset_target     1.51e-3
    variable psrr_1m_row       30
    variable psrr_1m_layout    11.38
    variable vss_10k_row       60
    variable vss_10k_layout    0.48

    # Counts that bound the search: the gate areas tried for one set of
    # currents, smallest first, and the candidates that the model judges
    # in one pass of the search
    variable area_tries    1
    variable model_limit   250

    # Cc is four square MIM units, two by two inside a ring of twelve
    # dummies. The search takes the side of the unit, um, in 0.25 um steps
    # between the ends of the cap array's plates, 2 um and 30 um.
    variable cc_units      4
    variable search_cc     {2.0 30.0 0.25}

    # Settling target of the model and of the ngspice confirmation: the
    # 1000 ns row less the settling that the extracted amplifier lost
    # against the schematic with the model's wiring, 48.0 ns at fs_hot on
    # the sizes of commit 2c2bba6 (Study: allowances for wiring, as
    # written on that tree). A
    # residual under zero would be taken as zero, so that no allowance
    # loosens the row. The model's own error is left to the
    # confirmation, which holds ngspice to the same target.
    variable settling_row     1000e-9
    variable settling_wiring  48e-9
    variable settling_target  [expr {$settling_row - $settling_wiring}]

    # Wiring of the nodes that the model and the confirmation carry, from
    # the extracted layout of the sizes of commit 2c2bba6 (Study:
    # allowances for wiring, as written on that tree), which make sizes
    # chooses with it.
    # The straps of fold_out and fold_m run the NMOS mirror, and
    # fold_out carried 0.607 fF a um of its 449.8 um.
    # The common source, mostly the pair's n-well, carried 295.0 fF and
    # INN 48.4 fF over a pair row of 863.6 um2. The output gates and the
    # top mirror's gates carried the rest, F. A finger's pitch is its L
    # and 0.33 um.
    variable fold_wiring   0.607e-15
    variable pair_wiring {
        tail   0.3416e-15
        INN    0.0560e-15
    }
    variable node_wiring {
        gp     57.5e-15
        gn     58.9e-15
        m_top  83.1e-15
    }
    variable finger_pitch  0.33

    # Margin targets, on the loop gain of the gain-of-2 configuration with
    # the network on INN, as the ac bench measures it. The extracted
    # amplifier must keep 58 degrees at its worst corner, 3 over the 55
    # degree row for the spread of the wiring between layouts. ngspice on
    # the schematic with the model's wiring must keep that plus the margin
    # that extraction lost against it; on the sizes of commit 2c2bba6 the
    # extracted amplifier kept 1.62 to 2.70 degrees more (same study), and
    # a residual under zero is taken as zero. The model must keep that
    # plus its own error, the most that it reads above ngspice over the
    # five corners, 2.8 degrees at sf_cold on the sizes that make sizes
    # chooses with it and with this wiring (65.6 against 62.8 degrees; the
    # committed sizes).
    variable margin_row       55
    variable margin_extracted 58
    variable margin_wiring    0.0
    variable margin_model     2.8
    variable confirm_margin   [expr {$margin_extracted + $margin_wiring}]
    variable margin_target    [expr {$confirm_margin + $margin_model}]
}
