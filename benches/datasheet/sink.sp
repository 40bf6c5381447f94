scirail ds_sink: VOUT and the sink's current through a release and a power-down
* ---------------------------------------------------------------------------
* datasheet/sink.sp: VOUT and sink current, release and power-down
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
* EN high at 1 us, low at 35 us as the second burst ends (design review R23)
VEN   en    0 PWL(0 0 1u 0 1.01u {vdvdd} 35u {vdvdd} 35.01u 0)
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
* load with compliance (design review R5): 20 mA bursts 10 to 20 us
* (released with EN high) and 25 to 35 us (released as EN falls), 10 ns edges
Vlb lb 0 PWL(0 0 10u 0 10.01u 1 20u 1 20.01u 0 25u 0 25.01u 1 35u 1 35.01u 0)
Bload vout 0 I=({iload}+{istep}*v(lb))*tanh(max(v(vout),0)/50m)

* the sink's device MSK (the sink is a schematic cell)
.save v(vout) v(en) @n.xldo.xldo.xsink.xmsk.nsg13_hv_nmos[ids]

.control
tran 1n 40u 0 10n
let t = time
let vo = v(vout)
let isk = @n.xldo.xldo.xsink.xmsk.nsg13_hv_nmos[ids]
* the release with EN high, and the power-down
meas tran vpre1 avg v(vout) from=19u to=20u
meas tran vmax1 max v(vout) from=20u to=25u
meas tran vpre2 avg v(vout) from=34u to=35u
meas tran vmax2 max v(vout) from=35u to=40u
meas tran ipk1 max isk from=20u to=25u
meas tran ipk2 max isk from=35u to=40u
let os1 = (vmax1 - vpre1) * 1000
let os2 = (vmax2 - vpre2) * 1000
let pk1 = ipk1 * 1000
let pk2 = ipk2 * 1000
echo "release_overshoot_mv = $&os1"
echo "powerdown_overshoot_mv = $&os2"
echo "sink_peak_release_ma = $&pk1"
echo "sink_peak_powerdown_ma = $&pk2"
* waveform for doc/curves.py: time, EN, VOUT, sink current
set wr_singlescale
set wr_vecnames
let en = v(en)
wrdata sink.txt en vo isk
.endc

.end
