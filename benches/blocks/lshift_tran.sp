* lshift block test: EN and TRIM toggling, DVDD arriving late, AUX current
* ---------------------------------------------------------------------------
* lshift_tran.sp: EN and TRIM toggling, DVDD late or lost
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

.param vdd=1.5 vaux=3.3 vdvdd=1.2
.temp 27
.option method=gear reltol=1e-4
.csparam vh={vaux/2}

* xa: EN and TRIM toggling with both supplies present
vauxa auxa 0 {vaux}
vdva dvdda 0 {vdvdd}
ven  en 0 pwl(0 0 1u 0 1.002u {vdvdd} 3u {vdvdd} 3.002u 0 5u 0 5.002u {vdvdd})
vt3  t3i 0 pwl(0 {vdvdd} 6u {vdvdd} 6.002u 0)
vt2  t2i 0 pwl(0 0 6u 0 6.002u {vdvdd})
vt1  t1i 0 pwl(0 {vdvdd} 6u {vdvdd} 6.002u 0)
vt0  t0i 0 pwl(0 0 6u 0 6.002u {vdvdd})
xa dvdda auxa 0 en t3i t2i t1i t0i enaa enaba t3a t3ba t2a t2ba t1a t1ba t0a t0ba lshift
* each output loaded like a row of trim-tree gates
ca1 enaa 0 50f
ca2 enaba 0 50f
ca3 t3a 0 50f
ca4 t3ba 0 50f
ca5 t0a 0 50f
ca6 t0ba 0 50f

* xb: DVDD arrives late, EN tied to DVDD
vauxb auxb 0 pwl(0 0 0.1u 0 0.3u {vaux})
vdvb dvddb 0 pwl(0 0 2u 0 3u {vdvdd})
xb dvddb auxb 0 dvddb 0 0 0 0 enab enabb t3b t3bb t2b t2bb t1b t1bb t0b t0bb lshift

* xc: DVDD lost with EN high, returns with EN low, the EN latch still set
vauxc auxc 0 {vaux}
vdvc dvddc 0 pwl(0 {vdvdd} 1u {vdvdd} 1.1u 0 4u 0 5u {vdvdd})
venc enc 0 pwl(0 {vdvdd} 1u {vdvdd} 1.1u 0)
xc dvddc auxc 0 enc 0 0 0 0 enac enabc t3c t3bc t2c t2bc t1c t1bc t0c t0bc lshift

* xd: DC sweep of DVDD (0 V in the transient)
vauxd auxd 0 {vaux}
vdvd dvddd 0 0
xd dvddd auxd 0 dvddd 0 0 0 0 enad enabd t3d t3bd t2d t2bd t1d t1bd t0d t0bd lshift

.control
set num_threads=1
save v(dvddd) v(enad) v(dvddc) v(en) v(enaa) v(enaba) v(t3a) v(t3ba) v(t0a) v(t0ba) v(dvddb) v(enab) v(enabb) v(enac) v(enabc) i(vauxa) i(vauxb) i(vauxc)
tran 1n 8u
meas tran ena_hi find v(enaa) at=2.5u
meas tran ena_lo find v(enaa) at=4.5u
meas tran enab_hi find v(enaba) at=4.5u
meas tran t3_hi find v(t3a) at=5.5u
meas tran t3b_lo find v(t3ba) at=5.5u
meas tran t0_hi find v(t0a) at=7.5u
meas tran t_en_rise trig v(en) val=0.5 rise=1 targ v(enaa) val=$&vh rise=1
meas tran t_en_fall trig v(en) val=0.5 fall=1 targ v(enaa) val=$&vh fall=1
meas tran t_t3_fall trig at=6.001u targ v(t3a) val=$&vh fall=1
meas tran dvdd_at_ena trig at=0 targ v(enab) val=$&vh rise=1
meas tran dvdd_at_ena_v find v(dvddb) when v(enab)=$&vh rise=1
meas tran enab_max_early max v(enab) from=0 to=2.5u
meas tran enabb_min_early min v(enabb) from=0.3u to=2.5u
meas tran enab_final find v(enab) at=8u
meas tran enac_start find v(enac) at=0.9u
meas tran t_dvdd_lost trig at=1u targ v(enac) val=$&vh fall=1
meas tran enac_max_after max v(enac) from=2u to=8u
meas tran enabc_min_after min v(enabc) from=2u to=8u
meas tran iaux_en_lo avg i(vauxa) from=0.5u to=0.95u
meas tran iaux_en_hi avg i(vauxa) from=2.0u to=2.95u
meas tran iaux_dvdd_off avg i(vauxb) from=1.0u to=1.95u
meas tran iaux_dvdd_on avg i(vauxb) from=5u to=7.9u
dc vdvd 0 1.08 2m
meas dc dvdd_ok_dc_v find v(dvddd) when v(enad)=$&vh rise=1
.endc
.end
