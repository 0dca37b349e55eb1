* input_energy.sp  Input load hidden by an ideal ramp
* ==============================================================================

.lib     $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd  = 1.8
.param ramp = {100p / 0.6}
.param rise = 1n
.param fall = 6n
.temp  25
.options gmin=1e-16 abstol=1e-15 noinit

* ------------------------------------------------------------------------------
* Finger bundles, one device per finger
* ------------------------------------------------------------------------------

.subckt nf3 d g s
x1 d g s 0 sky130_fd_pr__nfet_01v8 w=0.56 l=1.0
x2 d g s 0 sky130_fd_pr__nfet_01v8 w=0.56 l=1.0
x3 d g s 0 sky130_fd_pr__nfet_01v8 w=0.56 l=1.0
.ends

.subckt nf4 d g s
x1 d g s 0 sky130_fd_pr__nfet_01v8 w=0.525 l=1.0
x2 d g s 0 sky130_fd_pr__nfet_01v8 w=0.525 l=1.0
x3 d g s 0 sky130_fd_pr__nfet_01v8 w=0.525 l=1.0
x4 d g s 0 sky130_fd_pr__nfet_01v8 w=0.525 l=1.0
.ends

.subckt pf3 d g s b
x1 d g s b sky130_fd_pr__pfet_01v8_hvt w=0.595 l=0.15
x2 d g s b sky130_fd_pr__pfet_01v8_hvt w=0.595 l=0.15
x3 d g s b sky130_fd_pr__pfet_01v8_hvt w=0.595 l=0.15
.ends

.subckt pf9 d g s b
x1 d g s b pf3
x2 d g s b pf3
x3 d g s b pf3
.ends

.subckt pf15 d g s b
x1 d g s b pf3
x2 d g s b pf3
x3 d g s b pf3
x4 d g s b pf3
x5 d g s b pf3
.ends

* ------------------------------------------------------------------------------
* Cells
* ------------------------------------------------------------------------------

* The A-B branch takes the smaller fingers and the C branch (C over A||B) the
* larger, 47.1 um of gate width in all.
.subckt mirror a b c y vpwr
xn1 y  a n1 nf3
xn2 n1 b 0  nf3
xn3 y  c n2 nf4
xn4 n2 a 0  nf4
xn5 n2 b 0  nf4
xp1 y  a p1   vpwr pf9
xp2 p1 b vpwr vpwr pf9
xp3 y  c p2   vpwr pf15
xp4 p2 a vpwr vpwr pf15
xp5 p2 b vpwr vpwr pf15
.ends

* reference inverter at Ln = 1.0 um
.subckt load in vload
xn out in 0     0     sky130_fd_pr__nfet_01v8 w=0.42 l=1.0
xp out in vload vload pf3
.ends

.subckt fo4 in vload
x1 in vload load
x2 in vload load
x3 in vload load
x4 in vload load
.ends

.subckt driver in out vdrv
xn out in 0    0    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp out in vdrv vdrv sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ends

* ------------------------------------------------------------------------------
* Supplies and side inputs
* ------------------------------------------------------------------------------

vload    vload    0 {vdd}
vb       b        0 {vdd}
vc       c        0 0

vr_mir   vr_mir   0 {vdd}
vr_maj   vr_maj   0 {vdd}
vd_mir   vd_mir   0 {vdd}
vd_maj   vd_maj   0 {vdd}
vdrv_mir vdrv_mir 0 {vdd}
vdrv_maj vdrv_maj 0 {vdd}

* ------------------------------------------------------------------------------
* A from the ideal ramp
* ------------------------------------------------------------------------------

va_mir a_mir 0 pwl(0 0 {rise} 0 {rise+ramp} {vdd} {fall} {vdd} {fall+ramp} 0)
va_maj a_maj 0 pwl(0 0 {rise} 0 {rise+ramp} {vdd} {fall} {vdd} {fall+ramp} 0)

xr_mir a_mir b c y_mir vr_mir mirror
xr_maj a_maj b c 0 0 vr_maj vr_maj y_maj sky130_fd_sc_hd__maj3_1
xl_mir y_mir vload fo4
xl_maj y_maj vload fo4

* ------------------------------------------------------------------------------
* A through the fixed inverter
* ------------------------------------------------------------------------------

vi_mir in_mir 0 pwl(0 {vdd} {rise} {vdd} {rise+ramp} 0 {fall} 0 {fall+ramp} {vdd})
vi_maj in_maj 0 pwl(0 {vdd} {rise} {vdd} {rise+ramp} 0 {fall} 0 {fall+ramp} {vdd})

xdrv_mir in_mir ad_mir vdrv_mir driver
xdrv_maj in_maj ad_maj vdrv_maj driver
xd_mir   ad_mir b c yd_mir vd_mir mirror
xd_maj   ad_maj b c 0 0 vd_maj vd_maj yd_maj sky130_fd_sc_hd__maj3_1
xld_mir  yd_mir vload fo4
xld_maj  yd_maj vload fo4

.tran 1p 11n

.control
run
let vdd = 1.8

* ------------------------------------------------------------------------------
* Measures per cell
* ------------------------------------------------------------------------------

* One edge of A in each window. The ramp source takes back on the falling
* edge most of what it gave on the rising one, so its cycle sum is small.
foreach cell mir maj
  let p_ramp   = -v(a_$cell) * i(va_$cell)
  let p_driver = -vdd * i(vdrv_$cell)
  let p_ramped = -vdd * i(vr_$cell)
  let p_driven = -vdd * i(vd_$cell)

  meas tran ramp_input_rise_$cell    integ p_ramp   from=0.5n to=5.5n  > /dev/null
  meas tran ramp_input_fall_$cell    integ p_ramp   from=5.5n to=10.5n > /dev/null
  meas tran ramp_supply_rise_$cell   integ p_ramped from=0.5n to=5.5n  > /dev/null
  meas tran ramp_supply_fall_$cell   integ p_ramped from=5.5n to=10.5n > /dev/null
  meas tran driver_input_rise_$cell  integ p_driver from=0.5n to=5.5n  > /dev/null
  meas tran driver_input_fall_$cell  integ p_driver from=5.5n to=10.5n > /dev/null
  meas tran driver_supply_rise_$cell integ p_driven from=0.5n to=5.5n  > /dev/null
  meas tran driver_supply_fall_$cell integ p_driven from=5.5n to=10.5n > /dev/null

  meas tran ramp_delay_rise_$cell   trig v(a_$cell)  val=0.9 rise=1 targ v(y_$cell)  val=0.9 cross=1 > /dev/null
  meas tran ramp_delay_fall_$cell   trig v(a_$cell)  val=0.9 fall=1 targ v(y_$cell)  val=0.9 cross=2 > /dev/null
  meas tran driver_delay_rise_$cell trig v(in_$cell) val=0.9 fall=1 targ v(yd_$cell) val=0.9 cross=1 > /dev/null
  meas tran driver_delay_fall_$cell trig v(in_$cell) val=0.9 rise=1 targ v(yd_$cell) val=0.9 cross=2 > /dev/null

  let ramp_input_cycle_$cell    = ramp_input_rise_$cell    + ramp_input_fall_$cell
  let ramp_supply_cycle_$cell   = ramp_supply_rise_$cell   + ramp_supply_fall_$cell
  let ramp_total_cycle_$cell    = ramp_input_cycle_$cell   + ramp_supply_cycle_$cell
  let driver_input_cycle_$cell  = driver_input_rise_$cell  + driver_input_fall_$cell
  let driver_supply_cycle_$cell = driver_supply_rise_$cell + driver_supply_fall_$cell
  let driver_total_cycle_$cell  = driver_input_cycle_$cell + driver_supply_cycle_$cell
end

* ------------------------------------------------------------------------------
* Results, fJ and ps
* ------------------------------------------------------------------------------

foreach name ramp_input_rise ramp_input_fall ramp_input_cycle ramp_supply_rise ramp_supply_fall ramp_supply_cycle ramp_total_cycle driver_input_rise driver_input_fall driver_input_cycle driver_supply_rise driver_supply_fall driver_supply_cycle driver_total_cycle
  let mirror = {$name}_mir * 1e15
  let maj3   = {$name}_maj * 1e15
  let ratio  = mirror / maj3
  echo "mirror_$name = $&mirror"
  echo "maj3_$name = $&maj3"
  echo "ratio_$name = $&ratio"
end

foreach name ramp_delay_rise ramp_delay_fall driver_delay_rise driver_delay_fall
  let mirror = {$name}_mir * 1e12
  let maj3   = {$name}_maj * 1e12
  let ratio  = mirror / maj3
  echo "mirror_$name = $&mirror"
  echo "maj3_$name = $&maj3"
  echo "ratio_$name = $&ratio"
end
.endc

.end
