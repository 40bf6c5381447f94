scirail loop_inductor: the loop broken with a large inductor, for comparison only
* ---------------------------------------------------------------------------
* loop_inductor.sp: loop gain with the loop broken by an inductor
* ---------------------------------------------------------------------------

.include $ROOT/spice/scirail_ldo.spice
.option method=gear reltol=1e-4

.param iload=20m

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

xldo vin aux dvdd 0 vout vref ibias en trim3 trim2 trim1 trim0 imon fbt fbe sd sd scirail_ldo_open
* IMON pin into the lane's telemetry input, 20 kOhm and 1 pF to VSS
RIMON imon 0 20k
CIMON imon 0 1p

* not a sign-off row: run once at tt and 20 mA, for comparison with the
* Middlebrook loop bench; FBE is driven by an ideal source and FBT sees no
* load, which misrepresents the loading at the cut
Lbrk fbt fbe 1k
Cbrk fbe acs 1
Vac  acs 0 DC 0 AC 1

* 200 pF load: 100 x 36.5 um x 36.5 um cap_cmim (200.4 pF)
XCL vout 0 cap_cmim w=36.5u l=36.5u m=100
* load with compliance (design review R5)
Bload vout 0 I={iload}*tanh(max(v(vout),0)/50m)

* nodesets, released before the solution is taken: without them the operating
* point failed at some corners and loads, or landed in the off state (design
* failures, F8 and F12); the leaf cells' nets from a generated file (make
* op-hints), here the feedback node's and VOUT's set points, the IBIAS diode
.nodeset v(fbe)=0.5963 v(fbt)=0.5963 v(vout)=1.193 v(ibias)=0.81
.include $ROOT/benches/op_hints_open.inc

.save v(fbt) v(fbe) v(vout) v(xldo.boost)

.control
op
let vdc = v(vout)
let bstdc = v(xldo.boost)
echo "vout_dc_v = $&vdc"
* the start-up boost must be off at the operating point
echo "boost_dc_v = $&bstdc"
ac dec 40 10 1G
let tl = -v(fbt) / v(fbe)
let tdb = db(tl)
let tph = 180 / pi * cph(tl)
let tph = tph - 360 * floor((tph[0] + 180) / 360)
meas ac t_dc_db_inductor find tdb at=10
meas ac ugf_hz_inductor when tdb=0 fall=last
meas ac phugf find tph at=ugf_hz_inductor
let pm = 180 + phugf
echo "pm_deg_inductor = $&pm"
.endc

.end
