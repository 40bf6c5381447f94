* ---------------------------------------------------------------------------
* datasheet/loop.sp: loop gain and phase against frequency, {iload}
* ---------------------------------------------------------------------------
* Datasheet curve, no row. Circuit, cut, sources, load, hints and the
* Middlebrook analysis as benches/loop.sp; writes loop.txt (frequency,
* |T| in dB, phase of T in deg) into the run folder for doc/curves.py.

.include $ROOT/spice/scirail_ldo.spice
.option method=gear reltol=1e-4

VVIN  vin   0 {vdd}
VAUX  aux   0 {vaux}
VDVDD dvdd  0 {vdvdd}
VREF  vref  0 0.6
IBIAS 0 ibias 10u
VEN   en    0 {vdvdd}
VT3 trim3 0 {vdvdd}
VT2 trim2 0 0
VT1 trim1 0 0
VT0 trim0 0 0

xldo vin aux dvdd 0 vout vref ibias en trim3 trim2 trim1 trim0 fbt fbe scirail_ldo_open

* injection at the cut
Vms   x   fbt DC 0
Vinj  fbe x   DC 0 AC 1
Iinj  0   x   DC 0 AC 0

* 200 pF: 100 x 36.5 um x 36.5 um cap_cmim
XCL vout 0 cap_cmim w=36.5u l=36.5u m=100
* load with compliance
Bload vout 0 I={iload}*tanh(max(v(vout),0)/50m)

* operating-point hints, as in loop.sp (design failures, F8 and F12)
.nodeset v(fbe)=0.5963 v(x)=0.5963 v(fbt)=0.5963 v(vout)=1.193 v(ibias)=0.81
.include $ROOT/benches/op_hints_open.inc

.save v(x) v(fbe) v(vout) i(vms) i(vinj) v(xldo.boost)

.control
op
let vdc = v(vout)
let bstdc = v(xldo.boost)
echo "vout_dc_v = $&vdc"
echo "boost_dc_v = $&bstdc"
.endc
.include $ROOT/benches/middlebrook.inc
.control
* waveform: tdb and tph of the current-injection plot
set wr_singlescale
set wr_vecnames
wrdata loop.txt tdb tph
.endc

.end
