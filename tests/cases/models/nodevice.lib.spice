* nodevice.lib.spice  Combined library whose models_fet lacks the pfet
.lib tt
.param mismatch_factor=1
.include continuous/parameters_fet_tt.spice
.include continuous/models_global.spice
.include continuous/models_fet.spice
.endl tt
