* flint-cv batched AC deck: $chunk Vgs slots of four $flavour copies, one terminal excited in each
.lib $models $process

* shared drain and body bias, in the device's own frame
$drain
$body
$rows

.end
