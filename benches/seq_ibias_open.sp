scirail seq_ibias_open: EN high while IBIAS is open, 0.1 mA load
* ---------------------------------------------------------------------------
* seq_ibias_open.sp: EN high while IBIAS is open
* ---------------------------------------------------------------------------

.include $ROOT/spice/scirail_ldo.spice
.option method=gear reltol=1e-4

.param iload=1e-4

VVIN  vin   0 PWL(0 0 2u {vdd})
VAUX  aux   0 PWL(0 0 2u {vaux})
VDVDD dvdd  0 PWL(0 0 2u {vdvdd})
VREF  vref  0 0.6
* IBIAS open (1 GOhm keeps the node defined): bias_ok must stay low and
* hold the regulator off (design review R4)
RIBIAS ibias 0 1G
VEN   en    0 PWL(0 0 2u {vdvdd})
VT3 trim3 0 PWL(0 0 2u {vdvdd})
VT2 trim2 0 0
VT1 trim1 0 0
VT0 trim0 0 0

xldo vin aux dvdd 0 vout vref ibias en trim3 trim2 trim1 trim0 imon scirail_ldo
* IMON pin into the lane's telemetry input, 20 kOhm and 1 pF to VSS
RIMON imon 0 20k
CIMON imon 0 1p

* 200 pF load: 100 x 36.5 um x 36.5 um cap_cmim (200.4 pF)
XCL vout 0 cap_cmim w=36.5u l=36.5u m=100
* load with compliance (design review R5)
Bload vout 0 I={iload}*tanh(max(v(vout),0)/50m)

.save v(vout) i(vvin) i(vaux) v(imon)

.control
tran 5n 50u 0 100n
meas tran peak_vout_v max v(vout)
* the telemetry input's range is 0 to 1.0 V (design review R17)
meas tran peak_imon_v max v(imon)
meas tran vout_end_v avg v(vout) from=45u to=50u
let iaux = -i(vaux)
* current back into VIN; 0 where VIN only sources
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
