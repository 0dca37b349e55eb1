* nofet.lib.spice  Combined library whose tt section includes no models_fet
.lib tt
.param mismatch_factor=1
.include continuous/parameters_fet_tt.spice
.include continuous/models_global.spice
.endl tt
