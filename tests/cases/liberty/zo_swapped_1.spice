* zo_swapped_1  Switch inverter with its supplies in another order
* ==============================================================================

.subckt zo_swapped_1 A Y VPWR VPB VNB VGND
cin A VGND 5f
sup Y VPWR VPWR A switch
sdn Y VGND A VGND switch
.ends zo_swapped_1
