# ----------------------------------------------------------------------
# design.tcl  design variables of the class-AB amplifier
# ----------------------------------------------------------------------

namespace eval ::design {
    # branch currents, A
    variable currents {
        bias     5e-6
        leg      5e-6
        stack    5e-6
        tail     30e-6
        top      21e-6
        output   84e-6
    }

    # compensation, F, and the unit MIM plate of its array, um
    variable cc      4e-12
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
