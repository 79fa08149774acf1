# ------------------------------------------------------------------
# weak_latch.sizes.tcl   bitcell9t with a weak hold margin
# ------------------------------------------------------------------

set bitcell9t_sizes {
    M1  {kind nfet  w  1.500  l  0.500}
    M2  {kind pfet  w  0.420  l  1.300}
    M3  {kind nfet  w  1.500  l  0.500}
    M4  {kind pfet  w  0.420  l  1.300}
    M5  {kind nfet  w  2.835  l  1.000}
    M6  {kind nfet  w  2.835  l  1.000}
    M7  {kind nfet  w  2.835  l  1.000}
    M8  {kind nfet  w  1.260  l  1.000}
    M9  {kind nfet  w  1.260  l  1.000}
}
