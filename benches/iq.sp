scirail iq: quiescent current from VIN and AUX at 0.1 mA load
* ---------------------------------------------------------------------------
* iq.sp: quiescent current from VIN and AUX, 0.1 mA load
* ---------------------------------------------------------------------------

.include $ROOT/spice/scirail_ldo.spice
.option method=gear reltol=1e-4

.param iload=1e-4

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
* load with compliance (design review R5), behind a 0 V ammeter
Vml vout vl 0
Bload vl 0 I={iload}*tanh(max(v(vl),0)/50m)

.save v(vout) i(vvin) i(vaux) i(vdvdd) i(vml) @n.xldo.xldo.xsink.xmsk.nsg13_hv_nmos[ids]

.control
tran 5n 30u 0 10n
meas tran ivin avg i(vvin) from=25u to=30u
meas tran iaux avg i(vaux) from=25u to=30u
meas tran idvdd avg i(vdvdd) from=25u to=30u
meas tran iload_meas avg i(vml) from=25u to=30u
meas tran vout_v avg v(vout) from=25u to=30u
* load current as measured, not as set; IBIAS, from its own source, is not
* counted; DVDD is printed apart
let iq = (-ivin - iaux - iload_meas) * 1e6
let iqvin = (-ivin - iload_meas) * 1e6
let iqaux = -iaux * 1e6
let iqdvdd = -idvdd * 1e6
let il = iload_meas * 1e6
* the release sink's current (its device MSK; the sink is a schematic cell)
let isk = @n.xldo.xldo.xsink.xmsk.nsg13_hv_nmos[ids]
meas tran iskq avg isk from=25u to=30u
let iskua = iskq * 1e6
echo "iq_vin_ua = $&iqvin"
echo "iq_aux_ua = $&iqaux"
echo "i_dvdd_ua = $&iqdvdd"
echo "load_ua = $&il"
echo "sink_ua = $&iskua"
echo "iq_ua = $&iq"
.endc

.end
