* flint-cv DC sweep deck: one $flavour with its Id, gm, gds and gmbs saved
.lib $models $process

* bias, in the device's own frame
$gate
$drain
$body

$device
.save $saves

.end
