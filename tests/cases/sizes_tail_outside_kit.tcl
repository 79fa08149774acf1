# ------------------------------------------------------------------
# sizes_tail_outside_kit.tcl   bitcell9t with a tail M7 beyond what the kit accepts at ss
# ------------------------------------------------------------------

# The committed sizes with M7 at 0.42/20.000 um, for the convergence case
# of cell_static at ss in test_cell_static.py.

set bitcell9t_sizes {
    M1  {kind nfet  w  0.840  l  0.220}
    M2  {kind pfet  w  0.420  l  0.500}
    M3  {kind nfet  w  0.840  l  0.220}
    M4  {kind pfet  w  0.420  l  0.500}
    M5  {kind nfet  w  0.840  l  0.220}
    M6  {kind nfet  w  0.840  l  0.220}
    M7  {kind nfet  w  0.420  l  20.000}
    M8  {kind nfet  w  1.260  l  1.000}
    M9  {kind nfet  w  1.260  l  1.000}
}
