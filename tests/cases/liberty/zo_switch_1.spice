* zo_switch_1  Inverter of ideal switches with known capacitances
* ==============================================================================

.subckt zo_switch_1 A Y VGND VNB VPB VPWR

* input load, a capacitor alone
cin A VGND 5f

* output stage
sup Y VPWR VPWR A switch
sdn Y VGND A VGND switch

* inner node, charged from VPWR on the output rise and emptied into VGND on
* the fall
scharge inner VPWR VPWR A switch
sempty  inner VGND A VGND switch
cinner  inner VGND 10f

.ends zo_switch_1
