* threshold bench: switching threshold of the reference inverter
* ==============================================================================
* DC sweep of zo_inv_1 with its output unloaded.  vm_zo_inv_1 is the input
* voltage at which the output equals the input, as a share of VDD.

* ------------------------------------------------------------------------------
* Supplies and input
* ------------------------------------------------------------------------------
vdd    vdd   0  {vdd}

* The sweep runs over a unit source scaled to VDD, so that the same deck
* serves every corner.
vunit  unit  0  0
ein    a     0  unit 0 {vdd}

* ------------------------------------------------------------------------------
* Reference inverter
* ------------------------------------------------------------------------------
xdut   a y 0 0 vdd vdd zo_inv_1

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
dc vunit 0 1 1e-4
let supply = v(vdd)[0]
meas dc threshold find v(a) when v(y)=v(a) > /dev/null
let vm_zo_inv_1 = threshold / supply

echo "zonal:begin"
print vm_zo_inv_1
echo "zonal:end"
.endc

.end
