* fbtrim: Thevenin resistance, capacitance and pole at FBT, mid-code (8)
* ---------------------------------------------------------------------------
* fbtrim_ac.sp: resistance, capacitance and pole at FBT, code 8
* ---------------------------------------------------------------------------

* variables and corners as in fbtrim_codes.sp:
*   envsubst '$PDK_ROOT $FB_ROOT $FB_MOS $FB_RES $FB_TEMP $FB_VAUX $FB_SEED' \
*     < benches/blocks/fbtrim_ac.sp > $SCRATCH/ac.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib $FB_MOS
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib $FB_RES
.include $FB_ROOT/build/xschem/fbtrim.spice
.option seed=$FB_SEED
.temp $FB_TEMP
.option method=gear reltol=1e-4

* FBT's pole lies inside the loop: tree and divider pole at FBE at least 10
* times the UGF (the architecture plan, Budgets)
VOUT vout 0 DC 1.2 AC 0
IINJ 0 fbt DC 0 AC 1
* the error amplifier's input, stepped to 100 fF, 300 fF and 1 pF below
CIN fbt 0 1e-18
* code 8: T3 high, T2..T0 low
XDUT vout fbt 0 t3 t3b t2 t2b t1 t1b t0 t0b fbtrim
VT3 t3 0 DC $FB_VAUX
VT3B t3b 0 DC 0
VT2 t2 0 DC 0
VT2B t2b 0 DC $FB_VAUX
VT1 t1 0 DC 0
VT1B t1b 0 DC $FB_VAUX
VT0 t0 0 DC 0
VT0B t0b 0 DC $FB_VAUX

.control
set num_threads=1
op
let istr = -i(vout)
* scalars are carried between analyses as shell variables
set rstr = "$&istr"
ac dec 1 10 1e6
let zr = real(v(fbt))
let yi = imag(1/v(fbt))
let rth_kohm = zr[0]/1e3
let cfbt_ff = yi[length(yi)-1]/(2*pi*1e6)*1e15
* the tap: 59 tiles of 236; the rest is the four series switches
let rtap_kohm = 59/236*1.2/$rstr/1e3
let rtree_kohm = rth_kohm - rtap_kohm
print rth_kohm rtap_kohm rtree_kohm cfbt_ff
alter iinj ac = 0
alter vout ac = 1
ac dec 50 1e3 1e10
let lim = vm(fbt)[0]/sqrt(2)
set lim = "$&lim"
meas ac f3db_0 when vm(fbt)=$lim fall=1
let f3db_0_mhz = f3db_0/1e6
print f3db_0_mhz
let lagdeg = -180/pi*vp(fbt)
meas ac lag_5mhz_deg find lagdeg at=5e6
meas ac lag_20mhz_deg find lagdeg at=20e6
alter cin = 100f
ac dec 50 1e3 1e10
meas ac f3db_100 when vm(fbt)=$lim fall=1
let f3db_100_mhz = f3db_100/1e6
print f3db_100_mhz
alter cin = 300f
ac dec 50 1e3 1e10
meas ac f3db_300 when vm(fbt)=$lim fall=1
let f3db_300_mhz = f3db_300/1e6
print f3db_300_mhz
alter cin = 1p
ac dec 50 1e3 1e10
meas ac f3db_1000 when vm(fbt)=$lim fall=1
let f3db_1000_mhz = f3db_1000/1e6
print f3db_1000_mhz
.endc
.end
