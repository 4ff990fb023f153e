* flint-cv single AC deck: one $flavour, one terminal excited
.lib $models $process

* bias, in the device's own frame
$gate
$drain
$body

$sources
$device

.end
