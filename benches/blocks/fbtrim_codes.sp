* fbtrim: VOUT/FBT at all 16 trim codes, VOUT forced to 1.20 V
* ---------------------------------------------------------------------------
* fbtrim_codes.sp: divider ratio of the feedback string, all 16 codes
* ---------------------------------------------------------------------------

* one corner or one mismatch sample a run, variables expanded into a scratch
* copy outside the repository:
*   FB_ROOT  the repository root (the netlist is build/xschem/fbtrim.spice)
*   FB_MOS   mos_tt | mos_ss | mos_ff, or mos_tt_mismatch for a sample
*   FB_RES   res_typ | res_wcs | res_bcs, or res_typ_mismatch for a sample
*   FB_TEMP  27 | -40 | 105
*   FB_VAUX  gate drive of T/TB: AUX 3.3 | 3.0 | 3.6
*   FB_SEED  the mismatch seed (any value where no mismatch section is loaded)
* corners: tt = mos_tt res_typ 27 3.3; ss_cold = mos_ss res_wcs -40 3.0;
* ff_hot = mos_ff res_bcs 105 3.6; mismatch: mos_tt_mismatch res_typ_mismatch
* 27 3.3 with FB_SEED = 1..40, one run each
*   envsubst '$PDK_ROOT $FB_ROOT $FB_MOS $FB_RES $FB_TEMP $FB_VAUX $FB_SEED' \
*     < benches/blocks/fbtrim_codes.sp > $SCRATCH/codes.sp
*   cd $SCRATCH && ngspice -b codes.sp     ($SCRATCH holds a copy of the kit's .spiceinit)
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib $FB_MOS
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib $FB_RES
.include $FB_ROOT/build/xschem/fbtrim.spice
.option seed=$FB_SEED
.temp $FB_TEMP
.option method=gear reltol=1e-4

VOUT vout 0 DC 1.2
* FBT drives only the error amplifier's gate: no load here, so the DC current
* into FBT is measured by a 0 V source to an unconnected gate-like node.
VFBT fbt fbt_g DC 0
XDUT vout fbt 0 t3 t3b t2 t2b t1 t1b t0 t0b fbtrim
* a MOS gate as the load of FBT, as in the regulator (no DC path)
XLOAD 0 fbt_g 0 0 sg13_hv_nmos w=10u l=1u ng=1 m=1
VT3 t3 0 DC 0
VT3B t3b 0 DC 0
VT2 t2 0 DC 0
VT2B t2b 0 DC 0
VT1 t1 0 DC 0
VT1B t1b 0 DC 0
VT0 t0 0 DC 0
VT0B t0b 0 DC 0

.control
set num_threads=1
let vaux = $FB_VAUX
let ratio = vector(16)
let ideal = vector(16)
let err_ppm = vector(16)
let ifbt = vector(16)
let istr = vector(16)
let c = 0
dowhile c < 16
  let b3 = floor(c/8)
  let b2 = floor(c/4) - 2*b3
  let b1 = floor(c/2) - 2*floor(c/4)
  let b0 = c - 2*floor(c/2)
  let v = b3*vaux
  alter vt3 dc = $&v
  let v = (1-b3)*vaux
  alter vt3b dc = $&v
  let v = b2*vaux
  alter vt2 dc = $&v
  let v = (1-b2)*vaux
  alter vt2b dc = $&v
  let v = b1*vaux
  alter vt1 dc = $&v
  let v = (1-b1)*vaux
  alter vt1b dc = $&v
  let v = b0*vaux
  alter vt0 dc = $&v
  let v = (1-b0)*vaux
  alter vt0b dc = $&v
  op
  let ratio[c] = v(vout)/v(fbt)
  let ideal[c] = 236/(126 - c)
  let err_ppm[c] = (ratio[c]/ideal[c] - 1)*1e6
  let ifbt[c] = i(vfbt)
  let istr[c] = -i(vout)
  let c = c + 1
end
* ideal: the design's ratio (design review R7); a loop holding FBT at VREF
* gives VOUT(c) = VREF * 236/(126 - c)
print ratio ideal err_ppm
let range_down_pct = (ratio[8] - ratio[0])/ratio[8]*100
let range_up_pct = (ratio[15] - ratio[8])/ratio[8]*100
let steps = abs(ratio[1,15] - ratio[0,14])/ratio[8]*100
let step_max_pct = vecmax(steps)
let ratio_err_max_ppm = vecmax(abs(err_ppm))
let istring_ua = istr[8]*1e6
let rstring_kohm = 1.2/istr[8]/1e3
let ifbt_max_pa = vecmax(abs(ifbt))*1e12
print range_down_pct range_up_pct step_max_pct ratio_err_max_ppm
print istring_ua rstring_kohm ifbt_max_pa
.endc
.end
