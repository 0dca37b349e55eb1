* noparams.lib.spice  Combined library whose tt section has no parameter file
.lib tt
.param mismatch_factor=1
.include continuous/models_global.spice
.include continuous/models_fet.spice
.endl tt
