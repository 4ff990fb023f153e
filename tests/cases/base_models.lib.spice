* Model library with a tt section that includes a file the kit does not hold

.lib tt
.param corner_factor=1
.include continuous/parameters_fet_tt.spice
.include continuous/models_missing.spice
.endl tt

.lib ss
.param corner_factor=1
.endl ss
