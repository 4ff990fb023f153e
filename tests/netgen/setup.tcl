# Netgen setup comparing a flint-cv cell netlist (circuit 1) with the kit CDL (circuit 2)

permute default
property default
property parallel none

set cells1 [cells list -all -circuit1]
set cells2 [cells list -all -circuit2]

# Our X instances of sky130_fd_pr__FLAVOUR stand for the CDL's M elements of model FLAVOUR.
# W, L, m, sa, sb and sd are compared. The junction geometry is dropped on our side because
# the CDL gives none (it is derived from W), and mult, area, perim and topography on theirs.
foreach flavour {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_hvt nfet_g5v0d10v5 pfet_g5v0d10v5} {
    set ours sky130_fd_pr__$flavour
    if {[lsearch $cells1 $ours] < 0 || [lsearch $cells2 $flavour] < 0} {
        continue
    }
    equate classes "-circuit1 $ours" "-circuit2 $flavour"
    permute "-circuit1 $ours" drain source
    permute "-circuit2 $flavour" drain source
    property "-circuit1 $ours" delete ad as pd ps
    property "-circuit2 $flavour" delete mult area perim topography
    property "-circuit1 $ours" tolerance {w 0.001} {l 0.001}
    property "-circuit2 $flavour" tolerance {w 0.001} {l 0.001}
}
