scirail ds_load_step: VOUT and VG through a 2 to 20 mA load step and back
* ---------------------------------------------------------------------------
* datasheet/load_step.sp: VOUT and VG waveforms, 2-20 mA load step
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
* load with compliance (design review R5); step at 20 us, release at 35 us,
* 10 ns edges
Vls ls 0 PWL(0 0 20u 0 20.01u 1 35u 1 35.01u 0)
Bload vout 0 I=({iload}+{istep}*v(ls))*tanh(max(v(vout),0)/50m)

.save v(vout) v(xldo.xldo.vg)

.control
tran 1n 50u 0 10n
meas tran vpre avg v(vout) from=19u to=20u
meas tran vgpre avg v(xldo.xldo.vg) from=19u to=20u
meas tran vmin min v(vout) from=20u to=35u
meas tran vgmin min v(xldo.xldo.vg) from=20u to=35u
meas tran vhigh avg v(vout) from=34u to=35u
meas tran vghigh avg v(xldo.xldo.vg) from=34u to=35u
meas tran vmax max v(vout) from=35u to=50u
let undershoot = (vpre - vmin) * 1000
let overshoot = (vmax - vhigh) * 1000
let vgdip = (vgpre - vgmin) * 1000
let vgrise = (vghigh - vgpre) * 1000
echo "undershoot_mv = $&undershoot"
echo "overshoot_mv = $&overshoot"
echo "vg_dip_mv = $&vgdip"
echo "vg_rise_mv = $&vgrise"
* waveform for doc/curves.py: time, VOUT, VG
set wr_singlescale
set wr_vecnames
let vout = v(vout)
let vg = v(xldo.xldo.vg)
wrdata load_step.txt vout vg
.endc

.end
