* models_global.spice  Stand-in global parameters
.param sw_case = 1
