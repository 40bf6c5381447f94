* bias block test: OFF to ON, soft-start ramp, BOOST, BIAS_OK, output currents
* ---------------------------------------------------------------------------
* bias_tran.sp: bias block from OFF to ON and back
* ---------------------------------------------------------------------------

* corner lines: tt; ss_cold mos_ss, res_wcs, cap_wcs, -40 C, vdd 1.4, vaux 3.0,
* vdvdd 1.08; ff_hot mos_ff, res_bcs, cap_bcs, 105 C, vdd 1.6, vaux 3.6, vdvdd 1.32
* run: $PDK_ROOT and $REPO (the repository root) expanded by envsubst into a
* scratch copy, run there beside a copy of the kit's .spiceinit
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $REPO/build/xschem/bias.spice

.param vdd=1.5 vaux=3.3 vdvdd=1.2
.temp 27
.option method=gear reltol=1e-4 itl1=1000
.csparam vh={vaux/2}

vref vref 0 0.6
vena ena 0 pwl(0 0 0.5u 0 0.502u {vaux})
voff off 0 pwl(0 {vaux} 1u {vaux} 1.002u 0 6u 0 6.002u {vaux})
voffb offb 0 pwl(0 0 1u 0 1.002u {vaux} 6u {vaux} 6.002u 0)

* xa: outputs into 2.1 V (the core's PMOS diodes)
vauxa auxa 0 {vaux}
iba 0 ibiasa 10u
vea ea 0 2.1
vba bf 0 2.1
vva vb 0 2.1
xa auxa 0 ibiasa vref ena off offb vrefi vramp bok boost ea bf vb bias
* the error amplifier's inputs
cl1 vrefi 0 50f
cl2 vramp 0 50f
cl3 boost 0 50f
cl4 bok 0 20f

* xc: outputs at 0.4 V (compliance)
vauxc auxc 0 {vaux}
ibc 0 ibiasc 10u
vec eac 0 0.4
vbc bfc 0 0.4
vvc vbc 0 0.4
xc auxc 0 ibiasc vref ena off offb vrefic vrampc bokc boostc eac bfc vbc bias

* xo: IBIAS open, ENA high, OFF high: BIAS_OK must stay low
vauxo auxo 0 {vaux}
* the open pin carries 1 GOhm so that the operating point converges
rbo ibiaso 0 1g
xo auxo 0 ibiaso vref auxo auxo 0 vrefio vrampo boko boosto eao bfo vbo bias
veo eao 0 2.1
vbo bfo 0 2.1
vvo vbo 0 2.1

.control
set num_threads=1
save v(ena) v(off) v(vrefi) v(vramp) v(bok) v(boost) v(boko) i(vauxa) i(vauxo) i(vref) i(vea) i(vba) i(vva) i(vec) i(vbc) i(vvc)
tran 1n 6.5u
meas tran t_ramp_06 trig v(off) val=$&vh fall=1 targ v(vramp) val=0.6 rise=1
meas tran t_01 when v(vramp)=0.1 rise=1
meas tran t_05 when v(vramp)=0.5 rise=1
let slope = 0.4/(t_05 - t_01)
print slope
meas tran vramp_end find v(vramp) at=5.95u
meas tran vramp_reset find v(vramp) at=6.1u
meas tran boost_on find v(boost) at=1.3u
meas tran t_boost_fall trig v(off) val=$&vh fall=1 targ v(boost) val=$&vh fall=1
meas tran boost_end find v(boost) at=5.95u
meas tran boost_max_off max v(boost) from=0 to=0.99u
meas tran t_biasok trig v(ena) val=$&vh rise=1 targ v(bok) val=$&vh rise=1
meas tran bok_before_ena max v(bok) from=0.05u to=0.5u
meas tran bok_ibias_open max v(boko) from=0.05u to=6.5u
meas tran vrefi_on find v(vrefi) at=3u
meas tran vrefi_off find v(vrefi) at=0.9u
meas tran iref_on find i(vref) at=5.9u
meas tran iea avg i(vea) from=5u to=5.9u
meas tran ibuf avg i(vba) from=5u to=5.9u
meas tran ivb avg i(vva) from=5u to=5.9u
meas tran iea_04 avg i(vec) from=5u to=5.9u
meas tran ibuf_04 avg i(vbc) from=5u to=5.9u
meas tran ivb_04 avg i(vvc) from=5u to=5.9u
meas tran iea_off avg i(vea) from=0.6u to=0.95u
meas tran iea_after avg i(vea) from=6.3u to=6.5u
meas tran iaux_pd avg i(vauxa) from=0.2u to=0.45u
meas tran iaux_ena_off avg i(vauxa) from=0.7u to=0.95u
meas tran iaux_ramp avg i(vauxa) from=1.1u to=1.6u
meas tran iaux_on avg i(vauxa) from=5.5u to=5.95u
meas tran iaux_ibias_open avg i(vauxo) from=5.5u to=5.95u
.endc
.end
