* NLDM bench for $cell, input $pin to output $output at $corner
.lib $models $process
.include $netlist
.param ramp_rise=1e-10 ramp_fall=1e-10 hold=1e-9 load=1e-15
.options reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-14 trtol=7

* rails
vvpwr vpwr 0 $vdd
vvgnd vgnd 0 0
vvpb vpb 0 $vdd
vvnb vnb 0 0

* input up, hold, then down
vramp $pin_node 0 pwl(0 0 $start 0 {$start+ramp_rise} $vdd {$start+ramp_rise+hold} $vdd {$start+ramp_rise+hold+ramp_fall} 0)
$side_sources

cload $output_node 0 {load}
xdut $ports $cell
.end
