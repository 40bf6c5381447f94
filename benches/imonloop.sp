scirail imonloop: the IMON amplifier's loop, Middlebrook injection at SD, load {iload}
* ---------------------------------------------------------------------------
* imonloop.sp: IMON amplifier's phase margin, injection at SD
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

* the regulator's own loop closed (FBT and FBE one node); the IMON loop cut
* between SD (sense drain: MS, the cascode MC and the Miller capacitor) and
* SDA (the IMON amplifier's input, a gate)
xldo vin aux dvdd 0 vout vref ibias en trim3 trim2 trim1 trim0 imon fb fb sd sda scirail_ldo_open
* IMON pin into the lane's telemetry input, 20 kOhm and 1 pF to VSS
RIMON imon 0 20k
CIMON imon 0 1p

Vms   x   sd  DC 0
Vinj  sda x   DC 0 AC 1
Iinj  0   x   DC 0 AC 0

* 200 pF load: 100 x 36.5 um x 36.5 um cap_cmim (200.4 pF)
XCL vout 0 cap_cmim w=36.5u l=36.5u m=100
* load with compliance (design review R5)
Bload vout 0 I={iload}*tanh(max(v(vout),0)/50m)

* nodesets, released before the solution is taken, as in loop: the feedback
* node, VOUT, the IBIAS diode and SD at VIN; the leaf cells' nets from the
* generated file (make op-hints)
.nodeset v(fb)=0.5963 v(vout)=1.193 v(ibias)=0.81 v(sd)={vdd} v(x)={vdd} v(sda)={vdd}
.include $ROOT/benches/op_hints_open.inc

.save v(x) v(sd) v(sda) v(vin) v(vout) v(imon) i(vms) i(vinj)

.control
op
let vdc = v(vout)
let sddc = v(sd) - v(vin)
let imdc = v(imon) / 20k * 1e6
echo "vout_dc_v = $&vdc"
* SD held at VIN: the amplifier's offset, in mV
let sdmv = sddc * 1000
echo "sd_offset_mv = $&sdmv"
echo "imon_dc_ua = $&imdc"
.endc
.include $ROOT/benches/middlebrook.inc

.end
