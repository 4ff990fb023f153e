* NLDM three-state bench for $cell at $corner, one input edge a run
.lib $models $process
.include $netlist
.param ramp=1e-10 keep_pull=1 hold=0
.param $times
.param $levels
.param $loads
.options reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-14 trtol=7

* rails
vvpwr vpwr 0 $vdd
vvgnd vgnd 0 0
vvpb vpb 0 $vdd
vvnb vnb 0 0

* Each input steps from its first level to its second at t_history (the history edge of an
* enable run, which disables the output), to its third at t_side (where the side inputs take
* their own levels), and ramps to its last at t_start (the timed edge). The timed input holds
* its second level until its edge, and a side input changes at t_side alone.
$inputs

* A disable run keeps each output pulled to the opposite rail through $pull_ohms ohms. An
* enable run holds it there through a low resistance while the history edges run, so the
* output starts at that rail with the cell's inner nodes as the history left them, and the
* hold opens just before the timed edge.
vpull pull 0 0
vpull_on pull_on 0 {keep_pull}
.model pull_switch sw vt=0.5 vh=0 ron=$pull_ohms roff=1e12
vhold_on hold_on 0 pwl(0 {hold} {t_release} {hold} {t_released} 0)
.model hold_switch sw vt=0.5 vh=0 ron=$hold_ohms roff=1e12
$switch_lines

$load_lines
xdut $ports $cell
.end
