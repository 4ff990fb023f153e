* NLDM three-state bench for $cell, input $pin to output $output at $corner
.lib $models $process
.include $netlist
.param ramp=1e-10 load=1e-15 first_level=0 start_level=0 end_level=$vdd keep_pull=1 hold=0
.param $side_params
.options reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-14 trtol=7

* rails
vvpwr vpwr 0 $vdd
vvgnd vgnd 0 0
vvpb vpb 0 $vdd
vvnb vnb 0 0

* The input sits at first_level and steps to start_level (the history edge of an enable run,
* which disables the output), then the timed edge runs from start_level to end_level. The side
* inputs step from their history levels to their own at $side_change.
vramp $pin_node 0 pwl(0 {first_level} $history {first_level} $history_end {start_level} $start {start_level} {$start+ramp} {end_level})
$side_sources

* A disable run keeps the output pulled to the opposite rail through $pull_ohms ohms. An enable
* run holds it there through a low resistance while the history edges run, so the output
* starts at that rail with the cell's inner nodes as the history left them, and the hold opens
* just before the timed edge.
vpull pull 0 0
vpull_on pull_on 0 {keep_pull}
spull $output_node pull pull_on 0 pull_switch
.model pull_switch sw vt=0.5 vh=0 ron=$pull_ohms roff=1e12
vhold_on hold_on 0 pwl(0 {hold} $release {hold} $released 0)
shold $output_node pull hold_on 0 hold_switch
.model hold_switch sw vt=0.5 vh=0 ron=$hold_ohms roff=1e12

cload $output_node 0 {load}
xdut $ports $cell
.end
