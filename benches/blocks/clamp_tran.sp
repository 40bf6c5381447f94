* clamp block test: truth table of OFF, VIN_OK threshold, VG discharge, currents
* ---------------------------------------------------------------------------
* clamp_tran.sp: clamp truth table, VIN_OK trip, VG discharge, currents
* ---------------------------------------------------------------------------

* corner lines: tt; ss_cold mos_ss, res_wcs, cap_wcs, -40 C, vdd 1.4, vaux 3.0,
* vdvdd 1.08; ff_hot mos_ff, res_bcs, cap_bcs, 105 C, vdd 1.6, vaux 3.6, vdvdd 1.32
* run: $PDK_ROOT and $REPO (the repository root) expanded by envsubst into a
* scratch copy, run there beside a copy of the kit's .spiceinit
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $REPO/build/xschem/clamp.spice

.param vdd=1.5 vaux=3.3 vdvdd=1.2
.temp 27
.option method=gear reltol=1e-4
.csparam vh={vaux/2}

vaux aux 0 {vaux}
vv00 v00 0 0
vv10 v10 0 1.0
vv14 v14 0 1.4
* truth table: xt<ENA><BIAS_OK><VIN 0 / 10 / 14>
xt000 aux 0 v00 0   0   g1 a1 b1 off000 offb000 clamp
xt001 aux 0 v10 0   0   g2 a2 b2 off001 offb001 clamp
xt002 aux 0 v14 0   0   g3 a3 b3 off002 offb002 clamp
xt010 aux 0 v00 0   aux g4 a4 b4 off010 offb010 clamp
xt011 aux 0 v10 0   aux g5 a5 b5 off011 offb011 clamp
xt012 aux 0 v14 0   aux g6 a6 b6 off012 offb012 clamp
xt100 aux 0 v00 aux 0   g7 a7 b7 off100 offb100 clamp
xt101 aux 0 v10 aux 0   g8 a8 b8 off101 offb101 clamp
xt102 aux 0 v14 aux 0   g9 a9 b9 off102 offb102 clamp
xt110 aux 0 v00 aux aux g10 a10 b10 off110 offb110 clamp
xt111 aux 0 v10 aux aux g11 a11 b11 off111 offb111 clamp
xt112 aux 0 v14 aux aux g12 a12 b12 off112 offb112 clamp

* xd: discharge of VG (20 pF, 2.4 V until 0.9 us), AMPOUT held against 50 uA
* (the amplifier output, with compliance, on its own supply)
vauxd auxd 0 {vaux}
vind vind 0 {vdd}
vend enad 0 pwl(0 {vaux} 1u {vaux} 1.002u 0 3u 0 3.002u {vaux})
xd auxd 0 vind enad auxd vg ampout vbn offd offbd clamp
cvg vg 0 20p
vpre pre 0 2.4
spre pre vg ctl 0 swpre
vctl ctl 0 pwl(0 1 0.9u 1 0.901u 0)
.model swpre sw vt=0.5 vh=0.1 ron=10 roff=1e12
vauxamp auxamp 0 {vaux}
bamp auxamp ampout i=50u*tanh(max(v(auxamp,ampout),0)/0.2)
cvbn vbn 0 1p ic=1

* xw: weak pull-downs while ON
vauxw auxw 0 {vaux}
vinw vinw 0 {vdd}
vgw vgw 0 2.4
vaw aow 0 2.4
xw auxw 0 vinw auxw auxw vgw aow bw offw offbw clamp

* xs: VIN_OK trip (DC sweep of vins)
vins vins 0 0
xs aux 0 vins aux aux gs as bs offs offbs clamp

.control
set num_threads=1
save v(off000) v(off001) v(off002) v(off010) v(off011) v(off012) v(off100) v(off101) v(off102) v(off110) v(off111) v(off112) v(offb112) v(offb111)
+ v(enad) v(offd) v(vg) v(ampout) v(vbn) i(vauxd) i(vind) i(vgw) i(vaw) i(vauxw) i(vinw) v(offs) v(vins)
tran 0.5n 4u
echo truth table: OFF for ENA, BIAS_OK, VIN = 0 / 1.0 / 1.4 V
meas tran off_000 find v(off000) at=1u
meas tran off_001 find v(off001) at=1u
meas tran off_002 find v(off002) at=1u
meas tran off_010 find v(off010) at=1u
meas tran off_011 find v(off011) at=1u
meas tran off_012 find v(off012) at=1u
meas tran off_100 find v(off100) at=1u
meas tran off_101 find v(off101) at=1u
meas tran off_102 find v(off102) at=1u
meas tran off_110 find v(off110) at=1u
meas tran off_111 find v(off111) at=1u
meas tran off_112 find v(off112) at=1u
meas tran offb_112 find v(offb112) at=1u
meas tran t_off trig v(enad) val=$&vh fall=1 targ v(offd) val=$&vh rise=1
meas tran t_vg_10pct trig v(offd) val=$&vh rise=1 targ v(vg) val=0.24 fall=1
meas tran t_vg_50mv trig v(offd) val=$&vh rise=1 targ v(vg) val=0.05 fall=1
meas tran vg_held max v(vg) from=1.2u to=2.95u
meas tran ampout_off max v(ampout) from=1.2u to=2.95u
meas tran ampout_on find v(ampout) at=0.95u
meas tran vbn_off max v(vbn) from=1.2u to=2.95u
meas tran ipd_vg avg i(vgw) from=0.5u to=0.95u
meas tran ipd_ampout avg i(vaw) from=0.5u to=0.95u
* power-down: ENA low, VIN present
meas tran iaux_off avg i(vauxd) from=2u to=2.95u
meas tran iaux_on avg i(vauxw) from=0.5u to=0.95u
meas tran ivin_on avg i(vinw) from=0.5u to=0.95u
meas tran ivin_off avg i(vind) from=2u to=2.95u
dc vins 0.6 1.6 2m
meas dc vin_trip_rise find v(vins) when v(offs)=$&vh fall=1
dc vins 1.6 0.6 -2m
meas dc vin_trip_fall find v(vins) when v(offs)=$&vh rise=1
.endc
.end
