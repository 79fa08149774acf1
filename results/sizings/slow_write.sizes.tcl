# ------------------------------------------------------------------
# slow_write.sizes.tcl   bitcell9t sized for static margins alone
# ------------------------------------------------------------------

set bitcell9t_sizes {
    M1  {kind nfet  w  0.840  l  0.220}
    M2  {kind pfet  w  0.420  l  0.500}
    M3  {kind nfet  w  0.840  l  0.220}
    M4  {kind pfet  w  0.420  l  0.500}
    M5  {kind nfet  w  0.840  l  0.220}
    M6  {kind nfet  w  0.840  l  0.220}
    M7  {kind nfet  w  0.840  l  0.220}
    M8  {kind nfet  w  1.260  l  1.000}
    M9  {kind nfet  w  1.260  l  1.000}
}
