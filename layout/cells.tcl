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
}
