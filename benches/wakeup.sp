scirail wakeup: EN to VOUT regulating, 2 mA load (0.1 mA by a row's at)
* ---------------------------------------------------------------------------
* wakeup.sp: EN to VOUT regulating, two wake-ups
* ---------------------------------------------------------------------------

.include $ROOT/spice/scirail_ldo.spice
.option method=gear reltol=1e-4

.param iload=2m
.param iburst=18m

* every source rises from 0 V in 0.5 us (EN later): an operating point at
* full supplies with EN low failed at tt (design failures, F8)
VVIN  vin   0 PWL(0 0 0.5u {vdd})
VAUX  aux   0 PWL(0 0 0.5u {vaux})
VDVDD dvdd  0 PWL(0 0 0.5u {vdvdd})
VREF  vref  0 PWL(0 0 0.5u 0.6)
IBIAS 0 ibias PWL(0 0 0.5u 10u)
* A: EN at 1 us, VOUT near 0 V; B: EN low at 13 us, as the burst ends, and
* high 0.1 us later, VOUT still charged (design review R3)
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
* load with compliance (design review R5); the burst term lb is 0 or 1:
* 20 mA from 11 to 13 us
Vlb lb 0 PWL(0 0 11u 0 11.01u 1 13u 1 13.01u 0)
Bload vout 0 I=({iload}+{iburst}*v(lb))*tanh(max(v(vout),0)/50m)

.save v(vout) i(vvin) v(xldo.xldo.vg)

.control
tran 1n 23.11u 0 5n
let t = time
let vo = v(vout)
let ivin = -i(vvin)
* wake-up A: EN at 1.01 us (mid-edge at 1.005 us), window to 11 us
meas tran vfa avg v(vout) from=10u to=11u
let outa = (abs(vo - vfa) gt 0.01 * vfa) * (t ge 1.005u) * (t le 11u)
let tbad = vecmax(t * outa)
let tset = vecmin(t + (t le tbad) + (t lt 1.005u))
let tsa = (tset - 1.005u) * 1e6
let osa = (vecmax(vo * (t ge 1.005u) * (t le 11u)) - vfa) * 1000
let ipa = vecmax(ivin * (t ge 1.005u) * (t le 11u)) * 1000
* regulating: VOUT within 1.5 % of 1.20 V (1.182 to 1.218 V) and staying there
let bada = ((vo lt 1.182) + (vo gt 1.218) gt 0) * (t ge 1.005u) * (t le 11u)
let tbad = vecmax(t * bada)
let tbnda = (vecmin(t + (t le tbad) + (t lt 1.005u)) - 1.005u) * 1e6
meas tran v2us find v(vout) at=3.005u
* soft-start: mean slope from 20 % to 80 % of final (design review R2)
let t20 = vecmin(t + (vo lt 0.2 * vfa) + (t lt 1.005u))
let t80 = vecmin(t + (vo lt 0.8 * vfa) + (t lt 1.005u))
let ramp = 0.6 * vfa / (t80 - t20) / 1e6
let dvg = deriv(v(xldo.xldo.vg))
let vgslew = vecmax(dvg * (t ge 1.005u) * (t le 11u)) / 1e6
* wake-up B: EN again at 13.11 us (mid-edge 13.105 us), window to 23.11 us
meas tran vfb avg v(vout) from=22.11u to=23.11u
let outb = (abs(vo - vfb) gt 0.01 * vfb) * (t ge 13.105u)
let tbad = vecmax(t * outb)
let tset = vecmin(t + (t le tbad) + (t lt 13.105u))
let tsb = (tset - 13.105u) * 1e6
let osb = (vecmax(vo * (t ge 13.105u)) - vfb) * 1000
let ipb = vecmax(ivin * (t ge 13.105u)) * 1000
let badb = ((vo lt 1.182) + (vo gt 1.218) gt 0) * (t ge 13.105u)
let tbad = vecmax(t * badb)
let tbndb = (vecmin(t + (t le tbad) + (t lt 13.105u)) - 13.105u) * 1e6
* VOUT fall: the largest drop of VOUT below its running maximum, from EN
* rising (mid-edge) to VOUT's first sample at or above 95 % of its final
* value (the run's end if it never gets there); 0 where VOUT only rises
* (design failures, F20)
let t95a = vecmin(t + (vo lt 0.95 * vfa) + (t lt 1.005u))
let t95b = vecmin(t + (vo lt 0.95 * vfb) + (t lt 13.105u))
let rmaxa = 0
let falla = 0
let rmaxb = 0
let fallb = 0
let i = 0
let n = length(t)
while i < n
  if t[i] ge 1.005u
    if t[i] le t95a
      if vo[i] gt rmaxa
        let rmaxa = vo[i]
      end
      if rmaxa - vo[i] gt falla
        let falla = rmaxa - vo[i]
      end
    end
  end
  if t[i] ge 13.105u
    if t[i] le t95b
      if vo[i] gt rmaxb
        let rmaxb = vo[i]
      end
      if rmaxb - vo[i] gt fallb
        let fallb = rmaxb - vo[i]
      end
    end
  end
  let i = i + 1
end
let fallamv = falla * 1000
let fallbmv = fallb * 1000
let ts = tsa
if tsb > tsa
  let ts = tsb
end
let tbnd = tbnda
if tbndb > tbnda
  let tbnd = tbndb
end
echo "t_settle_a_us = $&tsa"
echo "t_settle_b_us = $&tsb"
echo "overshoot_a_mv = $&osa"
echo "overshoot_b_mv = $&osb"
echo "peak_ivin_a_ma = $&ipa"
echo "peak_ivin_b_ma = $&ipb"
echo "ramp_v_per_us = $&ramp"
echo "vg_slew_v_per_us = $&vgslew"
echo "vout_fall_a_mv = $&fallamv"
echo "vout_fall_b_mv = $&fallbmv"
echo "t_settle_us = $&ts"
echo "t_band_a_us = $&tbnda"
echo "vout_2us_a_v = $&v2us"
echo "t_band_b_us = $&tbndb"
echo "t_band_us = $&tbnd"
.endc

.end
