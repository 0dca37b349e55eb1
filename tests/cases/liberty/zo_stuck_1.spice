* zo_stuck_1  Inverter whose output never leaves ground
* ==============================================================================

.subckt zo_stuck_1 A Y VGND VNB VPB VPWR
cin A VGND 5f
rout Y VGND 1k
.ends zo_stuck_1
