scirail ds_imon: IMON against load, ten loads from 0.1 to 20 mA stepped up
* ---------------------------------------------------------------------------
* datasheet/imon.sp: IMON transfer, 0.1 to 20 mA staircase
* ---------------------------------------------------------------------------

.include $ROOT/spice/scirail_ldo.spice
.option method=gear reltol=1e-4

* ten loads on the 1-2-3-5 series, 0.1 to 20 mA (0.1, 2, 10 and 20 mA as in
* the IMON rows); load 0 holds to 15 us (past the wake-up), load k from
* 15 us + 10 us (k-1) to 15 us + 10 us k, 10 ns edges; 10 us a load: IMON
* settles within 2 us, VOUT after a step up within a few us
.param t0=15u th=10u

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
* load with compliance (design review R5), behind a 0 V ammeter; ll is the
* load in mA, stepping up only (the follower cannot sink)
Vll ll 0 PWL(0 0.1 {t0} 0.1
+ {t0+10n} 0.2 {t0+th} 0.2
+ {t0+th+10n} 0.3 {t0+2*th} 0.3
+ {t0+2*th+10n} 0.5 {t0+3*th} 0.5
+ {t0+3*th+10n} 1 {t0+4*th} 1
+ {t0+4*th+10n} 2 {t0+5*th} 2
+ {t0+5*th+10n} 3 {t0+6*th} 3
+ {t0+6*th+10n} 5 {t0+7*th} 5
+ {t0+7*th+10n} 10 {t0+8*th} 10
+ {t0+8*th+10n} 20)
Vml vout vl 0
Bload vl 0 I=v(ll)*1m*tanh(max(v(vl),0)/50m)

.save v(vout) v(imon) i(vml)

.control
tran 1n 105u 0 10n
* readings of load k, which ends at 15 us + 10 us k: means over its last
* 1 us (a), and for the settling check over its last 0.5 us (l) and the
* 0.5 us before (b); each mean the integral of the waveform times its window,
* read at the last sample, over the window's own integral
let t = time
let im = v(imon) / 20k
let il = i(vml)
let vo = v(vout)
let n = length(t) - 1
let iloada = vector(10)
let imona = vector(10)
let imonl = vector(10)
let imonb = vector(10)
let vouta = vector(10)
let voutb = vector(10)
let k = 0
repeat 10
  let te = 15u + 10u * k
  let wa = (t gt (te - 1u)) * (t le te)
  let wl = (t gt (te - 0.5u)) * (t le te)
  let wb = (t gt (te - 1u)) * (t le (te - 0.5u))
  let ja = integ(wa)
  let jl = integ(wl)
  let jb = integ(wb)
  let xil = integ(il * wa)
  let xim = integ(im * wa)
  let xil2 = integ(im * wl)
  let xib = integ(im * wb)
  let xvl = integ(vo * wl)
  let xvb = integ(vo * wb)
  let iloada[$&k] = xil[n] / ja[n]
  let imona[$&k] = xim[n] / ja[n]
  let imonl[$&k] = xil2[n] / jl[n]
  let imonb[$&k] = xib[n] / jb[n]
  let vouta[$&k] = xvl[n] / jl[n]
  let voutb[$&k] = xvb[n] / jb[n]
  let k = k + 1
end
* gain error IMON x 1000 / ILOAD - 1 in %, signed (gsig) and its size at
* most over all ten loads and over 2 to 20 mA (loads 5 to 9); settling: the
* last 0.5 us against the 0.5 us before, IMON in % and VOUT in mV
let gsig = 100 * (imona * 1000 / iloada - 1)
let gerr = abs(gsig)
let gerr_max = vecmax(gerr)
let gerr_0 = gerr[0]
let gerr_2_20 = vecmax(gerr[5,9])
let offset = abs(imona[0] - iloada[0] / 1000) * 1e6
let drift = vecmax(100 * abs(imonl / imonb - 1))
let vdrift = vecmax(abs(vouta - voutb)) * 1000
let ilmin = iloada[0] * 1000
let ilmax = iloada[9] * 1000
let im20 = imona[9] * 1e6
echo "iload_min_ma = $&ilmin"
echo "iload_max_ma = $&ilmax"
echo "imon_max_load_ua = $&im20"
echo "imon_offset_ua = $&offset"
echo "imon_gain_error_0p1ma_pct = $&gerr_0"
echo "imon_gain_error_max_pct = $&gerr_max"
echo "imon_gain_error_2_20ma_pct = $&gerr_2_20"
echo "imon_drift_max_pct = $&drift"
echo "vout_drift_max_mv = $&vdrift"
* a plot of its own, scale load in mA, for wrdata
set tplot = $curplot
setplot new
let iload_ma = {$tplot}.iloada * 1000
let imon_ua = {$tplot}.imona * 1e6
let gain_error_pct = {$tplot}.gsig
setscale iload_ma
* points for doc/curves.py: load in mA, IMON in uA, signed gain error in %
set wr_singlescale
set wr_vecnames
wrdata imon.txt imon_ua gain_error_pct
.endc

.end
