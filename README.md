# scirail

scirail is a hard-macro low-dropout regulator for IHP SG13G2. It holds VOUT at
1.20 V within 1.5% after a one-time trim, for 0.1 to 20 mA into a 200 pF
cap_cmim load, from VIN 1.4 to 1.6 V with an AUX rail of 3.0 to 3.6 V, over
-40 to 105 C. It feeds the clock and CDR supply of one optical-link lane,
which is powered down between bursts, so it must regulate within 2 us of EN.

The pass device is an sg13_hv NMOS source follower from VIN; everything else
runs on AUX. A folded-cascode error amplifier drives the pass gate through a
unity-gain buffer; a replica of the pass device raises the amplifier and
buffer bias with load, and a transient-boost capacitor couples the amplifier
output onto the gate of the NMOS bias stage. Forty sense fingers inside the
pass device's array feed a load-current monitor, IMON = ILOAD / 1000, for the
lane's telemetry. A release sink pulls VOUT down while it stands more than
its threshold above its regulated value after a load release, and holds it
at 0 V while the regulator is off, so that the lane's 1.2 V devices never
see more than 1.32 V.

Every block is a transistor schematic. The core (error amplifier, variable
bias with its replica and boost capacitor, and the VG buffer) is also drawn
in Magic by a Tcl script, and so is the pass device with its sense fingers;
both are clean in the kit's DRC and equal to their schematics in LVS, and
every row of the whole regulator simulates them extracted. The wires
between the blocks stay estimated in the top level (see "Not built yet"
below).

## Block diagram

```
 AUX 3.0-3.6 V powers everything left of the pass device           VIN 1.4-1.6 V
                                                                         |
 IBIAS 10u ->[bias] mirrors, BIAS_OK, linear soft-start ramp ---+   [pass] sg13_hv_nmos
 VREF 0.6 ->[bias] (cut off while OFF) --VREF_I, VRAMP ---+     |      | drain VIN
               +---------------- core ---------------------|-----|---+  |
 FBE --------->|-[ea] folded cascode, two + inputs  --AMPOUT-->[buf]-VG--> gate
 (loop bench   | (VREF_I, VRAMP: the lower wins)   |  complementary  |  | source
  breaks here) |  M15 PMOS / M9,M10 NMOS boost     TBC input, load-   |  +-- VOUT --+
               |  VBN_BOOST <----------------------+  scaled bias     |             |
               | [varbias] replica of pass (gate VG, source VOUT),    |      200 pF cap_cmim
               |  current-limited; mirrors to ea and buf              |       + load (bench)
               +------------------------------------------------------+
 FBT <--[fbtrim] rppd unit tiles VOUT..VSS, 16 taps, 4-level hv NMOS tree <----- VOUT
 EN, TRIM[3:0] (DVDD) ->[lshift]-> ENA/ENAB, T/TB at AUX levels; DVDD absent => ENAB high
 [clamp] OFF = not(ENA and BIAS_OK and VIN_OK): VG, AMPOUT, VBN_BOOST to VSS, ramp reset
 [buf]  transient pull-up MPT2, gate GT coupled from VOUT by CFT, held at AUX by MPTS while
        BOOST is high; while VRAMP < ~AUX/2 its bias diode MDT and sink MDTN sixteen-fold, so GT
        is at its bias ~0.6 us after the soft start's end; hand-over sink MHI at VG copies MPT2's
        idle in that window, then fades over a few us (its gate HS held on CHS, let down by MHF)
 [pass] 20 mm in twenty rows; MS: forty fingers of the pass unit (gate VG, source VOUT),
        drain SD, 40/2040 of the load
 [imon] OTA on AUX holds SD at VIN through cascode MC (limited to ~800 uA); 196:10 mirror
        -> IMON = ILOAD / 1000, into the lane's telemetry input; off (IMON 0) while OFF
 [sink] MSK, hv NMOS VOUT -> VSS, a 35:1 mirror of its driver MD; detector on FBF (FBT x 28/29
        at DC through RF, VOUT x 0.59 on fast edges through CC) against VREF_I, threshold
        22 to 25 mV at FBT; bias from VBN_BOOST held about 1.4 us; fully on while OFF (OFFB)
```

Pins of `scirail_ldo`, in order: VIN AUX DVDD VSS VOUT VREF IBIAS EN TRIM3
TRIM2 TRIM1 TRIM0 IMON. VOUT is discharged by the sink to under 10 mV within
37 to 52 ns of EN falling (run W21) and rests at 0 V while the regulator is
off; every wake-up starts from 0 V. `scirail_ldo_open` has FBT and FBE apart, for the
loop bench, and SD (MS's drain) and SDA (the IMON amplifier's input) apart,
for the IMON loop bench.

## Results

From run W27 (review table, section 1): CI (`.ci/run`, empty HOME) on a
clean clone of commit cd1acad beside the shared lock, 2026-12-26, 8 cores:
`signoff run signoff/core.toml -j 8`, `signoff run signoff/pass.toml -j 8`
and `signoff run signoff/scirail.toml -j 8`, each table its spec/table.md
as written. The core's and the pass device's sign-offs ended SIGNOFF PASS
(DRC, LVS, extraction, LEF, each its own row, and the core's planted layout
fault caught by LVS). The whole regulator's sign-off ended SIGNOFF OPEN,
everything that failed standing in signoff/pending: the model's record,
printed as

    fail model_worst_undershoot: 280.372 mV (at most 180) at tt [open: out of reach, ...]
    note: model_worst_undershoot is unmet and recorded as out of reach: doc/attempts/model_worst_undershoot-1.md, doc/attempts/model_worst_undershoot-2.md, doc/attempts/model_worst_undershoot-3.md

with its three attempts as record files (design review R26), and the two
listed-miss faults aimed at the model's rows. No `--release` run was made
for this issue; W21's ended SIGNOFF FAIL on the listed miss
pullup_gate_on_bias_model_step (design failures, F46), which still stands
(172.16 mV in W27, below). The datasheet (doc/datasheet.md) gives each
row's least, typical and worst value from W27.

In every row the core and the pass device are simulated drawn and extracted
(capacitance only, the netlists of `make extract`; each run's cells.spice
reads "core, extracted by Magic" and "pass, extracted by Magic", the pass
device's fingers grouped as its schematic's instances, design failures
F27), the other blocks, the release sink among them, from their
schematics, and the wires between the blocks estimated in the top level.
The sign-off writes "met on the schematic" where any block of a deck is a
schematic. The stretch rows are printed and gate nothing. IMON is loaded
(20 kOhm and 1 pF) in every bench.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VOUT error from 1.20 V after trim, code held from 27 C over supply, temperature and 0.1 to 20 mA | at most 1.5 | 0.53304 | % | ff_hot | 0.37995 | 0.53304 | met on the schematic |
| VOUT error after trim, 40 mismatch samples at the typical corner | at most 1.5 | 0.7797 | % | tt sample 23 | 0.14323 | 0.7797 | met on the schematic |
| VOUT at code 0 below VOUT at mid-code (8) | at least 6 | 6.3491 | % | tt | 6.3491 | 6.3495 | met on the schematic |
| VOUT at code 15 above VOUT at mid-code (8) | at least 6 | 6.3038 | % | ff_hot | 6.3038 | 6.3052 | met on the schematic |
| largest VOUT step between neighbouring codes, in percent of VOUT at mid-code | at most 1 | 0.94916 | % | ss_hot | 0.94799 | 0.94916 | met on the schematic |
| VOUT undershoot, 2 to 20 mA load step with 10 ns edges | at most 180 | 152.93 | mV | ss_hot | 107.4 | 152.93 | met on the schematic |
| stretch: VOUT undershoot, 2 to 20 mA with 10 ns edges | at most 120 | 152.93 | mV | ss_hot | 107.4 | 152.93 | missed on the schematic (stretch) |
| rejection of VIN ripple at 1 MHz, 20 mA load | at least 30 | 37.057 | dB | ss_hot | 37.057 | 42.452 | met on the schematic |
| stretch: rejection of VIN ripple at 1 MHz, 20 mA load | at least 40 | 37.057 | dB | ss_hot | 37.057 | 42.452 | missed on the schematic (stretch) |
| loop phase margin by Middlebrook injection at the feedback node, 0.1 and 20 mA | at least 45 | 51.777 | deg | ss_hot iload=0.02 | 51.777 | 59.764 | met on the schematic |
| EN rising to VOUT within 1% of its final value, 2 mA load | at most 2 | 1.2582 | us | ss_cold | 1.1124 | 1.2582 | met on the schematic |
| current from VIN and AUX together at 0.1 mA load, less the load current | at most 120 | 112.57 | uA | tt | 112.57 | 112.57 | met on the schematic |
| current from VIN and AUX with EN low, bench bias current excluded, 105 C | at most 2 | 0.67758 | uA | ff_hot temp=105 | 0.12756 | 0.67758 | met on the schematic |
| Verilog-A model undershoot against the transistors, as \|model / transistors - 1\| | at most 20 | 10.913 | % | tt | 10.913 | 10.913 | met on the schematic |
| phase margin of the IMON amplifier's loop by Middlebrook injection at the sense drain, 0.1 and 20 mA | at least 45 | 70.634 | deg | ff_hot iload=0.0001 | 70.634 | 82.82 | met on the schematic |
| VOUT overshoot on the load's release, 20 to 2 mA with 10 ns edges | at most 100 | 86.051 | mV | ss_hot | 64.91 | 86.051 | met on the schematic |
| peak VOUT above its value before EN falls, load released from 20 to 2 mA in 10 ns at the same instant | at most 100 | 86.073 | mV | ss_hot | 65.018 | 86.073 | met on the schematic |
| VOUT undershoot, 2 to 20 mA step with 10 ns edges 2 us after EN rises, from 0 V at 2 mA | at most 180 | 152.59 | mV | ss_hot | 107.69 | 152.59 | met on the schematic |
| stretch: VOUT undershoot, 2 to 20 mA step with 10 ns edges 2 us after EN rises, from 0 V at 2 mA | at most 120 | 152.59 | mV | ss_hot | 107.69 | 152.59 | missed on the schematic (stretch) |
| EN rising to VOUT within 1.5 % of 1.20 V for good, 0.1 mA load | at most 2 | 1.3242 | us | ss_cold iload=0.0001 | 1.0443 | 1.3242 | met on the schematic |
| VIN at which the clamp's VIN_OK lets the regulator start, EN high, AUX 3.0 and 3.6 V | at most 1.35 | 1.2855 | V | ss_cold vaux=3.6 | 0.9915 | 1.2855 | met on the schematic |
| peak VOUT with EN high and DVDD absent, 0.1 mA load | at most 1.26 | 0.35426 | V | ff_hot | 0.078177 | 0.35426 | met on the schematic |
| peak VOUT with EN high and IBIAS open, 0.1 mA load | at most 1.26 | 0.41969 | V | ff_hot | 0.077653 | 0.41969 | met on the schematic |
| peak VOUT with EN high and IBIAS arriving 5 us after the supplies, 0.1 mA load | at most 1.26 | 1.2133 | V | ff_hot | 1.209 | 1.2133 | met on the schematic |
| peak VOUT with EN high and VIN arriving last, ramped in 1 us, 0.1 mA load | at most 1.26 | 1.2147 | V | ff_hot | 1.209 | 1.2147 | met on the schematic |
| peak VOUT with EN high and VIN arriving last, ramped in 100 us, 0.1 mA load | at most 1.26 | 1.2333 | V | ff_hot | 1.2171 | 1.2333 | met on the schematic |
| peak VOUT with EN high and AUX arriving last, ramped in 1 us, 0.1 mA load | at most 1.26 | 1.2126 | V | ss_cold | 1.2067 | 1.2126 | met on the schematic |
| peak IMON pin voltage with EN high and DVDD absent, 0.1 mA load | at most 1 | 0.00082809 | V | ff_hot | 0.00035233 | 0.00082809 | met on the schematic |
| peak IMON pin voltage with EN high and IBIAS open, 0.1 mA load | at most 1 | 0.00085569 | V | ff_hot | 0.00034656 | 0.00085569 | met on the schematic |
| peak IMON pin voltage with EN high and IBIAS arriving 5 us after the supplies, 0.1 mA load | at most 1 | 0.003398 | V | ff_hot | 0.0022329 | 0.003398 | met on the schematic |
| peak IMON pin voltage with EN high and VIN arriving last, ramped in 1 us, 0.1 mA load | at most 1 | 0.0024141 | V | ff_hot | 0.0022348 | 0.0024141 | met on the schematic |
| peak IMON pin voltage with EN high and VIN arriving last, ramped in 100 us, 0.1 mA load | at most 1 | 0.00231 | V | ss_cold | 0.002182 | 0.00231 | met on the schematic |
| peak IMON pin voltage with EN high and AUX arriving last, ramped in 1 us, 0.1 mA load | at most 1 | 0.018779 | V | ff_hot | 0.0023927 | 0.018779 | met on the schematic |
| IMON gain error at 2, 10 and 20 mA, pin held at 0 V | at most 10 | 0.26445 | % | ff_hot | 0.11825 | 0.26445 | met on the schematic |
| IMON gain error at 2, 10 and 20 mA, pin held at 1.0 V | at most 10 | 0.2318 | % | ff_hot | 0.11665 | 0.2318 | met on the schematic |
| IMON offset from ILOAD / 1000 at 0.1 mA, pin at 0 and 1.0 V | at most 0.5 | 0.016862 | uA | ss_cold | 0.0070483 | 0.016862 | met on the schematic |
| IMON settling to 5 % of its final value after the 2 to 20 mA step with 10 ns edges | at most 2 | 0.45576 | us | ss_hot | 0.23448 | 0.45576 | met on the schematic |
| IMON gain error at 2, 10 and 20 mA, trimmed part, code held over supply and temperature | at most 10 | 0.22825 | % | ff_hot | 0.14778 | 0.22825 | met on the schematic |
| IMON gain error at 2, 10 and 20 mA after trim, 40 mismatch samples at the typical corner | at most 10 | 6.2433 | % | tt sample 34 | 0.12973 | 6.2433 | met on the schematic |
| the model's worst VOUT undershoot, steps from 0.1, 0.5, 2 and 5 mA to 20 mA, 1 and 10 ns edges | at most 180 | 280.37 | mV | tt | 280.37 | 280.37 | missed on the schematic |
| the model's VOUT undershoot on load_step's step, 2 to 20 mA with 10 ns edges | at most 180 | 138.06 | mV | tt | 138.06 | 138.06 | met on the schematic |

Against W26 (CI at 0d88919), what this issue changed (design failures,
F58, section 13):

- The stretch undershoot is now read over both steps: the project's
  stretch row undershoot_after_enable_stretch (120 mV, printed, gating
  nothing) reads wake_step beside the specification's undershoot_stretch
  on load_step. W26's window sink at five MDTN had raised the step 2 us
  after EN to 145.35 / 151.71 / 170.75 / 164.04 mV at tt / ss_cold /
  ss_hot / ff_hot, 11.6 % past the stretch's 152.94 mV, so it was undone
  (f776843): MDTN2 is fifteen MDTN again, and wakeup_light_load failed
  again, 1.900 / 2.186 / 1.870 / 1.781 us (run LU-1).
- The mend: a hand-over sink at VG in buf. While the settling window is
  open, MHI sinks from VG a copy of MPT2's idle current (MHR, two MDT on
  GB, into the diode MHD through the switch MHS), so the buffer needs no
  offset for it; when the window closes, CHS (1 pF) holds MHI's gate HS
  and the floor MHF (0.3/40 um at VBNB) lets it down at 20 to 30 mV/us, so
  the unboosted error amplifier takes MPT2's idle over at its own pace. HS
  rests at VSS, so DC and the quiescent current are as before.
  The core is now 300.1 x 222.7 um (66,838 um2, 58,799 before).
- Now, W27: wakeup_light_load 1.119 / 1.324 / 1.098 / 1.044 us, and 0.932 to
  1.167 us at the 24 crossings of VIN 1.4 and 1.6 V, AUX 3.0 and 3.6 V and
  -40 and 105 C with tt, ss and ff devices (run HS-4); the step 2 us after
  EN 122.18 / 107.69 / 152.59 / 145.72 mV (98.93 to 152.59 mV at the crossings,
  HS-4), so the stretch undershoot over both steps is load_step's
  152.93 mV at ss_hot. Undershoot, PSR (37.06 dB), phase margin (51.78
  deg), quiescent current (112.57 uA), wake-up at 2 mA, power-down and the
  sequencing peaks hold, each within a tenth of W26's. The trim row over
  the 40 mismatch samples reads 0.780 % (0.639 % in W26): the samples'
  draws move with the core's device list (as in design failures, F50), not
  traced further. The operating points of loop, psr and imonloop at
  ss_cold are now found only by ngspice's transient fallback (the
  sign-off's note that a node may float or be unsettled); with the
  sink's replica MHR or its output MHI taken out of a scratch copy of
  loop's ss_cold deck at 0.1 mA, the operating point is found directly
  (run HS-5). Not traced further.
- Attempts (F58): six MDTN in the window's sink (the step 166.76 mV at
  ss_hot, VOUT 0.6 mV under the band's top at ff_hot); the sink's gate let
  down by a diode, which left HS nearly floating at DC and lost loop's
  operating point at ss_cold, 0.1 mA; floors too fast or drawn with a
  DRC error; a 2 pF holding capacitor that lagged GB.

The planted faults (W27), each a patch that the sign-off applies to a
copy, rebuilt and rerun on its row at the row's corners:

| fault | slip | row | with the slip | caught |
|---|---|---|---|---|
| aux_rail_via (core) | a via on the wrong layer cuts the PMOS rows' AUX rails | core's lvs | LVS mismatch | yes |
| clamp_without_vin_ok | the clamp's OFF NAND without VIN_OK | seq_vin_last_1us, at most 1.26 V | 1.384 to 1.529 V, four corners of four past | yes |
| pullup_gate_on_bias | MPT2's gate on its bias node GB, not GT | undershoot, at most 180 mV | 148.59 to 190.69 mV, two corners of four past | yes |
| pullup_gate_on_bias_model | the same slip | model_worst_undershoot, at most 180 mV | 336.96 mV at tt | no: the row is unmet without it too (280.37 mV), a listed miss in signoff/pending |
| pullup_gate_on_bias_model_step | the same slip | model_step_undershoot, at most 180 mV (design review R14) | 172.16 mV at tt (138.06 without) | no: with the 20 mm pass device no pull-up slip takes this step past 180 mV at tt (F46), a listed miss in signoff/pending |
| sink_gate_to_vss | the release sink's gate tied to VSS | release_overshoot, at most 100 mV | 119.43 to 149.31 mV, four corners of four past | yes |
| window_sink_off | the settling window's sink switch MSWN with its gate on VSS | undershoot_after_enable, at most 180 mV | 151.86 to 193.91 mV, two corners of four past (ss_hot, ff_hot) | yes |

The drawn core alone (signoff/core.toml, W27; 300.1 x 222.7 um, the LEF's
size, with the hand-over sink, F58):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the VG buffer's own loop, core alone driving the pass device, 0.1 and 20 mA | at least 45 | 87.086 | deg | ff_hot iload=0.02 | 87.086 | 117.47 | met |

The drawn pass device alone (signoff/pass.toml, W27; design review R19):
its effective gate capacitance at 12 MHz (three times the loop's crossing,
where the buffer's budget puts the VG pole), 20 mA into 200 pF, now 20 mm
in 95.7 x 453.0 um:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| effective gate capacitance of the pass device at 12 MHz, 20 mA into 200 pF | at most 18 | 13.249 | pF | ss_hot iload=0.02 | 12.805 | 13.249 | met |

The drawn cells, their matching and their measured rules, the trim
procedure with its pre-trim spread and code histogram, the model's figures,
IMON, the release sink, what the transient-boost capacitor contributes and
the typical curves: doc/datasheet.md, sections 4 to 7, from W27 (its
electrical table, the wake-up at 0.1 mA and the step 2 us after EN) and
D-hs (its curves and the core's layout plot), and from W23, D-sink and
MG-42, not re-read.

Cost, measured with bash's `time` on this project's CI machine (8 cores,
a processor that reads as a 2.45 GHz AMD EPYC):

| run | commit | what | user CPU | core-minutes | wall |
|---|---|---|---|---|---|
| W13 | a0e56c0 (IMON built) | `.ci/run` | 3472.1 s | 57.9 | 9 min 22 s |
| W14 | bfd84a8 (before IMON) | `.ci/run`, then `signoff run signoff/scirail.toml -j 8` | 94.3 + 4211.4 s | 71.8 | 11 min 50 s |
| W17 | 53e4d71 (pass device drawn) | `.ci/run`, the machine shared (below) | 4602.7 + 35.1 s | 77.3 | 22 min 9 s |
| W18 | ae0cbb1 (W17's circuit, these documents) | `.ci/run` | 4267.9 + 31.3 s | 71.7 | 11 min 44 s |
| W19 | 0e9a9e4 (W18's circuit and layout) | `.ci/run` | 5362.3 + 38.2 s | 90.0 | 14 min 39 s |
| W20 | ecd6c8c (before the sink) | `.ci/run` | 4472.8 + 36.7 s | 75.1 | 12 min 47 s |
| W21 | d8ff22a (the sink, 20 mm pass device) | `signoff run` core, pass, and scirail with --release (not CI) | 101.7 + 143.9 + 7838.3 s | 135.4 | 20 min 34 s |
| W22 | 96e1242 (W21's circuit, these documents) | `.ci/run` | 8296.9 + 48.3 s | 139.1 | 21 min 22 s |
| W23 | 664c5f5 (the settling window) | `.ci/run` | 13836.1 + 65.1 s | 231.7 | 33 min 39 s |
| W24 | c7bc418 (W23's circuit; comments in buf.sch and scirail.toml) | `.ci/run` | 16124.9 + 73.8 s | 270.0 | 39 min 51 s |
| W25 | 1e7cc43 (the window's sink at five MDTN) | `.ci/run`, stopped on a fault's patch (window_sink_off not run) | 10240.6 + 53.3 s | 171.6 | 25 min 24 s |
| W26 | 0d88919 (W25's circuit, the fault patches regenerated) | `.ci/run` | 11200.3 + 58.7 s | 187.7 | 28 min 17 s |
| W27 | cd1acad (the hand-over sink, the window's sink at fifteen MDTN) | `.ci/run` | 9652.0 + 46.0 s | 161.6 | 23 min 48 s |

W20 and W22 are CI on clean clones of the commit before the release
sink's work and of its last circuit, on this machine the same day, each with nothing
else running: the sink, the 20 mm pass device and ea's M7/M8
raise the cost from 75.1 to 139.1 core-minutes, past the 80 of the cost
budget (ci_cost in signoff/pending). Most of it is the trim bench: its
parts at tt took 93 s each in W21 (W21's user CPU is sign-off time alone,
with the five faults, as in CI) against 46 s in LD-1 (the 20 mm device
and M7/M8 without the sink), and 12 of its 44 parts found no operating
point at -40 C and started cold, where only ss_cold and ss_hot had before
(design failures, F37, F29). W22's three tables equal W21's to the digit.

W27, CI on a clean clone of the hand-over sink with nothing else
running, cost 161.6 core-minutes; the drop from W26 was not traced, and
ci_cost stays in signoff/pending. W26, CI on a clean clone of the window
with its sink at five MDTN and nothing else running, cost 187.7
core-minutes, against W23's 231.7 and
W24's 270.0 for the window at fifteen; the drop was not traced (the same
machine, the same benches and faults, the bench wakeup now also at 0.1 mA,
four more runs), and ci_cost stays in signoff/pending. W23, CI on a clean
clone of the settling window's circuit with nothing else running, cost 231.7 core-minutes against W22's 139.1, and ci_cost
stays in signoff/pending. W24, the same circuit with nothing else running
an hour later, printed W23's three tables to the digit and cost 270.0.
Part of the rise is the machine: one trim part
at tt with the extracted core at 5c117f0, whose circuit is W22's, took
119.3 s of user CPU with nothing else running on 2026-12-26 (run WS-13),
where W21's parts took 93 s each on 2026-12-25 with eight at once, and
user time rises with the machine's load (below); W23's parts, eight at
once, took 141 s at the median (158 s on average; 6949 s for the 44,
summed from their folders' first and last file times). What the work
adds, measured side by side the same day (WS-13, schematic core,
`--samples 0`): a trim part at tt 289.4 s with the window against 258.5 s
at 5c117f0, and 258.5 s with the window's inverter fed from AUX so that
it never opens, so the window's own switching within the trim bench's
transients costs about 12 % (not traced further); and the new bench
wake_step (four runs, 184 s in W23) and fault window_sink_off (five runs,
500 s). The rest of the rise was not traced. The 12 operating-point
failures at -40 C are 10 parts starting one transient cold and ss_cold
and ss_hot starting all six cold, as before (F37, F29).

W13 and W14 ran one after the other with nothing else on the machine; W13
costs 0.81 of W14. W18, with nothing else on the machine, gave W17's
tables to the digit and costs 71.7 core-minutes, within the 80: 13.8 more
than W13. Of that, the trim bench's 44 parts took 1724 s against 1237 s in
W16 (e106fd9; summed from their part folders' first and last file times),
most of it at ss_cold and ss_hot, whose operating point is no longer found
and whose transients start cold (230 and 212 s against 35 and 30 s; design
failures, F29). W19, the same work (W18's circuit, its layout identical layer by layer;
between them documents, a variable set and never read, the PSR figure's
title), again with no other run of this project on the machine, gave the same tables and
cost 90.0 core-minutes, past the 80: the trim bench's parts took 2097 s
against W18's 1724. The cost is not held on this machine, and ci_cost
stands in signoff/pending again. W17 adds the pass device's sign-off (DRC, LVS,
extraction, LEF and passcap at four corners, about 1.5 core-minutes in its
own runs) and simulates the pass device extracted; for about its first 20
minutes two trim runs of P-2 shared the machine (load average up to 22 on
8 cores), and the user time of the same work rises with the machine's load
(W12, bfd84a8 under load, cost 92.5 core-minutes against W14's 71.8), so
W17's 77.3 is no cost figure of its own. Simulated as Magic extracts it,
with 1040 one-finger devices, the pass device made load_step five times
slower (run P-1): its fingers are grouped as the schematic's instances for
the whole regulator (design failures, F27).

## Commands

The sign-off (the main job): the xschem netlists and the drawn cells, then
the core's own sign-off (DRC, LVS, extraction, its LEF abstract, its
buffer-loop row and its planted layout fault), the pass device's (DRC, LVS,
extraction, its LEF abstract and its gate-capacitance row) and the whole
regulator's:
every bench at every corner and the mismatch samples, judged against the
specification's locked limits and the project's own rows:

    make signoff

The test command, which CI (`.ci/run`) calls: the pytest tests (trim
procedure, the layout's rule measure, RT drawn as in its schematic, the
pass device's finger grouping, the model's fit, the datasheet's table, the
TBC record's script), the layouts' measured rules (`make rules`), then the
three sign-offs; it prints
`signoff/pending` and fails on SIGNOFF FAIL or ERROR:

    make check

The drawn cells alone: `make layout` (build/layout/core.gds from
layout/core.tcl, EXTBlock added over RT by layout/extblock.py, and
build/layout/pass.gds from layout/pass.tcl, each with its LEF abstract,
build/layout/core.lef and pass.lef, from the same Magic run), `make
extract` (build/extracted/core.spice and pass.spice, Magic's netlists, and
pass_grouped.spice, the pass device's fingers grouped as its schematic's
instances by layout/fingers.py, the netlist the whole regulator simulates)
and `make rules` (LU.b and the wide-line spacing of both cells, measured
by layout/measure_rules.py). GDS, .mag, LEF and extraction output are
never committed.

While designing, one bench at one corner:

    make sim BENCH=loop CORNER=tt AT=iload=2e-2

The Verilog-A model, compiled by OpenVAF into build/models (never
committed), which every ngspice run of the sign-off loads: `make model`.
The model bench (`make sim BENCH=model`) fits it at the corner and runs it
beside the transistors.

The record of what the transient-boost capacitor contributes (load_step
at tt and ss_hot on the core's schematic, with the capacitor as designed,
uncoupled and four times larger, each on a copy in build/tbc), not run by
CI: `make tbc-record`.

The datasheet's curves and electrical table, not run by CI (doc/curves.py
needs doc/requirements.txt installed; VALUES is a sign-off run's
spec/values.csv):

    make datasheet VALUES=build/signoff/scirail/spec/values.csv

The project needs these tools on the machine: the IHP SG13G2 kit under
`$PDK_ROOT`, xschem, ngspice, Magic, netgen, OpenVAF, python3 (with NumPy
and KLayout's module), and `signoff`, the
project's sign-off command. The last line that `signoff run` prints is its
verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed stands in `signoff/pending`, the list of rows not yet met and parts
not yet built, with the reason for each.

The SPICE netlists of the leaf cells (`build/xschem/*.spice`) are generated
from the schematics by `make netlists`, and are not committed. The
operating-point hints of the small-signal decks (`benches/op_hints*.inc`) are
generated too, by `make op-hints` (benches/op_hints.py), and committed with
their generator; run it after a circuit or layout change. They name the nets
of the netlist that the sign-off simulates, the extracted core and pass
device; the
generator stops on a hinted net that the netlist lacks, and psr or loop run
with `--schematic` need hints made from the schematic.

`signoff/pending` holds a row for each item of the sign-off not yet met
(`scirail:spec:ROW`, `scirail:faults:NAME`), and, under keys with no colon,
each part not built yet and each stretch row not met, with the figure and
the run that made it.

## Files

| path | what |
|---|---|
| `xschem/` | leaf cells, one block a file: bias, core (ea, varbias, buf), pass (with the sense fingers MS), fbtrim, clamp, lshift, imon, sink (the release sink) |
| `layout/` | core.tcl (the drawn core), pass.tcl (the drawn pass device with its sense fingers), extblock.py (EXTBlock over RT), fingers.py (the extracted pass fingers grouped as the schematic's instances), measure_rules.py (LU.b and wide-line spacing) |
| `faults/` | planted faults, each a patch that the sign-off applies to a copy |
| `models/` | scirail_ldo.va, the Verilog-A model; `modelfit/` its fit from block results, `benches/model_bench.py` the model bench |
| `spice/scirail_ldo.spice` | the top level, hand-written, with the estimated wires between the blocks |
| `benches/` | ngspice decks, one per row (powerdown for the power-down's overshoot; wake_step for the step 2 us after EN; sinkdelay, the sink alone, printed and no row yet), and the trim bench (`trim_bench.py`); `op_state.sp` and `op_hints.py` make the small-signal decks' nodesets; `benches/blocks/` holds block-level decks used while designing |
| `trim/` | the trim procedure; `tests/` its pytest tests |
| `signoff/` | scirail.toml (the whole regulator), core.toml (the drawn core) and pass.toml (the drawn pass device), the locked limits of each (equal copies), crossings.toml (corner crossings, run once outside CI), the locked corner files of fbtrim, imon and sink (equal copies, for their later configurations) and the pending list |
| `doc/datasheet.md` | the datasheet, its curves (doc/*.png) drawn by doc/curves.py and its table by doc/datasheet_tables.py; `benches/datasheet/` the curves' decks |
| `doc/design_review.rst` | the review table: each design-review finding (R1 to R28) and the second review's case 1, with its failing case, severity, fix, and the test, figure and run that show it |
| `doc/tbc.md` | what the transient-boost capacitor contributes: load_step with it as designed, uncoupled and four times larger, written by doc/tbc_record.py (`make tbc-record`, not run by CI) |
| `doc/failures.md` | design failures met on the way, with cause and fix |
| `doc/attempts/` | the record files of the out-of-reach row model_worst_undershoot, one an attempt (design review R26) |
| `doc/corners.md` | the corner crossings, run once outside CI, with their figures |

## Not built yet

Bias, fbtrim, clamp, lshift, imon and the sink are not drawn, and no
floorplan of the macro joins the drawn core and pass device: the wires between the blocks
are estimated in spice/scirail_ldo.spice, each with its reason. The macro
holds no logic: EN and TRIM[3:0] come from
the lane's own registers on DVDD. The output-noise and start-up rows and
the current limit (later issues) are not built either. Each stands in
`signoff/pending` with its reason, beside the rows not met.
