scirail vin_ok_trip: the clamp's VIN_OK trip, DC
* ---------------------------------------------------------------------------
* vin_ok_trip.sp: VIN at which the clamp lets the regulator start
* ---------------------------------------------------------------------------

.option method=gear reltol=1e-4
.csparam vh={vaux/2}

* AUX 3.0 and 3.6 V, set by the row (Corner crossings, 3.1)
VAUX aux  0 {vaux}
VIN  vins 0 0
* ENA and BIAS_OK high; OFF falls at the trip
xs aux 0 vins aux aux vg ampout vbn off offb clamp
* the clamped nodes' own loads: VG and AMPOUT pull-downs need a path
RVG vg 0 1G
RAO ampout 0 1G
RBN vbn 0 1G

.control
dc vin 0.6 1.6 1m
meas dc vin_ok_trip_v find v(vins) when v(off)=$&vh fall=1
.endc

.end
