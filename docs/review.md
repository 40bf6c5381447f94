# Review table

Each finding of the design review of the plan (R1 to R8), with the bench or
test that shows it handled, its figure and the run that made it. Cases of the
second review are in doc/design_review.rst.

Runs named here:
- **W1**: the whole sign-off, `signoff run signoff/scirail.toml -j 8`, at
  commit d248482, 2026-12-24 (four corners; trim and 40 mismatch samples
  at tt). Its spec/table.md is the README's results table.
- **S-li**: `signoff sim signoff/scirail.toml loop_inductor --corner tt --at
  iload=2e-2`, same commit, 2026-12-24.
- **S-tc40**: `signoff sim signoff/scirail.toml trimcurve --corner tt
  --samples 40`, same commit, 2026-12-24.
- **S-trim**: `signoff sim signoff/scirail.toml trim --corner tt`, after the
  trim bench learnt to print the error at each load (commit 79479fa), 2026-12-24.

All figures are on the schematic; nothing is drawn or extracted yet.

| finding | shown by | figure | run |
|---|---|---|---|
| R1 the pass gate is not held | load_step, VG dip and undershoot, every corner | VG dip 43.3 / 37.7 / 58.7 / 53.6 mV, undershoot 133.6 / 116.0 / 169.0 / 161.0 mV (tt / ss_cold / ss_hot / ff_hot; limit 180) | W1 |
| | loop at 20 mA, every corner | phase margin 59.1 / 59.7 / 57.8 / 58.7 deg, crossover 4.17 / 3.74 / 3.48 / 4.31 MHz (at 0.1 mA: 64.7 / 62.3 / 65.8 / 65.1 deg; limit 45) | W1 |
| | psr at 20 mA, every corner | 41.4 / 38.5 / 32.6 / 42.2 dB at 1 MHz (limit 30) | W1 |
| R2 wake-up slewing | wakeup, every corner: ramp slope, VG slew, start-up overshoot, settling | ramp 1.41 / 1.35 / 1.52 / 1.62 V/us; VG slew 194 / 177 / 101 / 168 V/us; overshoot 1.16 / 0.29 / 1.43 / 1.16 mV; t_settle 1.106 / 1.171 / 1.070 / 1.107 us (limit 2) | W1 |
| R3 AMPOUT floats while off; buf cannot reach low VG | wakeup from a re-enable 0.1 us after a 20 mA burst (case b) | overshoot 1.16 / 0.30 / 1.43 / 1.16 mV; peak I(VIN) 48.6 / 53.3 / 31.7 / 34.7 mA, the burst's own 20 mA and the charge of 200 pF included (no limit set) | W1 |
| R4 DVDD absent or IBIAS open | seq_dvdd_absent, seq_ibias_open, seq_ibias_late, every corner (own bound 1.26 V) | peak VOUT, worst corner: DVDD absent 0.418 V, IBIAS open 0.536 V (ff_hot, during the 2 us supply ramp; VOUT ends below 0.2 mV), IBIAS late 1.205 V | W1 |
| R5 ideal load drives the off state below ground | the decks as read: every load is `I={iload}*tanh(max(v(vout),0)/50m)` beside the cap_cmim; wakeup case a and ipd start from VOUT at 0 V | ipd 0.85 / 0.81 / 0.69 / 1.04 uA at 105 C (limit 2) | W1 |
| R6 the replica becomes a pass device from AUX | seq_vin_last_1us and seq_vin_last_100us, every corner | peak VOUT 1.205 V (1 us ramp) and 1.227 V (100 us ramp, ff_hot); peak I(AUX) at most 0.89 and 1.49 mA; reverse I(VIN) at most 0.27 mA | W1 |
| R7 the trim step sat 2% from its limit | trimcurve at every corner | down 6.348, up 6.305, largest step 0.949 % at every corner (limits 6, 6, 1) | W1 |
| | trimcurve over 40 mismatch samples at tt | range down 6.318 to 6.373 %, up 6.282 to 6.332 %, largest step 0.938 to 0.959 % (mean 0.949, standard deviation 0.005 %; limit 1) | S-tc40 |
| R8 the load boost adds an untrimmed offset | trim over 40 mismatch samples at tt | error after trim at most 0.848 % (sample 7; limit 1.5) over 0.1 and 20 mA, both supplies and three temperatures | W1 |
| | the error at each load, nominal part at tt | 0.046 % at 0.1 mA, 0.014 % at 20 mA; VOUT moves at most 0.038 % of 1.20 V from 0.1 to 20 mA | S-trim |

## The loop by injection and by a broken loop

The specification says why both are run: an inductor in the feedback path
misrepresents the loading at the break point, and with a follower pass
device, whose output both drives and loads the loop, that can overstate
margin. Both at tt and 20 mA, at the same place (between FBT and FBE):

| method | phase margin | crossover | loop gain at 10 Hz | run |
|---|---|---|---|---|
| Middlebrook voltage and current injection (loop) | 59.1 deg | 4.17 MHz | 71.2 dB | W1 |
| loop broken with a 1 kH inductor, 1 F to the AC source (loop_inductor) | 65.0 deg | 4.29 MHz | 69.4 dB | S-li |

The broken loop reads 5.9 deg more margin than the injection; the sign-off
row uses the injection.
