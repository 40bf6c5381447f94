scirail op_state: the regulating state, for the operating-point hints
* ---------------------------------------------------------------------------
* op_state.sp: regulating state for the operating-point hints
* ---------------------------------------------------------------------------

.include $ROOT/spice/scirail_ldo.spice
.option method=gear reltol=1e-4

.param iload=2e-2

* every source rises from 0 V in 0.5 us (EN later), as in iq
VVIN  vin   0 PWL(0 0 0.5u {vdd})
VAUX  aux   0 PWL(0 0 0.5u {vaux})
VDVDD dvdd  0 PWL(0 0 0.5u {vdvdd})
VREF  vref  0 PWL(0 0 0.5u 0.6)
IBIAS 0 ibias PWL(0 0 0.5u 10u)
VEN   en    0 PWL(0 0 1u 0 1.01u {vdvdd})
VT3 trim3 0 PWL(0 0 0.5u {vdvdd})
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

.control
* points are stored only from 19.99 us on
tran 5n 20u 19.99u 10n
* not a sign-off row: make op-hints runs it at tt, ss_cold and ff_hot, and
* benches/op_hints.py writes the nodesets of loop, loop_inductor and psr
* from this file
set filetype=ascii
write op_state.raw
* only a check that the part regulates
meas tran vout_state_v avg v(vout) from=19.99u to=20u
.endc

.end
