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
}
