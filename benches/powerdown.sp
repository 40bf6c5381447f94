scirail powerdown: EN falls as the load is released from 20 to 2 mA, 10 ns edges
* ---------------------------------------------------------------------------
* powerdown.sp: VOUT peak after EN falls with the load's release
* ---------------------------------------------------------------------------

.include $ROOT/spice/scirail_ldo.spice
.option method=gear reltol=1e-4

.param iload=2m
.param istep=18m

* every source rises from 0 V in 0.5 us (EN later): an operating point at
* full supplies with EN low failed at tt (design failures, F8)
VVIN  vin   0 PWL(0 0 0.5u {vdd})
VAUX  aux   0 PWL(0 0 0.5u {vaux})
VDVDD dvdd  0 PWL(0 0 0.5u {vdvdd})
VREF  vref  0 PWL(0 0 0.5u 0.6)
IBIAS 0 ibias PWL(0 0 0.5u 10u)
* EN high at 1 us, low at 35 us as the burst ends (design review R23)
VEN   en    0 PWL(0 0 1u 0 1.01u {vdvdd} 35u {vdvdd} 35.01u 0)
VT3 trim3 0 PWL(0 0 0.5u {vdvdd})
VT2 trim2 0 0
VT1 trim1 0 0
VT0 trim0 0 0

xldo vin aux dvdd 0 vout vref ibias en trim3 trim2 trim1 trim0 imon scirail_ldo
* IMON pin into the lane's telemetry input, 20 kOhm and 1 pF to VSS
RIMON imon 0 20k
CIMON imon 0 1p

* 200 pF load: 100 x 36.5 um x 36.5 um cap_cmim (200.4 pF)
XCL vout 0 cap_cmim w=36.5u l=36.5u m=100
* load with compliance (design review R5); the burst term lb is 0 or 1:
* 20 mA from 20 us, released at 35 us with EN's fall, 10 ns edges
Vlb lb 0 PWL(0 0 20u 0 20.01u 1 35u 1 35.01u 0)
Bload vout 0 I=({iload}+{istep}*v(lb))*tanh(max(v(vout),0)/50m)

.save v(vout) @n.xldo.xldo.xsink.xmsk.nsg13_hv_nmos[ids]

.control
tran 1n 45u 0 10n
* just before EN falls, settled at 20 mA
meas tran vpre avg v(vout) from=34u to=35u
meas tran vmax max v(vout) from=35u to=45u
meas tran vend avg v(vout) from=44u to=45u
let overshoot = (vmax - vpre) * 1000
let voutoff = vend * 1000
* the sink's current (its device MSK; the sink is a schematic cell):
* before EN falls and its peak after
let isk = @n.xldo.xldo.xsink.xmsk.nsg13_hv_nmos[ids]
meas tran iskon avg isk from=34u to=35u
meas tran iskpk max isk from=35u to=45u
let iskonua = iskon * 1e6
let iskpkma = iskpk * 1000
* VOUT below 10 mV: the first sample after the last one above, from 35 us
let t = time
let hi = (v(vout) gt 0.01) * (t ge 35u)
let tbad = vecmax(t * hi)
let tlow = vecmin(t + (t le tbad) + (t lt 35u))
let tdis = (tlow - 35u) * 1e9
echo "overshoot_mv = $&overshoot"
echo "vout_off_mv = $&voutoff"
echo "discharge_ns = $&tdis"
echo "sink_on_ua = $&iskonua"
echo "sink_peak_ma = $&iskpkma"
.endc

.end
