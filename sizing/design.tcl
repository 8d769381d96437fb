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
    # Members of one group share a current density, so mirrors copy.
    variable groups {
        pair      {pfet 10  1}
        ptail     {pfet 8   2}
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
    # units of their mirrors, and the legs are half or all of the
    # reference. The swing row sets the output current: with 6 uA every
    # candidate misses it at ss_hot by 6.3 mV or more (make sizes), so no
    # smaller output is tried.
    variable search_leg    {2.5e-6 5e-6}
    variable search_tail   {1 64}
    variable search_sink   {2 32}
    variable search_output {6e-6 8e-6 10e-6 12e-6 16e-6 24e-6 48e-6 84e-6}

    # Cc is four square MIM units, two by two inside a ring of twelve
    # dummies. The search takes the side of the unit, um, in 0.25 um steps
    # between these ends, inside the cap array's 2 um to 30 um plates.
    variable cc_units      4
    variable search_cc     {3.0 9.0 0.25}

    # Settling target of the model and of the ngspice confirmation: the
    # 1000 ns row less the settling lost to wiring, 127.5 ns at ff_cold
    # (Study: allowances for wiring, on the tree of commit 30fe06c). The
    # model's own error is left to the confirmation, which holds ngspice
    # to the same target.
    variable settling_row     1000e-9
    variable settling_wiring  127.5e-9
    variable settling_target  [expr {$settling_row - $settling_wiring}]

    # Margin targets. ngspice must keep the 55 degree row plus the margin
    # lost to wiring, 8.80 degrees at fs_hot (Study: allowances for
    # wiring, on the tree of commit 30fe06c). The model must keep that
    # plus its own error, the most that it reads above ngspice over the
    # five corners: on the committed sizes it reads 4.9 to 6.0 degrees
    # below ngspice (make sizes on the tree of commit 68c7463, whose model
    # takes the drain capacitance of the tables), so the error is -4.9
    # degrees.
    variable margin_row      55
    variable margin_wiring   8.8
    variable margin_model    -4.9
    variable confirm_margin  [expr {$margin_row + $margin_wiring}]
    variable margin_target   [expr {$confirm_margin + $margin_model}]
}
