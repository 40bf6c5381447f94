scirail bufloop: the VG buffer's own loop, core alone driving the pass device
* ---------------------------------------------------------------------------
* bufloop.sp: VG buffer loop by Middlebrook injection, load {iload}
* ---------------------------------------------------------------------------

.include $ROOT/spice/scirail_ldo.spice
.include $ROOT/build/xschem/pass.spice
.include $ROOT/build/xschem/fbtrim.spice
.option method=gear reltol=1e-4

VAUX  aux 0 {vaux}
VVIN  vin 0 {vdd}
* bias block stand-ins: 0.6 V reference, ramp finished, start-up boost off
VREFI vref_i 0 0.6
VRAMP vramp  0 {vaux}
VBST  boost  0 0
* the bias block's 5 uA sinks
IEA ib_ea  0 5u
IBF ib_buf 0 5u
IVB ib_vb  0 5u
* code 8
VT3  t3  0 {vaux}
VT3B t3b 0 0
VT2  t2  0 0
VT2B t2b 0 {vaux}
VT1  t1  0 0
VT1B t1b 0 {vaux}
VT0  t0  0 0
VT0B t0b 0 {vaux}

xcore aux 0 vout fbe vref_i vramp boost vg ampout vbn_boost ib_ea ib_buf ib_vb fb core
* the sense fingers' drain SD at VIN, where imon holds it
xpw vin vg vout 0 vin pass_wired
xfb vout fbt 0 t3 t3b t2 t2b t1 t1b t0 t0b fbtrim
* main loop closed at DC only (corner 0.16 mHz), so that AMPOUT holds still
* at AC and the loop measured is the buffer's alone
LDC fbt fbe 1e6
CDC fbe 0 1

* cut between core's VG (driven) and FB (buffer input), design review R9
Vms  x  vg DC 0
Vinj fb x  DC 0 AC 1
Iinj 0  x  DC 0 AC 0

* 200 pF load: 100 x 36.5 um x 36.5 um cap_cmim (200.4 pF)
XCL vout 0 cap_cmim w=36.5u l=36.5u m=100
* load with compliance (design review R5)
Bload vout 0 I={iload}*tanh(max(v(vout),0)/50m)

.nodeset v(vout)=1.2 v(fbt)=0.6 v(fbe)=0.6

.control
op
let vdc = v(vout)
let vgdc = v(vg)
echo "vout_dc_v = $&vdc"
echo "vg_dc_v = $&vgdc"
.endc
.include $ROOT/benches/middlebrook.inc

.end
