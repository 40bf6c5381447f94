scirail loop: Middlebrook double injection at the feedback node, load {iload}
* Row: phase_margin (the locked limits), at iload = 0.1 mA and 20 mA.
* The loop is cut between FBT (the trim tree's output) and FBE (the error
* amplifier's input) of scirail_ldo_open; the signal runs FBE -> ea -> buf
* -> pass -> VOUT -> fbtrim -> FBT. Both runs keep the loop closed at DC.
*   voltage run: Vinj (FBE + , X -) carries AC 1 V:  Tv = -v(x) / v(fbe)
*   current run: Iinj drives AC 1 A into X:          Ti = i(FBT side) / i(FBE side)
*                = -i(Vms) / i(Vinj)  (Vms: 0 V ammeter from X to FBT)
*   T = (Tv Ti - 1) / (Tv + Ti + 2)   (Middlebrook's double injection, which
*   keeps the loading on both sides of the cut)
* Figures: pm_deg     180 deg plus the phase of T at the last 0 dB crossing
*          ugf_hz     that crossing
*          gm_db      -|T| in dB where the phase of T reaches -180 deg above the
*                     crossing; printed only where it does
*          t_dc_db    |T| at 10 Hz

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

* 200 pF load: 100 x 36.5 um x 36.5 um cap_cmim (200.4 pF)
XCL vout 0 cap_cmim w=36.5u l=36.5u m=100
* load with compliance (design review R5)
Bload vout 0 I={iload}*tanh(max(v(vout),0)/50m)

* Operating-point hints (nodesets: they start the iteration and are released
* before the solution is taken, so the figures are the circuit's own).
* Without them the operating point at full supplies failed at some corners
* and loads (gmin and source stepping, then the transient fallback: timestep
* too small) or landed in the off state (design failures, F8 and F12).
* The nets of the leaf cells come from a generated file (make op-hints);
* the deck's own nets are set here: the set point of the feedback node and
* of VOUT, and the IBIAS diode.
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
