# ----------------------------------------------------------------------
# cells.tcl  calls that draw the primitive test cells
# ----------------------------------------------------------------------

set test_cells {
    mirror_n_small   {mirror -type n -w 1 -l 0.5 -fingers 2 -mult 1}
    mirror_n_medium  {mirror -type n -w 2 -l 1 -fingers 4 -mult 2}
    mirror_n_large   {mirror -type n -w 5 -l 2 -fingers 8 -mult 4}
    mirror_p_small   {mirror -type p -w 1 -l 0.5 -fingers 2 -mult 1}
    mirror_p_medium  {mirror -type p -w 2 -l 1 -fingers 4 -mult 2}
    mirror_p_large   {mirror -type p -w 5 -l 2 -fingers 8 -mult 4}
    pair_n_small     {diff_pair -type n -w 1 -l 0.5 -fingers 2 -mult 1}
    pair_n_medium    {diff_pair -type n -w 2 -l 1 -fingers 4 -mult 2}
    pair_n_large     {diff_pair -type n -w 5 -l 1 -fingers 8 -mult 4 -rows 2}
    pair_p_small     {diff_pair -type p -w 1 -l 0.5 -fingers 2 -mult 1}
    pair_p_medium    {diff_pair -type p -w 2 -l 1 -fingers 4 -mult 2}
    pair_p_large     {diff_pair -type p -w 5 -l 1 -fingers 8 -mult 4 -rows 2}
    ring_nwell_small   {guard_ring -w 10 -l 10 -fingers 1 -mult 2 -moat nwell -inner p -around ring_nwell_small_core}
    ring_nwell_medium  {guard_ring -w 30 -l 20 -fingers 2 -mult 2 -moat nwell -inner n -around ring_nwell_medium_core}
    ring_nwell_large   {guard_ring -w 60 -l 40 -fingers 2 -mult 2 -moat nwell -inner p -around ring_nwell_large_core}
    ring_dnwell_small  {guard_ring -w 10 -l 10 -fingers 1 -mult 2 -moat dnwell -inner n -around ring_dnwell_small_core}
    ring_dnwell_medium {guard_ring -w 30 -l 20 -fingers 2 -mult 2 -moat dnwell -inner n -around ring_dnwell_medium_core}
    ring_dnwell_large  {guard_ring -w 60 -l 40 -fingers 2 -mult 2 -moat dnwell -inner n -around ring_dnwell_large_core}
    cap_small        {cap_array -w 4 -l 4 -fingers 2 -mult 2 -assign {A 2 B 2}}
    cap_medium       {cap_array -w 4 -l 4 -fingers 4 -mult 4 -assign {A 4 B 12}}
    cap_large        {cap_array -w 12 -l 12 -fingers 6 -mult 6 -dummy_ring 1 -assign {A 8 B 8}}
    device_n_small   {device -type n -w 1 -l 0.5 -fingers 2 -mult 1}
    device_n_medium  {device -type n -w 4 -l 1 -fingers 2 -mult 3 -body B}
    device_n_large   {device -type n -w 8 -l 2 -fingers 4 -mult 4}
    device_p_small   {device -type p -w 1 -l 0.5 -fingers 2 -mult 1}
    device_p_medium  {device -type p -w 4 -l 1 -fingers 2 -mult 3 -body B}
    device_p_large   {device -type p -w 8 -l 2 -fingers 4 -mult 4}
    mirror_n_multi_small  {mirror -type n -w 1 -l 0.5 -fingers 4 -mult {1 1}}
    mirror_p_multi_medium {mirror -type p -w 2 -l 1 -fingers 4 -mult {1 1 2}}
    mirror_n_multi_large  {mirror -type n -w 4 -l 2 -fingers 8 -mult {0.5 0.5 0.5 1 1}}
    ring_tap_n_small     {guard_ring -w 10 -l 10 -fingers 1 -mult 1 -inner n -around ring_tap_n_small_core}
    ring_tap_p_medium    {guard_ring -w 30 -l 20 -fingers 2 -mult 1 -inner p -around ring_tap_p_medium_core}
    ring_tap_wells_large {guard_ring -w 60 -l 40 -fingers 2 -mult 1 -inner p -wells own -around ring_tap_wells_large_core}
}

# Mirrors that the ring cells enclose, drawn first. Their body is the
# ring's tap net, so LVS sees the ring tie the devices' well.
set enclosed_cells {
    ring_nwell_small_core   {mirror -type p -w 1 -l 0.5 -fingers 2 -mult 1 -body TAP}
    ring_nwell_medium_core  {mirror -type n -w 2 -l 1 -fingers 4 -mult 2 -body TAP}
    ring_nwell_large_core   {mirror -type p -w 5 -l 2 -fingers 4 -mult 2 -body TAP}
    ring_dnwell_small_core  {mirror -type n -w 1 -l 0.5 -fingers 2 -mult 1 -body TAP}
    ring_dnwell_medium_core {mirror -type n -w 2 -l 1 -fingers 4 -mult 2 -body TAP}
    ring_dnwell_large_core  {mirror -type n -w 5 -l 2 -fingers 4 -mult 2 -body TAP}
    ring_tap_n_small_core   {mirror -type n -w 1 -l 0.5 -fingers 2 -mult 1 -body TAP}
    ring_tap_p_medium_core  {mirror -type p -w 2 -l 1 -fingers 4 -mult 2 -body TAP}
    ring_tap_wells_large_core {place_row -space 2.0 -cells {ring_tap_wells_large_vdd ring_tap_wells_large_own}
                               -ports {{D D1 G G1 S S1} {D D2 G G2 S S2}}}
}

# Parts of the enclosed cells, drawn before them: two PMOS devices that
# keep their own wells, one on VDD and one on its own body net B
set part_cells {
    ring_tap_wells_large_vdd {device -type p -w 8 -l 2 -fingers 4 -mult 2 -body VDD}
    ring_tap_wells_large_own {device -type p -w 8 -l 2 -fingers 4 -mult 2 -body B}
}
