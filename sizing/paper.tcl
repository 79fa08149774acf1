# ------------------------------------------------------------------
# paper.tcl   starting sizes of the 9T bitcell from the paper
# ------------------------------------------------------------------

# W and L in um, from "An Ultra-Low Energy Subthreshold SRAM Bitcell
# for Energy Constrained Biomedical Applications", Sections 4 and 7.
# The paper numbers the devices only; their roles follow the project's
# device table (M8 is the RWL-gated read device, M9 the QB-gated one).
namespace eval paper {
    variable sizes {
        M1 {kind nfet w 0.40 l 0.22}
        M2 {kind pfet w 0.28 l 0.15}
        M3 {kind nfet w 0.40 l 0.22}
        M4 {kind pfet w 0.28 l 0.15}
        M5 {kind nfet w 0.45 l 0.22}
        M6 {kind nfet w 0.45 l 0.22}
        M7 {kind nfet w 0.45 l 0.22}
        M8 {kind nfet w 0.36 l 0.15}
        M9 {kind nfet w 0.36 l 0.15}
    }
}
