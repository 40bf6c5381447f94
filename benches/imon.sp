scirail imon: IMON offset at 0.1 mA, gain with the pin held at 0 and 1.0 V
* ---------------------------------------------------------------------------
* imon.sp: IMON offset and gain, pin held at 0 and 1.0 V
* ---------------------------------------------------------------------------

.include $ROOT/spice/scirail_ldo.spice
.option method=gear reltol=1e-4

* every source rises from 0 V in 0.5 us (EN later), as in load_step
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
* the IMON pin held by a source (the pin's compliance, 0 and 1.0 V), its
* current read there; 0.1 us edges
VPIN imon 0 PWL(0 0 12u 0 12.1u 1 19u 1 19.1u 0 26u 0 26.1u 1 33u 1 33.1u 0)

* 200 pF load: 100 x 36.5 um x 36.5 um cap_cmim (200.4 pF)
XCL vout 0 cap_cmim w=36.5u l=36.5u m=100
* load with compliance (design review R5), behind a 0 V ammeter; ll is the
* load in mA, stepping up only (the follower cannot sink): 0.1, 2, 10, 20 mA
* at 0, 15, 22 and 29 us, 10 ns edges
Vll ll 0 PWL(0 0.1 15u 0.1 15.01u 2 22u 2 22.01u 10 29u 10 29.01u 20)
Vml vout vl 0
Bload vl 0 I=v(ll)*1m*tanh(max(v(vl),0)/50m)

.save v(vout) i(vpin) i(vml)

.control
tran 5n 36u 0 10n
* readings: the last 0.5 us before each change (a: 0.1 mA, b: 2 mA, c: 10 mA,
* d: 20 mA; 0: pin at 0 V, 1: pin at 1.0 V)
meas tran im_a0 avg i(vpin) from=11.5u to=12u
meas tran il_a0 avg i(vml) from=11.5u to=12u
meas tran im_a1 avg i(vpin) from=14.5u to=15u
meas tran il_a1 avg i(vml) from=14.5u to=15u
meas tran im_b1 avg i(vpin) from=18.5u to=19u
meas tran il_b1 avg i(vml) from=18.5u to=19u
meas tran im_b0 avg i(vpin) from=21.5u to=22u
meas tran il_b0 avg i(vml) from=21.5u to=22u
meas tran im_c0 avg i(vpin) from=25.5u to=26u
meas tran il_c0 avg i(vml) from=25.5u to=26u
meas tran im_c1 avg i(vpin) from=28.5u to=29u
meas tran il_c1 avg i(vml) from=28.5u to=29u
meas tran im_d1 avg i(vpin) from=32.5u to=33u
meas tran il_d1 avg i(vml) from=32.5u to=33u
meas tran im_d0 avg i(vpin) from=35.5u to=36u
meas tran il_d0 avg i(vml) from=35.5u to=36u
* settling: each reading against the 0.5 us one earlier, in % of the reading
meas tran im_d1e avg i(vpin) from=32u to=32.5u
meas tran im_d0e avg i(vpin) from=35u to=35.5u
let drift = 100 * max(abs(im_d0 / im_d0e - 1), abs(im_d1 / im_d1e - 1))
echo "imon_drift_20ma_pct = $&drift"
* offset at 0.1 mA in uA, gain error abs(IMON x 1000 / ILOAD - 1) in %
let off0 = abs(im_a0 - il_a0 / 1000) * 1e6
let off1 = abs(im_a1 - il_a1 / 1000) * 1e6
let off = max(off0, off1)
let eb0 = 100 * abs(im_b0 * 1000 / il_b0 - 1)
let ec0 = 100 * abs(im_c0 * 1000 / il_c0 - 1)
let ed0 = 100 * abs(im_d0 * 1000 / il_d0 - 1)
let eb1 = 100 * abs(im_b1 * 1000 / il_b1 - 1)
let ec1 = 100 * abs(im_c1 * 1000 / il_c1 - 1)
let ed1 = 100 * abs(im_d1 * 1000 / il_d1 - 1)
let e0 = max(max(eb0, ec0), ed0)
let e1 = max(max(eb1, ec1), ed1)
echo "offset_pin0_ua = $&off0"
echo "offset_pin1v_ua = $&off1"
echo "gain_error_2ma_pin0_pct = $&eb0"
echo "gain_error_10ma_pin0_pct = $&ec0"
echo "gain_error_20ma_pin0_pct = $&ed0"
echo "gain_error_2ma_pin1v_pct = $&eb1"
echo "gain_error_10ma_pin1v_pct = $&ec1"
echo "gain_error_20ma_pin1v_pct = $&ed1"
echo "offset_ua = $&off"
echo "gain_error_pin0_pct = $&e0"
echo "gain_error_pin1v_pct = $&e1"
.endc

.end
