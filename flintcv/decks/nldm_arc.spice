* NLDM bench for $cell at $corner, one input ramped and the others held
.lib $models $process
.include $netlist
.param ramp_rise=1e-10 ramp_fall=1e-10 hold=1e-9
.param $levels
.param $loads
.options reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-14 trtol=7

* rails
vvpwr vpwr 0 $vdd
vvgnd vgnd 0 0
vvpb vpb 0 $vdd
vvnb vnb 0 0

* Each input sits at its low level, goes to its high level over ramp_rise, holds, and comes
* back over ramp_fall. The timed input has the rails as its levels, and a side input has its
* own level as both, so one deck serves every arc and side state of the cell.
$inputs

$load_lines
xdut $ports $cell
.end
