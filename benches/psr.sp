scirail psr: rejection of VIN ripple, 20 mA load
* Rows: psr_1mhz, psr_1mhz_stretch (the locked limits).
* Figure: psr_1mhz_db = -20 log10 |vout / vin| at 1 MHz, VIN = {vdd} with AC 1 V.
* The row sets no load current: the deck holds 20 mA itself. The small-signal
* analysis runs at the operating point with EN high; vout_dc_v shows that the
* point regulates, boost_dc_v that the start-up boost is off there.

.include $ROOT/spice/scirail_ldo.spice
.option method=gear reltol=1e-4

.param iload=20m

VVIN  vin   0 DC {vdd} AC 1
VAUX  aux   0 {vaux}
VDVDD dvdd  0 {vdvdd}
VREF  vref  0 0.6
IBIAS 0 ibias 10u
VEN   en    0 {vdvdd}
VT3 trim3 0 {vdvdd}
VT2 trim2 0 0
VT1 trim1 0 0
VT0 trim0 0 0

xldo vin aux dvdd 0 vout vref ibias en trim3 trim2 trim1 trim0 scirail_ldo

* 200 pF load: 100 x 36.5 um x 36.5 um cap_cmim (200.4 pF)
XCL vout 0 cap_cmim w=36.5u l=36.5u m=100
* load with compliance (design review R5)
Bload vout 0 I={iload}*tanh(max(v(vout),0)/50m)

* Operating-point hints (nodesets, released once the solution is near, so the
* figures are the circuit's own). Without them the operating point at 0.1 mA
* failed at tt (gmin and source stepping, then the transient fallback: timestep
* too small) or landed in the off state with VOUT at 0 V. Values from a 0.1 mA
* transient at tt, read at 20 us: the enable logic on at AUX, the soft start
* finished (VRAMP at AUX, BOOST low), VREF passed, bias lines, gate, set point.
.nodeset v(xldo.fb)=0.5963 v(vout)=1.193 v(xldo.xldo.vout_p)=1.193 v(ibias)=0.81
+ v(xldo.xldo.ena)={vaux} v(xldo.xldo.enab)=0 v(xldo.xldo.bias_ok)={vaux} v(xldo.xldo.xclamp.vin_ok)={vaux}
+ v(xldo.xldo.off)=0 v(xldo.xldo.offb)={vaux} v(xldo.xldo.vramp)={vaux} v(xldo.xldo.boost)=0 v(xldo.xldo.vref_i)=0.6
+ v(xldo.xldo.ib_ea)={vaux-1.07} v(xldo.xldo.ib_buf)={vaux-1.07} v(xldo.xldo.ib_vb)={vaux-1.07}
+ v(xldo.xldo.ampout)=1.86 v(xldo.xldo.vg)=1.92 v(xldo.xldo.vg_p)=1.92 v(xldo.xldo.vbn_boost)=0.62

.save v(vout) v(vin) v(xldo.xldo.vg) v(xldo.xldo.boost)

.control
op
let vdc = v(vout)
let vgdc = v(xldo.xldo.vg)
let bstdc = v(xldo.xldo.boost)
echo "vout_dc_v = $&vdc"
echo "vg_dc_v = $&vgdc"
* the start-up boost must be off at the operating point
echo "boost_dc_v = $&bstdc"
ac dec 20 1k 100Meg
let psrdb = -db(v(vout) / v(vin))
meas ac psr_10khz_db find psrdb at=10k
meas ac psr_100khz_db find psrdb at=100k
meas ac psr_1mhz_db find psrdb at=1Meg
meas ac psr_10mhz_db find psrdb at=10Meg
.endc

.end
