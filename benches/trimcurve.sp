scirail trimcurve: VOUT at all 16 trim codes, 2 mA, the corner's supplies and temperature
* ---------------------------------------------------------------------------
* trimcurve.sp: VOUT at all 16 trim codes, 2 mA
* ---------------------------------------------------------------------------

.include $ROOT/spice/scirail_ldo.spice
.option method=gear reltol=1e-4

.param iload=2m
* window of code c (c = 0..15) runs from 10 us + 5 us c to 15 us + 5 us c
.param tw=5u t0w=10u

* every source rises from 0 V in 0.5 us (EN later): an operating point at
* full supplies with EN low failed at tt (design failures, F8)
VVIN  vin   0 PWL(0 0 0.5u {vdd})
VAUX  aux   0 PWL(0 0 0.5u {vaux})
VDVDD dvdd  0 PWL(0 0 0.5u {vdvdd})
VREF  vref  0 PWL(0 0 0.5u 0.6)
* 10 uA flowing into the IBIAS pin
IBIAS 0 ibias PWL(0 0 0.5u 10u)
VEN   en    0 PWL(0 0 1u 0 1.01u {vdvdd})
* code 8 until t0w, then 0, 1, ..., 15; DVDD logic, 10 ns edges
VT3 trim3 0 PWL(0 0 0.5u {vdvdd} {t0w} {vdvdd} {t0w+10n} 0 {t0w+8*tw} 0 {t0w+8*tw+10n} {vdvdd})
VT2 trim2 0 PULSE(0 {vdvdd} {t0w+4*tw} 10n 10n {4*tw-10n} {8*tw})
VT1 trim1 0 PULSE(0 {vdvdd} {t0w+2*tw} 10n 10n {2*tw-10n} {4*tw})
VT0 trim0 0 PULSE(0 {vdvdd} {t0w+tw} 10n 10n {tw-10n} {2*tw})

xldo vin aux dvdd 0 vout vref ibias en trim3 trim2 trim1 trim0 imon scirail_ldo
* IMON pin into the lane's telemetry input, 20 kOhm and 1 pF to VSS
RIMON imon 0 20k
CIMON imon 0 1p

* 200 pF load: 100 x 36.5 um x 36.5 um cap_cmim (1.5 fF/um2 plus sidewall: 200.4 pF)
XCL vout 0 cap_cmim w=36.5u l=36.5u m=100
* load with compliance: {iload} near 1.2 V, zero at 0 V (design review R5)
Bload vout 0 I={iload}*tanh(max(v(vout),0)/50m)

.save v(vout) @n.xldo.xldo.xsink.xmsk.nsg13_hv_nmos[ids]

.control
tran 5n 90u 0 100n
* VOUT of each code (printed): mean over the last 1 us of its window
meas tran vout_code0_v avg v(vout) from=14u to=15u
meas tran vout_code1_v avg v(vout) from=19u to=20u
meas tran vout_code2_v avg v(vout) from=24u to=25u
meas tran vout_code3_v avg v(vout) from=29u to=30u
meas tran vout_code4_v avg v(vout) from=34u to=35u
meas tran vout_code5_v avg v(vout) from=39u to=40u
meas tran vout_code6_v avg v(vout) from=44u to=45u
meas tran vout_code7_v avg v(vout) from=49u to=50u
meas tran vout_code8_v avg v(vout) from=54u to=55u
meas tran vout_code9_v avg v(vout) from=59u to=60u
meas tran vout_code10_v avg v(vout) from=64u to=65u
meas tran vout_code11_v avg v(vout) from=69u to=70u
meas tran vout_code12_v avg v(vout) from=74u to=75u
meas tran vout_code13_v avg v(vout) from=79u to=80u
meas tran vout_code14_v avg v(vout) from=84u to=85u
meas tran vout_code15_v avg v(vout) from=89u to=90u
* the release sink's largest current in each code's window (its device
* MSK; the sink is a schematic cell), and the largest of all codes
let isk = @n.xldo.xldo.xsink.xmsk.nsg13_hv_nmos[ids]
meas tran isk_code0 max isk from=14u to=15u
meas tran isk_code1 max isk from=19u to=20u
meas tran isk_code2 max isk from=24u to=25u
meas tran isk_code3 max isk from=29u to=30u
meas tran isk_code4 max isk from=34u to=35u
meas tran isk_code5 max isk from=39u to=40u
meas tran isk_code6 max isk from=44u to=45u
meas tran isk_code7 max isk from=49u to=50u
meas tran isk_code8 max isk from=54u to=55u
meas tran isk_code9 max isk from=59u to=60u
meas tran isk_code10 max isk from=64u to=65u
meas tran isk_code11 max isk from=69u to=70u
meas tran isk_code12 max isk from=74u to=75u
meas tran isk_code13 max isk from=79u to=80u
meas tran isk_code14 max isk from=84u to=85u
meas tran isk_code15 max isk from=89u to=90u
compose iskc values $&isk_code0 $&isk_code1 $&isk_code2 $&isk_code3 $&isk_code4 $&isk_code5 $&isk_code6 $&isk_code7 $&isk_code8 $&isk_code9 $&isk_code10 $&isk_code11 $&isk_code12 $&isk_code13 $&isk_code14 $&isk_code15
let iskmax = vecmax(iskc) * 1e6
compose vcode values $&vout_code0_v $&vout_code1_v $&vout_code2_v $&vout_code3_v $&vout_code4_v $&vout_code5_v $&vout_code6_v $&vout_code7_v $&vout_code8_v $&vout_code9_v $&vout_code10_v $&vout_code11_v $&vout_code12_v $&vout_code13_v $&vout_code14_v $&vout_code15_v
let rdown = (vout_code8_v - vout_code0_v) / vout_code8_v * 100
let rup = (vout_code15_v - vout_code8_v) / vout_code8_v * 100
let smax = vecmax(abs(vcode[1,15] - vcode[0,14])) / vout_code8_v * 100
echo "range_down_pct = $&rdown"
echo "range_up_pct = $&rup"
echo "step_max_pct = $&smax"
echo "sink_max_ua = $&iskmax"
.endc

.end
