* switch.spice  Ideal switch model standing in for the device models
* ==============================================================================

* Closed above 1.05 V and open below 0.95 V of control, so that the pull-up
* (closed with A under 0.8 V) and the pull-down (A over 1.0 V) never overlap.
.model switch sw vt=1.0 vh=0.05 ron=1k roff=1e12
