scirail ds_wakeup: VOUT and EN at two wake-ups, 2 mA load
* ---------------------------------------------------------------------------
* datasheet/wakeup.sp: VOUT and EN waveforms at wake-up
* ---------------------------------------------------------------------------

.include $ROOT/spice/scirail_ldo.spice
.option method=gear reltol=1e-4

.param iload=2m
.param iburst=18m

* every source from 0 V in 0.5 us, EN later (design failures, F8)
VVIN  vin   0 PWL(0 0 0.5u {vdd})
VAUX  aux   0 PWL(0 0 0.5u {vaux})
VDVDD dvdd  0 PWL(0 0 0.5u {vdvdd})
VREF  vref  0 PWL(0 0 0.5u 0.6)
IBIAS 0 ibias PWL(0 0 0.5u 10u)
* A: EN at 1 us, VOUT near 0 V; B: EN low 13 to 13.1 us, as a burst ends
VEN   en    0 PWL(0 0 1u 0 1.01u {vdvdd} 13u {vdvdd} 13.01u 0 13.1u 0 13.11u {vdvdd})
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
* load with compliance (design review R5); 20 mA burst 11 to 13 us
Vlb lb 0 PWL(0 0 11u 0 11.01u 1 13u 1 13.01u 0)
Bload vout 0 I=({iload}+{iburst}*v(lb))*tanh(max(v(vout),0)/50m)

.save v(vout) v(en)

.control
tran 1n 23.11u 0 5n
let t = time
let vo = v(vout)
* wake-up A, EN mid-edge 1.005 us, window to 11 us
meas tran vfa avg v(vout) from=10u to=11u
let outa = (abs(vo - vfa) gt 0.01 * vfa) * (t ge 1.005u) * (t le 11u)
let tbad = vecmax(t * outa)
let tset = vecmin(t + (t le tbad) + (t lt 1.005u))
let tsa = (tset - 1.005u) * 1e6
let osa = (vecmax(vo * (t ge 1.005u) * (t le 11u)) - vfa) * 1000
* wake-up B, EN mid-edge 13.105 us, window to 23.11 us
meas tran vfb avg v(vout) from=22.11u to=23.11u
let outb = (abs(vo - vfb) gt 0.01 * vfb) * (t ge 13.105u)
let tbad = vecmax(t * outb)
let tset = vecmin(t + (t le tbad) + (t lt 13.105u))
let tsb = (tset - 13.105u) * 1e6
let osb = (vecmax(vo * (t ge 13.105u)) - vfb) * 1000
let ts = tsa
if tsb > tsa
  let ts = tsb
end
echo "t_settle_a_us = $&tsa"
echo "t_settle_b_us = $&tsb"
echo "overshoot_a_mv = $&osa"
echo "overshoot_b_mv = $&osb"
echo "t_settle_us = $&ts"
* waveform for doc/curves.py: time, EN, VOUT
set wr_singlescale
set wr_vecnames
let en = v(en)
wrdata wakeup.txt en vo
.endc

.end
