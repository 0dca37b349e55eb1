* off_nfet bench: off current of one nfet and leakage of zo_inv_1
* ==============================================================================

* ------------------------------------------------------------------------------
* Lone off nfet
* ------------------------------------------------------------------------------

* Gate, source and body at ground and the drain at VDD, so the drain source
* carries only the off current of one 0.42/0.15 um device.
vdrain drain 0 {vdd}
xoff   drain 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* ------------------------------------------------------------------------------
* Reference inverter, one copy per input state
* ------------------------------------------------------------------------------

vpwr0 vpwr0 0 {vdd}
vpb0  vpb0  0 {vdd}
xlow  0 y0 0 0 vpb0 vpwr0 zo_inv_1

vpwr1 vpwr1 0 {vdd}
vpb1  vpb1  0 {vdd}
vin1  in1   0 {vdd}
xhigh in1 y1 0 0 vpb1 vpwr1 zo_inv_1

.control
op
let ioff_pa         = -i(vdrain) * 1e12
let vdd_v           = v(vpwr0)
let vpwr_a0_pw      = -i(vpwr0) * vdd_v * 1e12
let vpb_a0_pw       = -i(vpb0) * vdd_v * 1e12
let vpwr_a1_pw      = -i(vpwr1) * vdd_v * 1e12
let vpb_a1_pw       = -i(vpb1) * vdd_v * 1e12
print ioff_pa
print vpwr_a0_pw
print vpb_a0_pw
print vpwr_a1_pw
print vpb_a1_pw
.endc

.end
