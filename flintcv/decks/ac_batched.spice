* flint-cv batched AC deck: four copies of $flavour a Vgs point, one terminal excited in each
.lib $models $process

* shared drain and body bias, in the device's own frame
$drain
$body
$rows

.end
