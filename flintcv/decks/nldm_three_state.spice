* NLDM three-state bench for $cell, input $pin to output $output at $corner
.lib $models $process
.include $netlist
.param ramp=1e-10 load=1e-15 start_level=0 end_level=$vdd keep_pull=1
.options reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-14 trtol=7

* rails
vvpwr vpwr 0 $vdd
vvgnd vgnd 0 0
vvpb vpb 0 $vdd
vvnb vnb 0 0

* one input edge
vramp $pin_node 0 pwl(0 {start_level} $start {start_level} {$start+ramp} {end_level})
$side_sources

* The pull holds the output at the opposite rail from the start. An enable run opens it
* before the input edge, so the output starts at that rail and is then driven into the load
* alone; a disable run keeps it, so the output leaves its rail once the driver lets go.
vpull pull 0 0
vpull_on pull_on 0 pwl(0 1 $release 1 $released {keep_pull})
spull $output_node pull pull_on 0 pull_switch
.model pull_switch sw vt=0.5 vh=0 ron=$pull_ohms roff=1e12

cload $output_node 0 {load}
xdut $ports $cell
.end
