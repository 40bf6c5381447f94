scirail ds_imon_step: VOUT and IMON through the 2 to 20 mA load step
* ---------------------------------------------------------------------------
* datasheet/imon_step.sp: VOUT and IMON waveforms, 2-20 mA load step
* ---------------------------------------------------------------------------

.include $ROOT/spice/scirail_ldo.spice
.option method=gear reltol=1e-4

.param iload=2m
.param istep=18m

* every source from 0 V in 0.5 us, EN later (design failures, F8)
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
* load with compliance (design review R5); imon_step's step up at 20 us,
* held, 10 ns edges
Vls ls 0 PWL(0 0 20u 0 20.01u 1)
Bload vout 0 I=({iload}+{istep}*v(ls))*tanh(max(v(vout),0)/50m)

.save v(vout) v(imon)

.control
* kept from 18 us: 2 us before the step, 6 us after
tran 1n 26u 18u 10n
* IMON is the current into the 20 kOhm, v(imon) / 20k, in uA
let t = time
let im = v(imon) / 20k * 1e6
meas tran im_pre avg im from=19u to=20u
meas tran im_fin avg im from=25u to=26u
meas tran im_max max im from=20u to=26u
meas tran vpre avg v(vout) from=19u to=20u
meas tran vmin min v(vout) from=20u to=26u
* settling as in imon_step: from the step's start (20 us) to the first
* sample after the last one outside 5 % of the final value (the last 1 us)
let outs = (abs(im - im_fin) gt 0.05 * im_fin) * (t ge 20u)
let tbad = vecmax(t * outs)
let tset = vecmin(t + (t le tbad) + (t lt 20u))
let settle = (tset - 20u) * 1e6
let over = (im_max / im_fin - 1) * 100
let under = (vpre - vmin) * 1000
echo "imon_2ma_ua = $&im_pre"
echo "imon_20ma_ua = $&im_fin"
echo "imon_overshoot_pct = $&over"
echo "imon_settle_us = $&settle"
echo "undershoot_mv = $&under"
* waveform for doc/curves.py: time, VOUT, IMON in uA
set wr_singlescale
set wr_vecnames
let vout = v(vout)
let imon_ua = im
wrdata imon_step.txt vout imon_ua
.endc

.end
