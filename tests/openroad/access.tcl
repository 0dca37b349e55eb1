# ==============================================================================
# access.tcl  One cell placed alone and routed to its ports
# ==============================================================================

set platform $env(FLOW_HOME)/platforms/sky130hd
read_lef $platform/lef/sky130_fd_sc_hd.tlef
read_lef $platform/lef/sky130_fd_sc_hd_merged.lef
read_lef $env(ZONAL_LEF)
read_verilog $env(ZONAL_VERILOG)
link_design top

initialize_floorplan -site unithd -die_area {0 0 30 20} -core_area {5 5 25 15}
source $platform/make_tracks.tcl
place_pins -hor_layers met3 -ver_layers met2
place_inst -name u1 -location {10.12 5.44} -orientation $env(ZONAL_ORIENTATION) -status FIRM

set_routing_layers -signal met1-met5
global_route
detailed_route -output_drc $env(ZONAL_REPORT) -verbose 1
puts "access: routed"
