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

    # unit MIM plate of the Cc array, um
    variable cc_unit 11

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

    # Saturation margin wanted under each cascode, V
    variable cascode_margin 0.25

    # Folding nodes: lowest margin over the sinks' Vdsat, V
    variable fold_margin 0.20
}

namespace eval ::design {
    # search space of the time-domain sizing: tail, output and bias-leg
    # currents (A, a leg current also feeds each class-AB stack) and Cc in
    # units. The floors are the designer's: the pair gets at least 2 uA a
    # side, 2 units (0.5 pF) keep Cc at least eight times the model's
    # capacitance at the nodes it joins, and legs under 2.5 uA need bias
    # diodes narrower than the kit's 0.42 um. The output current has no
    # floor: the swing row sets it.
    variable search_tail   {4e-6 5e-6 6e-6 8e-6 10e-6 12e-6 15e-6 20e-6 30e-6}
    variable search_output {6e-6 8e-6 10e-6 12e-6 16e-6 24e-6 48e-6 84e-6}
    variable search_units  {2 3 4 6 8 12 16}
    variable search_leg    {2.5e-6 5e-6}

    # top sources as a fraction of the tail
    variable top_fraction  0.7

    # targets at every corner, with margin to the 1000 ns and 55 degree rows
    variable settling_target 850e-9
    variable margin_target   60
}
