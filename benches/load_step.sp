scirail load_step: 2 mA to 20 mA and back, 10 ns edges
* ---------------------------------------------------------------------------
* load_step.sp: load step 2 to 20 mA and back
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
VEN   en    0 PWL(0 0 1u 0 1.01u {vdvdd})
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
* load with compliance (design review R5); the step term ls is 0 or 1,
* with 10 ns edges
Vls ls 0 PWL(0 0 20u 0 20.01u 1 35u 1 35.01u 0)
Bload vout 0 I=({iload}+{istep}*v(ls))*tanh(max(v(vout),0)/50m)

.save v(vout) v(xldo.xldo.vg) v(xldo.xldo.vbn_boost) @n.xldo.xldo.xsink.xmsk.nsg13_hv_nmos[ids]

.control
tran 1n 50u 0 10n
* before the step, settled at 2 mA
meas tran vpre avg v(vout) from=19u to=20u
meas tran vgpre avg v(xldo.xldo.vg) from=19u to=20u
meas tran vmin min v(vout) from=20u to=35u
meas tran vgmin min v(xldo.xldo.vg) from=20u to=35u
* settled at 20 mA, just before the release
meas tran vhigh avg v(vout) from=34u to=35u
meas tran vghigh avg v(xldo.xldo.vg) from=34u to=35u
meas tran vmax max v(vout) from=35u to=50u
meas tran vend avg v(vout) from=49u to=50u
let undershoot = (vpre - vmin) * 1000
let overshoot = (vmax - vhigh) * 1000
* negative where VG only rose (the design review, R1)
let vgdip = (vgpre - vgmin) * 1000
let vgrise = (vghigh - vgpre) * 1000
let vreg = (vpre - vhigh) * 1000
* the sink's current (its device MSK; the sink is a schematic cell): in
* regulation at 2 and 20 mA, and its peak on the release
let isk = @n.xldo.xldo.xsink.xmsk.nsg13_hv_nmos[ids]
meas tran isk2 avg isk from=19u to=20u
meas tran isk20 avg isk from=34u to=35u
meas tran iskpk max isk from=35u to=50u
* the sink's bias source at 20 mA (the sinkdelay bench sets 40 % of it)
meas tran vbn20 avg v(xldo.xldo.vbn_boost) from=34u to=35u
let isk2ua = isk2 * 1e6
let isk20ua = isk20 * 1e6
let iskpkma = iskpk * 1000
* settling: the first sample after the last one outside +-0.5 %
let t = time
let vo = v(vout)
let outu = (abs(vo - vhigh) gt 0.005 * vhigh) * (t ge 20u) * (t le 35u)
let tbad = vecmax(t * outu)
let tset = vecmin(t + (t le tbad) + (t lt 20u))
let settleup = (tset - 20u) * 1e6
let outd = (abs(vo - vend) gt 0.005 * vend) * (t ge 35u) * (t le 50u)
let tbad = vecmax(t * outd)
let tset = vecmin(t + (t le tbad) + (t lt 35u))
let settledown = (tset - 35u) * 1e6
echo "undershoot_mv = $&undershoot"
echo "overshoot_mv = $&overshoot"
echo "vg_dip_mv = $&vgdip"
echo "vg_rise_mv = $&vgrise"
echo "load_regulation_mv = $&vreg"
echo "settle_up_us = $&settleup"
echo "settle_down_us = $&settledown"
echo "sink_2ma_ua = $&isk2ua"
echo "sink_20ma_ua = $&isk20ua"
echo "sink_peak_ma = $&iskpkma"
echo "vbn_boost_20ma_v = $&vbn20"
.endc

.end
