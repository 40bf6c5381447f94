* clamp with lshift and bias: the OFF chain from EN, DVDD, IBIAS and VIN
* ---------------------------------------------------------------------------
* clamp_sequence.sp: OFF chain from EN, DVDD, IBIAS and VIN
* ---------------------------------------------------------------------------

* corner lines: tt; ss_cold mos_ss, res_wcs, cap_wcs, -40 C, vdd 1.4, vaux 3.0,
* vdvdd 1.08; ff_hot mos_ff, res_bcs, cap_bcs, 105 C, vdd 1.6, vaux 3.6, vdvdd 1.32
* run: $PDK_ROOT and $REPO (the repository root) expanded by envsubst into a
* scratch copy, run there beside a copy of the kit's .spiceinit
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $REPO/build/xschem/lshift.spice
.include $REPO/build/xschem/bias.spice
.include $REPO/build/xschem/clamp.spice

.param vdd=1.5 vaux=3.3 vdvdd=1.2
.temp 27
.option method=gear reltol=1e-4 itl1=5000
.csparam vh={vaux/2}

* the three blocks, wired as in the top level; AUX and loads per copy
.subckt chain AUX DVDD VIN IBIAS EN VREF VG AMPOUT VRAMP OFF
xlshift DVDD AUX 0 EN 0 0 0 0 ENA ENAB T3 T3B T2 T2B T1 T1B T0 T0B lshift
xbias AUX 0 IBIAS VREF ENA OFF OFFB VREF_I VRAMP BIAS_OK BOOST IB_EA IB_BUF IB_VB bias
xclamp AUX 0 VIN ENA BIAS_OK VG AMPOUT VBN_BOOST OFF OFFB clamp
* core and pass left out: the three sinks into 2.1 V; VG and AMPOUT fed
* from AUX with compliance, as if the amplifier and buffer drove them high
vea IB_EA 0 2.1
vbf IB_BUF 0 2.1
vvb IB_VB 0 2.1
cvg VG 0 20p
cao AMPOUT 0 1p
cvb VBN_BOOST 0 1p
vdrv drv 0 {vaux}
bvg drv VG i=50u*tanh(max(v(drv,VG),0)/0.2)
bao drv AMPOUT i=20u*tanh(max(v(drv,AMPOUT),0)/0.2)
cl1 VREF_I 0 50f
cl2 VRAMP 0 50f
.ends

vref vref 0 0.6
ven en 0 pwl(0 0 1u 0 1.002u {vdvdd} 6u {vdvdd} 6.002u 0)
vdv dv 0 {vdvdd}
vin vin 0 {vdd}

* xn: normal start
vauxn auxn 0 {vaux}
ibn 0 ibn 10u
xn auxn dv vin ibn en vref vgn aon rampn offn chain

* xv: VIN late
vauxv auxv 0 {vaux}
vinv vinv 0 pwl(0 0 3u 0 4u {vdd})
ibv 0 ibv 10u
xv auxv dv vinv ibv en vref vgv aov rampv offv chain

* xd: DVDD late, EN tied to DVDD
vauxd auxd 0 {vaux}
vdvd dvd 0 pwl(0 0 3u 0 4u {vdvdd})
ibd 0 ibd 10u
xd auxd dvd vin ibd dvd vref vgd aod rampd offd chain

* xi: IBIAS late
vauxi auxi 0 {vaux}
ibi 0 ibi pwl(0 0 3u 0 3.01u 10u)
* IBIAS open until 3 us: 1 GOhm for the operating point
rbi ibi 0 1g
xi auxi dv vin ibi en vref vgi aoi rampi offi chain

.control
set num_threads=1
save v(en) v(offn) v(rampn) v(vgn) v(aon) v(vinv) v(offv) v(rampv) v(vgv) v(aov) v(dvd) v(offd) v(rampd) v(vgd) v(aod) v(offi) v(rampi) v(vgi) v(aoi) i(vauxn)
tran 2n 8u
meas tran n_t_off trig v(en) val=0.5 rise=1 targ v(offn) val=$&vh fall=1
meas tran n_t_ramp06 trig v(en) val=0.5 rise=1 targ v(rampn) val=0.6 rise=1
meas tran n_vg_before max v(vgn) from=0.1u to=1u
meas tran n_vg_on find v(vgn) at=5.9u
meas tran n_vg_after find v(vgn) at=6.1u
meas tran n_iaux_pd avg i(vauxn) from=0.5u to=0.95u
meas tran n_iaux_on avg i(vauxn) from=5.5u to=5.95u
meas tran v_vin_at_on find v(vinv) when v(offv)=$&vh fall=1
meas tran v_vg_max_before max v(vgv) from=0.1u to=3.5u
meas tran v_ao_max_before max v(aov) from=0.1u to=3.5u
meas tran v_ramp_max_before max v(rampv) from=0.1u to=3.5u
meas tran v_t_ramp06 trig v(offv) val=$&vh fall=1 targ v(rampv) val=0.6 rise=1
meas tran d_dvdd_at_on find v(dvd) when v(offd)=$&vh fall=1
meas tran d_vg_max_before max v(vgd) from=0.1u to=3.5u
meas tran d_ramp_max_before max v(rampd) from=0.1u to=3.5u
meas tran i_t_off trig at=3u targ v(offi) val=$&vh fall=1
meas tran i_vg_max_before max v(vgi) from=0.1u to=3u
meas tran i_ao_max_before max v(aoi) from=0.1u to=3u
meas tran i_ramp_max_before max v(rampi) from=0.1u to=3u
.endc
.end
