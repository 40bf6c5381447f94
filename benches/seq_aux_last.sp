scirail seq_aux_last: EN high, AUX arriving last in 1 us, 0.1 mA load
* Row: seq_aux_last (the project's own; the architecture plan, Verification:
* sequencing). VIN, DVDD, EN and IBIAS ramp up in 2 us; AUX stays at 0 V
* until 10 us and ramps to {vaux} in 1 us. With AUX absent nothing drives VG
* but its weak pull-down; VOUT must not rise above 1.26 V, then or at start-up.
* Figures: peak_vout_v  the highest VOUT over the run (row: at most 1.26 V)
*          peak_iaux_ma the largest current drawn from AUX
*          rev_ivin_ma  the largest current flowing back into the VIN source
*                       (0 when VIN only sources)
*          vout_end_v   VOUT over the last 5 us

.include $ROOT/spice/scirail_ldo.spice
.option method=gear reltol=1e-4

.param iload=1e-4

* AUX last: 0 V until 10 us, {vaux} at 11 us
VVIN  vin   0 PWL(0 0 2u {vdd})
VAUX  aux   0 PWL(0 0 10u 0 11u {vaux})
VDVDD dvdd  0 PWL(0 0 2u {vdvdd})
VREF  vref  0 0.6
IBIAS 0 ibias PWL(0 0 2u 10u)
VEN   en    0 PWL(0 0 2u {vdvdd})
VT3 trim3 0 PWL(0 0 2u {vdvdd})
VT2 trim2 0 0
VT1 trim1 0 0
VT0 trim0 0 0

xldo vin aux dvdd 0 vout vref ibias en trim3 trim2 trim1 trim0 scirail_ldo

* 200 pF load: 100 x 36.5 um x 36.5 um cap_cmim (200.4 pF)
XCL vout 0 cap_cmim w=36.5u l=36.5u m=100
* load with compliance (design review R5)
Bload vout 0 I={iload}*tanh(max(v(vout),0)/50m)

.save v(vout) i(vvin) i(vaux)

.control
tran 5n 50u 0 100n
meas tran peak_vout_v max v(vout)
meas tran vout_end_v avg v(vout) from=45u to=50u
let iaux = -i(vaux)
let ivinrev = i(vvin)
let piaux = vecmax(iaux) * 1000
let rev = vecmax(ivinrev) * 1000
if rev < 0
  let rev = 0
end
echo "peak_iaux_ma = $&piaux"
echo "rev_ivin_ma = $&rev"
.endc

.end
