# ------------------------------------------------------------------
# far.sizes.tcl   bitcell9t far from the committed sizes
# ------------------------------------------------------------------

set bitcell9t_sizes {
    M1  {kind nfet  w  1.050  l  0.300}
    M2  {kind pfet  w  0.630  l  0.300}
    M3  {kind nfet  w  1.050  l  0.300}
    M4  {kind pfet  w  0.630  l  0.300}
    M5  {kind nfet  w  2.100  l  0.600}
    M6  {kind nfet  w  2.100  l  0.600}
    M7  {kind nfet  w  2.100  l  0.600}
    M8  {kind nfet  w  2.100  l  0.600}
    M9  {kind nfet  w  2.100  l  0.600}
}
