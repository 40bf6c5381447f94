scirail loop: Middlebrook double injection at the feedback node, load {iload}
* ---------------------------------------------------------------------------
* loop.sp: phase margin by Middlebrook injection at the feedback node
* ---------------------------------------------------------------------------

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

xldo vin aux dvdd 0 vout vref ibias en trim3 trim2 trim1 trim0 imon fbt fbe sd sd scirail_ldo_open
* IMON pin into the lane's telemetry input, 20 kOhm and 1 pF to VSS
RIMON imon 0 20k
CIMON imon 0 1p

* cut between FBT (trim tree output) and FBE (amplifier input); the loop
* stays closed at DC
Vms   x   fbt DC 0
Vinj  fbe x   DC 0 AC 1
Iinj  0   x   DC 0 AC 0

* 200 pF load: 100 x 36.5 um x 36.5 um cap_cmim (200.4 pF)
XCL vout 0 cap_cmim w=36.5u l=36.5u m=100
* load with compliance (design review R5)
Bload vout 0 I={iload}*tanh(max(v(vout),0)/50m)

* nodesets, released before the solution is taken: without them the operating
* point failed at some corners and loads, or landed in the off state (design
* failures, F8 and F12); the leaf cells' nets from a generated file (make
* op-hints), here the feedback node's and VOUT's set points, the IBIAS diode
.nodeset v(fbe)=0.5963 v(x)=0.5963 v(fbt)=0.5963 v(vout)=1.193 v(ibias)=0.81
.include $ROOT/benches/op_hints_open.inc

.save v(x) v(fbe) v(vout) i(vms) i(vinj) v(xldo.boost)

.control
op
let vdc = v(vout)
let bstdc = v(xldo.boost)
echo "vout_dc_v = $&vdc"
* the start-up boost must be off at the operating point
echo "boost_dc_v = $&bstdc"
.endc
.include $ROOT/benches/middlebrook.inc

.end
