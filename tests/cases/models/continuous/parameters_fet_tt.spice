* parameters_fet_tt.spice  Stand-in parameter file
.param sw_vth0_case = 0
