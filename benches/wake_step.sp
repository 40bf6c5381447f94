scirail wake_step: 2 mA to 20 mA, 10 ns edges, 2 us after EN rises
* ---------------------------------------------------------------------------
* wake_step.sp: load step 2 to 20 mA, 2 us after enable
* ---------------------------------------------------------------------------

.include $ROOT/spice/scirail_ldo.spice
.option method=gear reltol=1e-4

.param iload=2m
.param istep=18m

* every source rises from 0 V in 0.5 us (EN later): an operating point at
* full supplies with EN low failed at tt (design failures, F8)
VVIN  vin   0 PWL(0 0 0.5u {vdd})
VAUX  aux   0 PWL(0 0 0.5u {vaux})
VDVDD dvdd  0 PWL(0 0 0.5u {vdvdd})
VREF  vref  0 PWL(0 0 0.5u 0.6)
IBIAS 0 ibias PWL(0 0 0.5u 10u)
* EN at 1 us, mid-edge 1.005 us; VOUT discharged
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
* load with compliance (design review R5), 2 mA from EN's rise; the step
* term ls rises in 10 ns from 3.005 us, 2 us after EN's mid-edge, when
* regulation is promised
Vls ls 0 PWL(0 0 3.005u 0 3.015u 1)
Bload vout 0 I=({iload}+{istep}*v(ls))*tanh(max(v(vout),0)/50m)

.save v(vout) v(xldo.xldo.vg)

.control
tran 1n 5u 0 10n
* VOUT and VG where the step begins
meas tran vpre find v(vout) at=3.005u
meas tran vgpre find v(xldo.xldo.vg) at=3.005u
meas tran vmin min v(vout) from=3.005u to=5u
meas tran vgmin min v(xldo.xldo.vg) from=3.005u to=5u
let undershoot = (vpre - vmin) * 1000
* negative where VG only rose (the design review, R1)
let vgdip = (vgpre - vgmin) * 1000
echo "undershoot_mv = $&undershoot"
echo "vg_dip_mv = $&vgdip"
echo "vout_at_step_v = $&vpre"
.endc

.end
