scirail ipd: power-down current from VIN and AUX, EN low
* ---------------------------------------------------------------------------
* ipd.sp: power-down current from VIN and AUX, EN low
* ---------------------------------------------------------------------------

* temperature 105 C: the row's, set in the run's header
.include $ROOT/spice/scirail_ldo.spice
.option method=gear reltol=1e-4

.param iload=2m

* every source rises from 0 V in 0.5 us: an operating point at full
* supplies with EN low failed at tt (design failures, F8)
VVIN  vin   0 PWL(0 0 0.5u {vdd})
VAUX  aux   0 PWL(0 0 0.5u {vaux})
VDVDD dvdd  0 PWL(0 0 0.5u {vdvdd})
VREF  vref  0 PWL(0 0 0.5u 0.6)
IBIAS 0 ibias PWL(0 0 0.5u 10u)
* EN low throughout
VEN   en    0 0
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
* load with compliance (design review R5)
Bload vout 0 I={iload}*tanh(max(v(vout),0)/50m)

.save v(vout) i(vvin) i(vaux) i(vdvdd)

.control
tran 5n 20u 0 20n
meas tran ivin avg i(vvin) from=15u to=20u
meas tran iaux avg i(vaux) from=15u to=20u
meas tran idvdd avg i(vdvdd) from=15u to=20u
meas tran vout_v avg v(vout) from=15u to=20u
* IBIAS, from its own source, is not counted; DVDD is printed apart
let ipd = (-ivin - iaux) * 1e6
let ipdvin = -ivin * 1e6
let ipdaux = -iaux * 1e6
let ipddvdd = -idvdd * 1e6
echo "ipd_vin_ua = $&ipdvin"
echo "ipd_aux_ua = $&ipdaux"
echo "i_dvdd_ua = $&ipddvdd"
echo "ipd_ua = $&ipd"
.endc

.end
