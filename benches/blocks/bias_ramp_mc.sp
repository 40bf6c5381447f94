* bias block: spread of the soft-start ramp slope over device mismatch, tt
* ---------------------------------------------------------------------------
* bias_ramp_mc.sp: soft-start ramp slope over mismatch, tt
* ---------------------------------------------------------------------------

* run: $PDK_ROOT and $REPO (the repository root) expanded by envsubst into a
* scratch copy, run there beside a copy of the kit's .spiceinit
* cap_cmim's corners (0.9 and 1.1 times) come on top: bias_tran's corner runs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt_mismatch
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $REPO/build/xschem/bias.spice

.param vdd=1.5 vaux=3.3 vdvdd=1.2
.temp 27
.option method=gear reltol=1e-4 itl1=1000
.csparam vh={vaux/2}

vaux aux 0 {vaux}
ib 0 ibias 10u
vref vref 0 0.6
voff off 0 pwl(0 {vaux} 0.2u {vaux} 0.202u 0)
voffb offb 0 pwl(0 0 0.2u 0 0.202u {vaux})
vea ea 0 2.1
vbf bf 0 2.1
vvb vb 0 2.1
x1 aux 0 ibias vref aux off offb vrefi vramp bok boost ea bf vb bias
cl1 vrefi 0 50f
cl2 vramp 0 50f

.control
set num_threads=1
save v(off) v(vramp)
let n = 30
let slopes = vector(n)
let t06 = vector(n)
let k = 0
* seeds 1 to 30, fixed
while k < n
  let seed = k + 1
  setseed $&seed
  reset
  tran 2n 1.4u
  meas tran t1 when v(vramp)=0.1 rise=1
  meas tran t5 when v(vramp)=0.5 rise=1
  meas tran tz trig v(off) val=$&vh fall=1 targ v(vramp) val=0.6 rise=1
  let slopes[k] = 0.4/(t5 - t1)
  let t06[k] = tz
  let sl = slopes[k]
  echo draw $&seed slope $&sl t06 $&tz
  let k = k + 1
end
let m = mean(slopes)
let s = sqrt(mean((slopes - m)^2))
let mt = mean(t06)
let st = sqrt(mean((t06 - mt)^2))
echo slope_mean $&m slope_sigma $&s
echo t06_mean $&mt t06_sigma $&st
let smin = vecmin(slopes)
let smax = vecmax(slopes)
echo slope_min $&smin slope_max $&smax
.endc
.end
