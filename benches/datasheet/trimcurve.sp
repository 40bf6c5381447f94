scirail ds_trimcurve: VOUT at all 16 trim codes, 2 mA
* ---------------------------------------------------------------------------
* datasheet/trimcurve.sp: VOUT at the 16 trim codes
* ---------------------------------------------------------------------------

.include $ROOT/spice/scirail_ldo.spice
.option method=gear reltol=1e-4

.param iload=2m
* window of code c (c = 0..15) runs from 10 us + 5 us c to 15 us + 5 us c
.param tw=5u t0w=10u

* every source from 0 V in 0.5 us, EN later (design failures, F8)
VVIN  vin   0 PWL(0 0 0.5u {vdd})
VAUX  aux   0 PWL(0 0 0.5u {vaux})
VDVDD dvdd  0 PWL(0 0 0.5u {vdvdd})
VREF  vref  0 PWL(0 0 0.5u 0.6)
IBIAS 0 ibias PWL(0 0 0.5u 10u)
VEN   en    0 PWL(0 0 1u 0 1.01u {vdvdd})
* code 8 until t0w, then 0, 1, ..., 15; 10 ns edges
VT3 trim3 0 PWL(0 0 0.5u {vdvdd} {t0w} {vdvdd} {t0w+10n} 0 {t0w+8*tw} 0 {t0w+8*tw+10n} {vdvdd})
VT2 trim2 0 PULSE(0 {vdvdd} {t0w+4*tw} 10n 10n {4*tw-10n} {8*tw})
VT1 trim1 0 PULSE(0 {vdvdd} {t0w+2*tw} 10n 10n {2*tw-10n} {4*tw})
VT0 trim0 0 PULSE(0 {vdvdd} {t0w+tw} 10n 10n {tw-10n} {2*tw})
* weight of the curve's means: 1 over the last 1 us of each window, 1 ns edges
VWIN win 0 PULSE(0 1 {t0w+tw-1u} 1n 1n {1u-2n} {tw})

xldo vin aux dvdd 0 vout vref ibias en trim3 trim2 trim1 trim0 imon scirail_ldo
* IMON pin into the lane's telemetry input, 20 kOhm and 1 pF to VSS
RIMON imon 0 20k
CIMON imon 0 1p

* 200 pF load: 100 x 36.5 um x 36.5 um cap_cmim (200.4 pF)
XCL vout 0 cap_cmim w=36.5u l=36.5u m=100
* load with compliance (design review R5)
Bload vout 0 I={iload}*tanh(max(v(vout),0)/50m)

.save v(vout) v(win)

.control
tran 5n 90u 0 100n
* VOUT of a code: mean over the last 1 us of its window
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
compose vcode values $&vout_code0_v $&vout_code1_v $&vout_code2_v $&vout_code3_v $&vout_code4_v $&vout_code5_v $&vout_code6_v $&vout_code7_v $&vout_code8_v $&vout_code9_v $&vout_code10_v $&vout_code11_v $&vout_code12_v $&vout_code13_v $&vout_code14_v $&vout_code15_v
let rdown = (vout_code8_v - vout_code0_v) / vout_code8_v * 100
let rup = (vout_code15_v - vout_code8_v) / vout_code8_v * 100
let smax = vecmax(abs(vcode[1,15] - vcode[0,14])) / vout_code8_v * 100
echo "range_down_pct = $&rdown"
echo "range_up_pct = $&rup"
echo "step_max_pct = $&smax"
* curve: meas keeps 7 digits (1 uV), so the means again from the waveform,
* integrals of VOUT win and win between the mid-gaps around each window
let t = time
let iv = integ(v(vout) * v(win))
let iw = integ(v(win))
let vfull = vector(16)
let c = 0
repeat 16
  let tb = 12u + 5u * c
  let te = 17u + 5u * c
  let sv = vecmax(iv * (t le te)) - vecmax(iv * (t le tb))
  let sw = vecmax(iw * (t le te)) - vecmax(iw * (t le tb))
  let vfull[$&c] = sv / sw
  let c = c + 1
end
* against the meas figures (vcode holds them to 6 digits only); doc/curves.py
* fails past 1 uV
let vmeas = vector(16)
let vmeas[0] = vout_code0_v
let vmeas[1] = vout_code1_v
let vmeas[2] = vout_code2_v
let vmeas[3] = vout_code3_v
let vmeas[4] = vout_code4_v
let vmeas[5] = vout_code5_v
let vmeas[6] = vout_code6_v
let vmeas[7] = vout_code7_v
let vmeas[8] = vout_code8_v
let vmeas[9] = vout_code9_v
let vmeas[10] = vout_code10_v
let vmeas[11] = vout_code11_v
let vmeas[12] = vout_code12_v
let vmeas[13] = vout_code13_v
let vmeas[14] = vout_code14_v
let vmeas[15] = vout_code15_v
let dev = vecmax(abs(vfull - vmeas)) * 1e6
echo "curve_less_meas_uv = $&dev"
* a plot of its own, scale code, for wrdata
set tplot = $curplot
setplot new
compose code start=0 stop=15 step=1
let vout = {$tplot}.vfull
setscale code
* waveform for doc/curves.py: code, VOUT (10 digits, numdgt)
set wr_singlescale
set wr_vecnames
wrdata trimcurve.txt vout
.endc

.end
