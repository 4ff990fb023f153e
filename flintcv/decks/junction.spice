* flint-cv junction deck: -C[d,b] of one $flavour, gate tied to source, body excited
.lib $models $process

* reverse bias on the drain: positive for an nfet, negative for a pfet
$drain
vb b 0 dc 0 ac 1
* gate and source on ground
$device

.end
