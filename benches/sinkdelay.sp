scirail sinkdelay: the release sink alone, delay to 10 mA from FBT 20 mV above its threshold
* ---------------------------------------------------------------------------
* sinkdelay.sp: the sink's threshold and its delay at 40 % bias
* ---------------------------------------------------------------------------

.option method=gear reltol=1e-4

* the sink's bias input IBN is the gate of varbias' boost diode MNB
* (26.6u/2.5u, ng 2); its current at 20 mA and the corner's conditions, from
* load_step's vbn_boost_20ma_v (run SK-3 to SK-6 of the sink's record),
* (MNB at that voltage: 81.8, 77.3, 76.2 and 85.3 uA at tt, ss_cold, ss_hot
* and ff_hot), set here at 40 % (design review R22); ss_cold and ss_hot share
* their parameters, so both take 76.7 uA, within 0.8 % of either
.param ibn20 = {vdd < 1.45 ? 76.7u : (vdd > 1.55 ? 85.3u : 81.8u)}
.param bfrac = 0.4

VAUX aux 0 {vaux}
* IB_VB: 5 uA in varbias' PMOS diode MVB (4u/2u), as from bias
IBV ib_vb 0 5u
XMVB ib_vb ib_vb aux aux sg13_hv_pmos w=4u l=2u ng=1 m=1
IBN 0 ibn {bfrac*ibn20}
XMNB ibn ibn 0 0 sg13_hv_nmos w=26.6u l=2.5u ng=2 m=1
VREFI vref_i 0 0.6
VOFFB offb 0 {vaux}
* VOUT from a source (its current is the sink's); FBT = VOUT / 2, the tap at
* mid-code, as the trim tree delivers it at DC; the ramp finds the threshold
VVO vout 0 PWL(0 1.2 3u 1.2 13u 1.4)
EFB fbt 0 vout 0 0.5
xsink aux 0 vout fbt vref_i ibn ib_vb offb sink

.control
* threshold: FBT - VREF_I where the sink reaches 1 mA on a 20 mV/us ramp of VOUT
tran 5n 13u 0 5n
let isk = -i(vvo)
meas tran irest avg isk from=2u to=3u
meas tran tth when isk=1m cross=1
let thr = (1.2 + (tth - 3u) / 10u * 0.2) / 2 - 0.6
let thrmv = thr * 1000
let irestua = irest * 1e6
let vhi = 1.2 + 2 * (thr + 0.02)
echo "threshold_mv = $&thrmv"
echo "rest_ua = $&irestua"
* step: VOUT from 1.2 V to 20 mV above the threshold at FBT, 1 ns edge
alter @VVO[pwl] = [ 0 1.2 3u 1.2 3.001u $&vhi 4u $&vhi ]
tran 0.02n 3.05u 3u 0.02n
let isk = -i(vvo)
meas tran t10 when isk=10m cross=1
meas tran ipk max isk
let dly = (t10 - 3.0005u) * 1e9
let ipkma = ipk * 1000
echo "delay_ns = $&dly"
echo "peak_ma = $&ipkma"
.endc

.end
