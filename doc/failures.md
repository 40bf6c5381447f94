***
# failures.md: design failures, each with cause and fix
***

## 1. Runs

"Scratch": an ngspice run of the block in a scratch folder, with ideal
stand-ins (current sources, a 75k/75k divider, a fixed VREF) for the blocks
around it; not a bench of the project, not kept.

## 2. Core (ea, varbias, buf) and pass device

### 2.1 F1. The buffer let VG follow VOUT down in a load step
- Seen: scratch load step at tt, 2 to 20 mA in 10 ns, first cut of buf (a
  class-A complementary OTA, 5 uA tails, output mirrors 4:1): undershoot
  205 mV, and VG fell 120 mV during the edge instead of rising. With an ideal
  VG source in place of buf the same step gave 99 mV.
- Cause: the pass device needs its gate charge raised by Cgs times dVgs
  (about 21 pF times 120 mV, 2.5 pC) within the edge; a class-A buffer on a
  few tens of uA supplies a tenth of it, so Cgs pulls VG down with VOUT
  (design review R1 budgeted the (1 - 1/n) Cgs share only).
- Fix: a transient pull-up in buf: MPT2 (400 um, weak inversion at 17 uA
  idle) sources into VG when VOUT falls, its gate GT coupled to VOUT through
  CFT (2 pF). Undershoot at tt 144 mV in the scratch run.

### 2.2 F2. The transient pull-up took the light-load phase margin
- Seen: scratch loop runs with MPT2's gate tied straight to its bias diode:
  0.1 mA phase margin 52 deg at tt and 5 deg at ss_cold (it had been 84 deg).
- Cause: CFT and MPT2 form a second feedback path from VOUT to VG; biased
  from a high-impedance diode it acted down to 10 kHz and competed with the
  main loop where the follower's output pole is low (0.1 mA).
- Fix: the bias node GB is held by CGB (1 pF) and GT is fed from it through
  RT (20 kOhm), so the path is a high-pass above a few MHz. 0.1 mA margin
  back to 62-65 deg at all four corners (scratch).
- Tried and dropped: MPT2's bias scaled with the replica current; it mended
  0.1 mA but cut the 20 mA margin to 25 deg at ss_cold and PSR to 20 dB at
  ss_hot.

### 2.3 F3. A flipped voltage follower cannot drive VG this low
- Seen: scratch, buf with a PMOS flipped-voltage-follower output stage: VOUT
  1.47 V, VG stuck at 2.57 V.
- Cause: in a PMOS FVF the pull-up's gate sits at AUX - Vsg(pull-up), and
  the input device needs that node below its source VG by Vdsat, so VG
  cannot go below about 2.6 V, while it must reach 1.9 V and, after a
  re-enable, 0.75 V. A folded FVF oscillated (the local loop of the input
  device, the cascode and the 20 pF gate).
- Fix: dropped; see F1.

### 2.4 F4. The boosted tail starved the folded branches
- Seen: scratch wake-up at tt: AMPOUT stalled at 0.4 V for 0.8 us, VOUT
  stayed at 0 until the ramp had passed 0.8 V. Also scratch loop at 20 mA
  with the load boost M15 at 4x the replica current and M9/M10 at 1.5x: VOUT
  went to VIN (PSR 0 dB).
- Cause: a folded cascode needs each sink to carry more than the whole tail;
  the start-up boost (24 uA) and the load boost (80 uA at 20 mA) put more
  current into XA or XB than M7/M9 could sink, the NMOS cascode turned off
  and the mirror lost its reference.
- Fix: start-up sink boosts M7B/M8B (36 uA a side, switched by BOOST) and
  the K2 mirror raised to 3x, so M9/M10 sink 4.5x the replica current
  against a tail boost of 4x. Wake-up 1.2 us from enable at tt (scratch), and
  PSR at 1 MHz, 20 mA rose from 36.6 to 40.5 dB at tt.

### 2.5 F6. The trimmed output moved 1.5% with load and AUX
- Seen: the trim bench through `signoff sim signoff/scirail.toml trim --corner tt`
  (the whole regulator, 40 mismatch samples at tt): error after trim up to
  1.75% (sample 14), above the 1.5% limit; in the nominal part VOUT at 20 mA
  moved from -0.97% at AUX 3.0 V to -0.33% at AUX 3.6 V, while at 0.1 mA it
  moved 0.06%. The loop bench at tt gave a loop gain of 35 dB at 20 mA.
- Cause: with VCN at 1.07 V the folded nodes XA and XB sat at 0.17 V, so the
  load boost M9/M10 (Vgs 1.37 V at 20 mA) ran in triode and M1/M2 (4u/2u) had
  0.4 V across them: the amplifier's gain fell to about 40 dB at 20 mA, and
  its balance point, tied to AUX through the mirror gate XD, became an
  offset; in triode the boost devices' mismatch also reached the output
  (design review R8).
- Fix: VCN raised to about 1.6 V (MCN 0.5u/9u), M9/M10 made W/L 10 (40u/4u,
  160 um2) for a Vdsat of 0.35 V and a branch current of about 25 uA at
  20 mA, M1-M4 made 32 um wide and VCP set about AUX - 1.35 V (MCP 1u/2.5u),
  MNB and buf's MNTB made 26.6u/2.5u. Loop gain at tt: 72 dB at 0.1 mA and
  71 dB at 20 mA (loop bench, `signoff sim ... loop --corner tt`).
- Tried first: M9/M10 at W/L 16 (40u/2.5u): the branches then carried 65 uA
  at 20 mA and M1/M2 went into triode (XD at 0.49 V, VOUT 1.162 V).

### 2.6 F7. The weak pull-down on AMPOUT was an offset
- Seen: operating point at tt after F6: 0.23 uA more in M3 than in M5 at
  0.1 mA, and VOUT 5.7 mV higher at 20 mA than at 0.1 mA.
- Cause: the clamp's always-on pull-down RAO (8 MOhm, AMPOUT to VSS, design
  review R4) drew 0.23 uA from the amplifier output: at 0.1 mA, where the
  pair's gm is lowest, that is about 2 mV at the input.
- Fix: RAO returns to VG instead of VSS. In regulation AMPOUT lies within the
  buffer offset of VG (nA through RAO); with AUX absent, VG's own pull-down
  holds both low. VOUT 1.2003 V at 0.1 mA and 1.2001 V at 20 mA (loop bench
  operating points, tt).

### 2.7 F8. Operating points at full supplies did not converge
- Seen: the loop deck at 0.1 mA, tt: 'timestep too small' in ngspice's
  transient fallback, or an operating point in the off state (VOUT 0 V).
  After F6, the load_step and wakeup decks failed the same way at their
  operating point with EN low.
- Cause: not found to the device; the enable logic, the level-shifter latch
  and the soft start give the circuit more than one DC state, and gmin and
  source stepping did not reach the regulating one.
- Fix: the transient decks start from 0 V on every source and ramp the
  supplies in 0.5 us (their operating point is then trivial); the
  small-signal decks (loop, loop_inductor, psr) carry nodesets of the
  regulating state, released once the solution is near.

### 2.8 F9. Sequencing and trim runs stopped with 'timestep too small'
- Seen: the first whole sign-off run (2026-12-24, `signoff run
  signoff/scirail.toml -j 8`): the sequencing decks at ss_cold (IBIAS open,
  IBIAS late, VIN last in 1 us and in 100 us) and the trim bench at ff_hot
  stopped with 'timestep too small ... trouble with node ibias', about 1 us
  into the supply ramp, while the level shifters' latches and the trim tree's
  gates were switching.
- Cause: a simulator tolerance, not the circuit: the run passed the same
  point with a 1 ns largest step, and with the charge tolerance chgtol at
  1e-16 in place of 1e-14 (the nodes around IBIAS carry only gate charge).
  Gmin, reltol, maxord and a 1 pF capacitor on IBIAS did not help.
- Fix: chgtol=1e-16 in the sign-off configuration's [spice] options, for
  every run. The four sequencing decks at ss_cold then ran to their end
  (peak VOUT 1.209 to 1.216 V, scratch runs of the sign-off's decks).

### 2.9 F10. AUX arriving last lifted VOUT to VIN
- Seen: the first whole sign-off run, bench seq_aux_last: peak VOUT 1.31 V
  (ss_cold) to 1.60 V (ff_hot), above the project's bound of 1.26 V. At tt
  VG rose with AUX to 2.4 V while AMPOUT stayed near 0 V.
- Cause: the OFF logic runs on AUX, so while AUX rises ENA, BIAS_OK and
  VIN_OK rise with it and OFF stays low, and the loop is (rightly) in its
  soft start. But buf's transient pull-up MPT2 has its gate GT behind RT and
  CFT (40 ns): with AUX rising at 3.3 V/us, GT lagged AUX by some 0.13 V and
  MPT2 (weak inversion at idle) sourced mA into VG.
- Fix: MPTS holds GT at AUX while BOOST is high, that is through every soft
  start, AUX last included; MPT2 is not needed then. Peak VOUT 1.209 V (tt)
  to 1.210 V (ff_hot), `signoff sim signoff/scirail.toml seq_aux_last
  --corner tt,ss_cold,ss_hot,ff_hot`.

### 2.10 F11. Undershoot 183 mV at ss_hot
- Seen: the first whole sign-off run: load_step at ss_hot, undershoot
  182.96 mV against the 180 mV limit; VG dipped 69 mV during the 10 ns edge.
- Cause: the undershoot is the follower's Vgs step (about 125 mV at ss_hot)
  plus the VG dip; the dip is the pass device's Cgs pulling VG down with VOUT
  faster than MPT2 replaces the charge. CFT (2 pF) put only about 0.7 of the
  VOUT drop on GT against MPT2's gate capacitance.
- Attempts (scratch runs of the sign-off's ss_hot deck, undershoot / VG dip):
  CFT 3 pF with RT 13.3 kOhm 178.0 / 65.0 mV; MPT2 halved 186.4 / 72.0;
  CFT 4 pF, RT 10 kOhm 175.7 / 63.3; the same with MPT2 600 um 174.1 / 62.2;
  CFT 6 pF, RT 6.7 kOhm 172.5 / 60.8; the same with MPT2 800 um (and its
  bias diode MDT doubled, so the same 17 uA idle) 169.0 / 58.7.
- Fix: the last: CFT 6 pF, RT 6.7 kOhm (RT times CFT unchanged, so the
  high-pass corner stays near 4 MHz), MPT2 800 um, MDT 40 um. Undershoot
  169.0 mV at ss_hot, 133.6 at tt (`signoff sim signoff/scirail.toml
  load_step --corner tt,ss_cold,ss_hot,ff_hot`). The stretch row (120 mV)
  stays missed: the Vgs step alone is about 125 mV at ss_hot.

### 2.11 F12. Small-signal operating points failed after MPTS
- Seen: after F10 (buf's switch MPTS, gated by BOOST), the loop and psr decks
  failed their operating point at ss_cold (0.1 and 20 mA), with the
  hand-written nodesets of F8 and the sign-off's rshunt of 1e12; with rshunt
  1e11 in the decks ss_cold passed and tt at 20 mA failed instead. With
  MPTS's gate tied to AUX (always off) the same decks converged.
- Cause: not found to the device. MPTS gives the Newton iteration a path in
  which BOOST is high and MPT2 is off, and from the few nodesets of F8 gmin
  and source stepping did not come back to the regulating state.
- Fix: every net of the leaf cells gets a nodeset, generated by
  benches/op_hints.py from the regulating state of benches/op_state.sp (a
  20 mA transient) at tt, ss_cold and ff_hot, each hint choosing its corner's
  value by AUX; `make op-hints` writes them after a circuit change. The loop
  and psr decks then converged at all four corners and both loads (`signoff
  sim signoff/scirail.toml loop --corner tt,ss_cold,ss_hot,ff_hot`, and psr).
  The nodesets are released before the solution is taken, so the figures
  are the circuit's own.

### 2.12 F20. A re-enable lifted VOUT, then dropped it to 0 V
- Seen: wakeup case B (EN low for 0.1 us after a 20 mA burst, datasheet
  figure 5.4): at EN rising VOUT jumped from 0.30 to 0.85 V, fell to 0 V and
  only then ramped; the largest fall of VOUT after EN rising 852, 969, 862
  and 730 mV at tt, ss_cold, ss_hot, ff_hot, with 54 mA from VIN (runs A-b0,
  A-b1).
- Cause: not the ramp's reset racing the clamp's release: VRAMP was at 0 V
  some 60 ns before EN rose. BOOST was CMPB ANDed with OFFB, so it fell
  while OFF; buf's MPTS then no longer held the transient pull-up MPT2 off,
  MPT2's gate followed VOUT down through CFT, and MPT2 sourced up to 4.4 mA
  into the clamped VG. At the clamp's release that current lifted VG and
  VOUT at once, before the loop and its ramp took over.
- Fix: BOOST = CMPB (two minimum inverters); CMPB is held high while OFF,
  so MPT2 stays off through OFF. The jump is gone: VOUT falls only by the
  2 mA load draining 200 pF (10 V/us) from EN rising until the pass device
  conducts again, about 0.25 us, then rises monotonic from 0 V on the ramp
  (run A-f2, VOUT, VG, VRAMP and OFF read from the waveform). Largest fall
  403, 500, 364, 315 mV; t_settle 1.134, 1.196, 1.094, 1.079 us (run A-f1,
  limit 2); ipd at ff_hot 0.435 uA (1.020 before). The start of the ramp at
  VOUT's remaining value, which would keep the fall small, is not built.
- Side effect: seq_dvdd_absent's peak VOUT at ss_hot rose from 0.469 to
  0.616 V (run S-dv; limit 1.26 V; 0.622 V in W13 with the pass device in
  rows), the cause not traced beyond BOOST now being high while OFF.

## 3. Layout of core

### 3.1 F13. Guard rings too close to the gate ends
- Seen: a test cell of one kit-generated sg13_hv_nmos (gate contacts at the
  top only, guard ring on): the kit's DRC gave pSD.j and pSD.j1 (the ring's
  pSD 0.3 and 0.4 um from the gate's end at the bottom) and TGO.f (a
  ThickGateOx sliver under the ring), `signoff run` of a scratch
  configuration, --only drc.
- Cause: the generator spaces the ring for a gate contact at both ends; with
  none at the bottom the poly end sits at the ring. The thick-oxide marker
  grows from each device's diffusion, ring included, and leaves slivers.
- Fix: set_y_to_guard 1.2 um in every MOS of layout/core.tcl; one
  thick-oxide region (MASKHINTS_THKOX) over all device rows.

### 3.2 F14. The generator's metal2 crowded its own gate pads
- Seen: first whole core, `signoff run signoff/core.toml --only drc,lvs`:
  LVS matched, DRC gave 14 of M2.b (0.165 um between a source/drain contact's
  metal2 and the gate pad's metal2) on the narrow devices, and 24 of TV1.d
  (TopVia1 0.37 um inside TopMetal1) at the MIM top-plate vias.
- Cause: with vias on every contact, a finger of 0.5 to 2 um puts its one
  contact's metal2 pad within 0.17 um of the gate pad; the TopMetal1 strap
  was only as wide as the via array.
- Fix: fingers under 4 um take no metal2 on the contacts; a metal1 stub and
  a via below the diffusion start their risers instead. TopMetal1 and metal5
  3 um square around each top-plate via. The same run then passed DRC and
  LVS (68 devices and 14 ports).

### 3.3 F15. Measuring the wide-line rules took six minutes
- Seen: layout/measure_rules.py on the drawn core: 6 min of CPU, 350 s of
  it in the wide-line search.
- Cause: where no edge faced a wide line within the rule, the search for the
  least spacing doubled its reach up to the size of the layout; the core's
  0.4 um via pads count as wide lines on metal2 and metal3.
- Fix: the least spacing is looked for up to four times the required value
  and printed only where found. 13 s on the core, figures otherwise the same.

## 4. Benches

### 4.1 F5. A PWL of `time` inside the load's B source blew up
- Seen: scratch load step with `I=pwl(time, ...)*tanh(...)` in the B source:
  VOUT jumped to 10 V at the release edge.
- Cause: ngspice's B-source pwl of time sets no breakpoints, and the solver
  stepped over the edge.
- Fix: the step comes from a PWL voltage source (with breakpoints), and the
  B source multiplies its voltage by the tanh compliance term.

### 4.2 F16. Set-point steps inside one trim transient stalled
- Seen: the trim bench with one transient a temperature (halt with `stop
  when time`, `alter` the DC sources behind the B-source set points,
  `resume`): 'timestep too small ... trouble with node ibias', the step cut
  to 1e-19 s, at some steps and not at others (tt 27 C code 8 to 7; tt
  -40 C 0.1 to 20 mA; ss_cold 27 C AUX 3.0 to 3.6 V at 0.1 mA), and once
  with no halt at all, where a TRIM bit's 10 ns edge began inside a 100 ns
  step. The same steps from a fresh cold start mostly ran.
- Cause, as far as the runs show: the edges are functions of `time` inside B
  sources, which set no breakpoints (as F5), so a step could cross a corner;
  and in the first Newton iteration after an `alter` the B sources are
  linearised about the unaltered values, so an altered target entered with
  the last edge's full weight and the load or a supply jumped for that
  iteration. Some stalls came at the halt itself, before any set point had
  moved, the others where a step crossed an edge's start; ngspice's retries
  with smaller steps never got past. With maxord=1 the run passed, at five
  times the points.
- Fix: ngspice breakpoints (ngSpice_SetBkpt) at each edge's start and ends;
  each step in two resumes, first parking the edge (from = the present
  setting, its start 1 s away), then altering the target while its weight is
  0; the edge written into each source instead of a node of its own. tt,
  ss_cold, ss_hot, ff_hot and 4 mismatch samples at tt then ran with no
  retry.

### 4.3 F24. Resumes far from the deck's nodesets stalled
- Seen: the trim bench with its transients started from the operating point
  (the part's own state at the trim condition as nodesets in its deck, the
  steps parked and resumed as F16; run T-d1, tt): each held transient, at
  -40, 27 and 105 C, stopped at its first resume ('timestep too small ...
  trouble with node ibias', 3e-19 s) and ran only again from its start with
  a 10 ns largest step, 138 s of user CPU for the part. Halted 3 us after
  its start at AUX 3.6 V, a transient stalled at a plain resume with no set
  point altered; at AUX 3.0 and 3.3 V it ran on, and so it did at 3.6 V in a
  deck without the nodesets (run T-d2). Initial conditions in place of the
  nodesets stalled the same way (run T-d4).
- Cause, as far as the runs show: at a resume ngspice pulls the nodes toward
  their nodesets (or initial conditions) again, and a state far from them
  (the AUX-referenced nets 0.3 V away) is not reached within a step.
- Fix: no transient halts. Each trim reading starts a transient of its own
  at its code; the held readings are one transient a temperature from the
  trim condition, their steps scheduled before it starts as PWL set points
  (with breakpoints) and read after it ends, so F16's parking is no longer
  needed. The deck's nodesets are those of the code at hand (the TRIM bit
  nets swapped), one deck a code. tt, ss_cold, ss_hot, ff_hot and 40
  samples at tt then ran with no retry and no cold start (run T-f2), every
  reading within 1 uV of the halted bench's (run T-b: the four corners and
  samples 1 to 4).

## 5. Model

### 5.1 F17. Steps from light load undershoot beyond 180 mV
- Seen: the record of the model bench (design review R11) at tt: 321.6 mV
  worst, the step from 0.1 mA to 20 mA in 1 ns (run W3); the transistors on
  the same step, on the schematic, 250.94 mV (run S-r11).
- Cause: the follower's Vgs rises about 228 mV from 0.1 to 20 mA, and in
  1 ns the 200 pF load gives up 100 mV before any loop acts; only the
  transient pull-up moves VG that fast, and at 0.1 mA it idles deep in
  weak inversion.
- Attempts (run S-r11, undershoot / VG dip, each on top of the last): CGB
  26 to 75 um square, 251.12 / 57.6 mV; CFT 63 to 89 um square, 246.55 /
  54.6 mV; MDTN 0.6 to 1.2 um wide (MPT2's idle current doubled), 228.72 /
  37.9 mV, quiescent current 115.81 uA against the plan's 95 uA budget.
- Not fixed: 180 mV needs about 150 uA more idle pull-up current, beyond
  the quiescent limit of 120 uA. The row stays unmet in signoff/pending with
  its figure; the design is unchanged (the attempts were not kept).
- Model at light load (run S-m3): the model fitted at 2 and 20 mA only
  carried the 2 mA buffer and pull-up down to 0.1 mA. Fitted at 0.1 mA as
  well (Cgs 3.18 pF, Cgx 5.18 pF, buffer gm 0.284 mS, source 63.7 uA,
  pull-up time constant 249 ns), its worst falls from 321.56 to 297.98 mV.
  It stays pessimistic there: its VG dips 93 mV and turns at 4 ns, the
  transistors' 52 mV at 2.5 ns. MPT2 reaches 613 uA in the whole circuit,
  but the buffer block alone shows 160 uA of excess at a 200 mV drop: the
  replica-boosted sink takes back part of MPT2's current when AMPOUT is
  forced. Kept.
- Further attempts, decks of their own at tt on the 0.1 to 20 mA step in
  1 ns (run S-pu; undershoot, extracted core 246.3 mV):
  - an ideal current into VG, I0 (exp(D / 29.5 mV) - 1), D VOUT's
    high-passed drop: 163.9 mV at I0 10 uA, 138.5 at 30 uA, 109.7 at
    100 uA. MPT2 (HV PMOS 800/0.45 um) gives 39 mV an e-fold at 1 uA but
    58 on average from 17 to 600 uA, as it leaves weak inversion;
  - a source-sensed pull-up, an HV NMOS 200/0.45 um with its source on
    VOUT, 2.9 uA idle: with an ideal mirror of 5 into VG, 169.5 mV; with
    a PMOS mirror of 5 (diode 40 um, L 0.45 um), 211.0 mV, 10 uA more
    idle current into VG, VOUT overshooting to 1.33 V on release; its
    drain straight into GT, 222 to 225 mV.
  Not kept: none reaches 180 mV within the quiescent limit with real
  devices.

### 5.2 F18. The model stalled in the step's transient
- Seen: the model on load_step's step with the 200 pF cap_cmim load:
  'timestep too small ... trouble with node nldo#implicit_equation_0' at
  1.13 us (with an ideal 200 pF it ran); in one deck with the transistors,
  'trouble with node vref#branch' at 0.396 us.
- Cause: the gate capacitances written as C(ID) times ddt(V): OpenVAF turns
  ddt of a node voltage under a varying factor into an implicit equation,
  which together with the kit's MIM model made the step stiff; and the
  model's fast nodes set the common step for the transistors' start-up.
- Fix: the gate charge in charge form, Q(Vgs) with the capacitance a tanh
  step in Vgs between its 2 and 20 mA values (three load points since
  F17's later fit); the model and the
  transistors each in a deck of its own within the one bench run (step_m,
  step_t). The model bench then ran to its end at tt (run W3).

### 5.3 F19. The model bench stopped on the planted pull-up slip
- Seen: the fault run of pullup_gate_on_bias_model in run W4: 'model bench
  failed: excess does not decay', so the row gave no value.
- Cause: the model fitted at 0.1 mA too (F17): with MPT2's gate on GB, the
  buffer's current at 0.1 mA rises for about 30 ns after each VOUT drop
  (2 to 7 uA at 3 ns, 8 to 51 uA at 30 ns) and never shows a high-passed
  kick, and the fit took any such result as garbled.
- Fix: a result with no decaying excess is no pull-up: its time constant
  and current are 0 (pullup_tau in the fitting code, with its test); a
  result too short or not a number still fails. With the slip the model
  bench gives 374.23 mV worst at tt, 297.98 mV without (run S-mf2); the
  figures without the slip are unchanged.

## 6. Load-current monitor (IMON)

### 6.1 F21. The cascode's limiter clipped IMON below full load
- Seen: imon in a scratch deck (run S-im): IMON stopped at 14.2 uA from
  about 15 mA up, against 20 uA at 20 mA.
- Cause: the limiter MLI (128/2 um, 32 times its IB_VB reference) capped the
  sense branch at about 140 uA; at 20 mA the ten sense fingers carry
  20 mA x 10 / 1010, about 198 uA.
- Fix: MLI 320/2 um (80 times), a limit of about 400 uA, twice the 20 mA
  value as the plan asks (design review R17); IMON 35.7 uA at the limit.

### 6.2 F22. The OTA's loop lost its margin at one end of its 200:1 range
- Seen: the OTA and the cascode MC as a Miller-compensated loop, whose
  transconductance follows the sense current from 1 to 200 uA (run S-im,
  Middlebrook injection at SD): with CC alone, 33.9 deg; with a nulling
  resistor of 150 kOhm, 111 deg but a gain margin of 8.9 dB over a flat
  loop gain; with 100 kOhm, 3 pF and a tail that scaled with load, a
  crossing at 39 MHz with 56 deg and 8.3 dB.
- Cause: MC's transconductance, and with it the loop's second pole, moves
  200:1 with the load; a nulling zero placed for one end left too little
  gain margin at the other, as far as these attempts show.
- Fix: no nulling resistor; a fixed 0.25 uA tail (MT, 1/10 um) for the
  loop, CC 1 pF between GC and SD: 65.8 deg and 14.5 dB at 0.1 mA, 77.8 deg
  and 21.2 dB at 20 mA (run S-im); on the whole regulator 65.3 to 82.4 deg
  over four corners and both loads (run S-imon, locked row at least 45).

### 6.3 F23. IMON settled in 1.55 us after the load step
- Seen: with the fixed tail alone at 1.25 uA, IMON took 1.55 us to settle
  within 5 % after load_step's 2 to 20 mA step (run S-im), against the
  project's 2 us with little margin.
- Cause: the OTA slews GC over its swing with the fixed tail only.
- Fix: a second tail MTA (35/2 um) whose gate follows MD, so it carries
  I(MD) / 20 and rises with the load: the OTA slews in step with the sense
  current while the fixed 0.25 uA sets the light-load loop. Settling
  0.19 us (run S-im); 0.187 to 0.397 us over four corners on the whole
  regulator (run S-imon, ss_hot the slowest).

### 6.4 F25. IMON's gain over 40 samples: 11 % sigma, then 4.3 %
- Seen: the trim bench's IMON readings over the 40 mismatch samples at tt
  (run T-f2): gain error up to 29.60 % (sample 10), 11 of 40 above 10 %;
  sigma 8.97 % at 2 mA, 6.55 % at 10 mA, 5.2 to 5.6 % at 20 mA; the four
  corners 0.13 to 0.21 %.
- Cause: in sample 10 MS's threshold sat 11.6 mV above the pass device's at
  2 mA (read from the device at the operating point; run S-mm), where
  their area gives 1.0 mV of sigma. The kit draws an offset of L (sigma
  3 nm, not scaled by area) once per instance, besides the threshold offset
  scaled by area; at L = 0.45 um that moves the threshold by about 1 mV per
  nm, as far as these runs show. One instance of 1000 fingers against one
  of 10 carried one such draw each, and at 2 mA the sense fingers run at a
  gm/I near 27 /V, so about 4 mV gave 11 %.
- Attempts (run S-mm: the same deck at tt, 2 mA, seeds 1 to 16 of the
  sign-off's mismatch draw, gain error sigma / worst): as built 11.4 /
  29.6 %; MS as ten single-finger instances alone 11.0 / 18.9 % (7 seeds);
  the pass device in ten rows of 100 fingers and MS as ten single-finger
  instances, one a row, as the array is to be drawn, 4.30 / 10.67 %; the
  pass device in 20 rows of 50, 4.37 / 10.52 %.
- Kept: ten rows and ten single-finger sense instances (pass cell). Over
  the 40 samples (run S-mm2) 39 within 10 %, sample 10 at 10.67 % (2 mA;
  7 % at 10 mA, 6 % at 20 mA): MS's ten fingers against the rows' mean
  differ by 3.3 mV there, and the mirror adds 1.5 %. The row stays unmet in
  signoff/pending. With K = 100 the floor is MS's own area and its ten L
  draws, about 1.4 mV or 4 % sigma; twenty sense fingers (K = 50, the
  mirror 196:10) would bring it to about 3 %, a change of the plan's K
  left for the drawn pass device.
- Side effect: the buffer loop's margin at ff_hot and 20 mA fell from 72.13
  to 66.92 deg with the split (run S-bl; limit 45), the cause not traced.

### 6.5 F26. IMON's gain over 40 samples with K = 100: 10.67 %, then 7.24 % with K = 50
- Seen: with ten sense fingers (F25) the gain error over the 40 samples at
  tt stood at 10.67 % (sample 10, run S-mm2). Read from S-mm2's readings,
  the error at 2 mA has a mean of 0.65 % and a sigma of 3.47 % over those
  40 seeds (2.44 % at 10 mA, 1.96 % at 20 mA), not the 4.3 % of the 16
  seeds of run S-mm.
- Cause: MS's ten single-finger draws (threshold by area, L offset by
  instance) against the rows' mean, besides draws outside MS.
- Fix: K = 50 (commit 2172574): MS as twenty single-finger instances, two a
  row of the pass array; in imon the mirror MD:MO 196:10 units of 7/2 um,
  MLI 640/2 um, MC 20 units of 10/1 um; MCO, the tail MTA (10 uA at 20 mA)
  and CC (1 pF) kept, MC's current density and node voltages being those
  of K = 100 within 25 mV (run K-8).
- Kept: over the 40 samples (run K-11) at most 7.24 % (sample 21, at 2 mA),
  none above 10 %, 6 above 5 %; sample 10 5.26 %, though the draws after
  MS move with the added instances, so samples do not compare one to one.
  At 2 mA mean 1.19 %, sigma 3.02 % (2.18 % at 10 mA, 1.78 % at 20 mA):
  13 % less, not the 29 % of halving MS's share; by the two sigmas MS gave
  about 2.4 % with ten fingers and 1.7 % with twenty, and about 2.5 % comes
  from outside MS (the rows' ten L draws and the mirror's 1 %, not traced;
  each sigma within about 11 % from 40 samples). Trimmed VOUT error over
  the 40 samples 1.0646 % at most (sample 26; 1.0521 % in S-mm2). With
  the pass device drawn and extracted (run W17; its fingers grouped as the
  schematic's instances, F27) 8.66 % at most (sample 11), met.
- Side effect: the undershoot at ss_hot rose from 169.89 mV (W13) to
  171.70 mV (run K-5; limit 180), the cause not traced: MS's ten added
  fingers add 1 % to the gate's capacitance, and the sense branch's doubled
  share of the step goes through IMON's slower loop. IMON's phase margin
  at 0.1 mA rose from 64.95 to 73.15 deg at worst (run K-1), the RHP zero
  gm_MC / CC twice as high.

## 7. Drawn pass device

### 7.1 F27. The extracted pass device made every bench five times slower
- Seen: with the pass cell drawn and its extraction in the whole regulator,
  load_step at tt took 191 s against 40 s with the pass schematic (runs
  P-1, one after the other); CI at that rate would cost about 250
  core-minutes against its 80.
- Cause: Magic extracts the drawn array as 1040 one-finger devices (1000
  pass, 20 sense, 20 dummy fingers), each a PSP instance that ngspice
  evaluates at every step; the schematic has 40 instances (ten rows of
  100 fingers, twenty sense fingers, ten dummy pairs).
- Fix: layout/fingers.py groups the extracted fingers as the schematic's
  instances: fingers of one size on the same nets become one device of the
  schematic's ng, as many as the schematic has on those nets, their areas
  and perimeters summed on each net's side; every extracted capacitance is
  kept. scirail.toml simulates that netlist (its extracted key); the
  sign-off matches it against the schematic. signoff/pass.toml signs off
  Magic's own netlist, where the fingers stand apart.
- Kept: load_step at tt 42 s, undershoot 135.94 mV against 136.09 mV with
  the 1040 devices (run P-1). Each grouped device keeps one mismatch draw,
  as the schematic's instances do; which fingers form a group follows
  Magic's order, not the rows (no position reaches the netlist), which the
  kit's draws, having no gradient, do not see.

### 7.2 F28. The gate-capacitance bench's servo found VG at 1194 V
- Seen: passcap at ss_cold printed vg_dc_v 1194.2, vout_dc_v 0.006 and
  14.2 pF drawn, 13.9 pF schematic (run P-0), against 6.7 and 6.2 pF
  once mended (run P-3).
- Cause: the DC servo that sets VG was an unbounded gain of 1000; the
  operating point settled where VOUT sat at 0 V and VG at 1000 x 1.2 V.
  Its low-pass also read VOUT through 1 GOhm against the sign-off's 1 TOhm
  shunt, 1.2 mV low.
- Fix: the servo's output held between 0 V and AUX, its low-pass 1 MOhm
  and 1 kF; VOUT 1.2000 to 1.2002 V at the four corners.

### 7.3 F29. The trim bench starts cold at ss_cold and ss_hot
- Seen: in run W18 the trim bench's operating point from the op-hints
  nodesets failed at ss_cold and ss_hot ('Transient op failed, timestep
  too small', trouble with node ibias), so each of their transients
  started cold: 230 and 212 s for those two parts against 35 and 30 s in
  W16 (commit e106fd9); the readings are those of W17, and the bench's 44
  parts took 1724 s against 1237 s.
- Cause, as far as traced (run S-op: W18's ss_hot deck alone in ngspice at
  27 C): the operating point at the ss process and 27 C fails with the pass
  cell extracted or as schematic, and with no nodesets too; with IMON's
  K = 100 sizes (F26) it is found, and so it is with K = 50 and only MD
  (1372 um back to 693 um) or only MC (200 um back to 100 um) as before;
  ngspice's itl1, gminsteps, srcsteps, itl6 and gmin did not help.
- Not fixed: the cold start is the bench's own fallback and gives the same
  readings; CI stays within its 80 core-minutes (W18, 71.7). Tried (run
  F29-a, not kept): taking the part's state from the end of one cold
  start instead; every reading then started from an operating point and
  none cold, but the part took 195 and 197 s at ss_hot and ss_cold against
  212 and 230 s, the failed operating point itself costing most of it
  (95 s in ngspice alone, run S-op).

## 8. Release sink

Runs SK-pN: prototype decks, ngspice on the netlist of run SK-1 (tt) and
the same at the other corners, with the sink as a behavioural source or as
a SPICE subcircuit before its schematic; not benches of the project, not
kept. Runs SK-N are sign-off runs (`signoff sim`), listed in the sink's
record.

### 8.1 F30. FBT answers a release some 15 ns late
- Seen: a behavioural sink on FBT (1 S, two 1 ns poles, threshold 25 mV)
  left load_step's release overshoot at 142.16 mV at tt, the sink-less
  figure (run SK-p1): while VOUT rose 95 mV in 8.5 ns, FBT fell 4.4 mV,
  and it crossed +25 mV only 21 ns after the release's start (run SK-p2).
- Cause: the tap sits in a distributed rppd string loaded by the error
  amplifier's input pair; its response to VOUT starts only after the
  release's 10 ns edge.
- Fix: the detector reads FBF, which follows FBT through RF at DC and
  VOUT through CC on fast edges. The same behavioural sink on FBF gave
  67.0, 77.6, 77.9 and 69.4 mV (1 S and 2 ns, 1 S and 4 ns, 0.5 S and
  2 ns, 2 S and 4 ns; runs SK-p3 to SK-p6).

### 8.2 F31. A comparator sink rang and held VOUT at its regulated value
- Seen: a comparator driving a current-limited gate (v3, 35 mA peak)
  switched the sink between 0 and 30 mA every 8 to 10 ns for 300 ns,
  VOUT swinging 75 mV below and 90 mV above its value (run SK-p7); VG did
  not come down, since the amplifier saw VOUT at its regulated value on
  average.
- Cause: a sink turned fully on against the follower's low output
  impedance, with 2 to 4 ns of delay, is a relaxation oscillator.
- Fix: a proportional chain (rectifier MXD, mirrors MNY, MPZD/MPD, the
  sink as MD's mirror), its gain set so that VOUT holds some 40 mV above
  its value while the loop brings VG down: load_step's release 71.9 to
  90.6 mV over the corners (runs SK-3 to SK-6).

### 8.3 F32. The sink's threshold from a current ratio moved with its bias
- Seen: an input pair with a 2:1 mirror as the threshold read 37 mV at
  40 % of its 20 mA bias and never tripped below 70 mV at 100 % (run
  SK-p9).
- Cause: the ratio gives n UT ln 2 only in weak inversion; a bias that
  follows the load 100-fold takes the pair into strong inversion.
- Fix: the threshold as a resistor ratio, RG = 28 RF, FBF = 28/29 FBT:
  22.2 to 25.2 mV at FBT over the corners at 40 % bias (runs SK-7 to
  SK-10), bias-independent, and it follows the trim code.

### 8.4 F33. imon's sense diode as the bias failed with imon's start-up
- Seen: with MDN (imon's sense diode) as the detector's bias, the sink
  stayed off in a prototype that woke with 2 mA and stepped to 20 mA 2 us
  after EN: IMON read 0.1 mV and MDN carried no current 5 us after EN.
  The project's load_step deck (2 mA) alone showed IMON at 0.4 mV and SD
  at VOUT 4 to 5 us after EN, IMON up only between 5 and 7 us after EN,
  and with 20 mA at EN's rise 11 mV, SD at 1.206 V, 6 to 7 us after EN
  (run SK-p8).
- Cause: imon's own start-up (outside the sink); a sink biased from it
  inherits it.
- Fix: the bias from VBN_BOOST, varbias' boost diode, a port of the core
  already at the top level, held by RH and CH; no change to imon.

### 8.5 F34. The sink conducted in regulation at ff_hot
- Seen: with the tail at about 460 uA at 20 mA (ff_hot), the sink drew
  10.4 mA in regulation (run SK-p10): the pair's rest difference I1 - I2
  was 6.1 uA of 464 uA at FBF 20.7 mV below VREF_I.
- Cause: MP2's drain sits at X (0.55 V), MP1's at D1 (1.0 V); the pair's
  channel-length modulation gave MP2 the current that the threshold had
  taken from it, and X rose into MXD's conduction.
- Fix: MN2 3 % wider than MND1 (the same correction at every corner, since
  both errors scale with the tail), the tail capped by MPTL (64 x IB_VB),
  X's rest held by the replica floor MFL/MFLR/MXDR, and MNGD holding G
  low against the rest current: the sink draws 1.7 pA to 3.5 nA in
  regulation over the corners (runs SK-3 to SK-6).

### 8.6 F35. Eight-fold gain into G rang; twelve-fold rang more
- Seen: with MPD twelve times MPZD, VOUT rang between +6 and +76 mV for
  100 ns after the release at tt, the highest peak the ring's, 76.5 mV
  (run SK-p11).
- Cause: gain too high for the chain's 3 ns delay.
- Fix: MPD eight times MPZD: VOUT held between 35 and 60 mV, peak
  72.3 mV at tt (run SK-p12); 71.9 mV in load_step (run SK-3).

### 8.7 F36. The sink's divider moves VOUT up 0.31 % before trim
- Seen: with the sink in place, the trim bench at the four corners (run
  LD-5) reads VOUT at code 8 before trim 0.311 % high at tt (1.203729 V;
  code 7 reads -0.532 %, so code 8 is kept), and the held error after trim
  0.439 / 0.380 / 0.380 / 0.534 % at tt / ss_cold / ss_hot / ff_hot,
  against 0.039 to 0.057 % without the sink (W20). Over the 40 samples at
  tt: mean 0.387 %, sigma 0.110 %, worst 0.581 % (sample 22), against
  0.250 / 0.134 / 0.549 % with ea's M7/M8 resized and no sink (run LD-1).
- Cause: RF + RG (14.5 MOhm of rhigh) take about 21 nA from FBT, which
  the tap's Thevenin resistance in the string and the tree's switches turn
  into some 1.9 mV at FBT; the loop puts it on VOUT twice. It moves with
  temperature (0.27 % at -40 C, 0.43 % at 105 C, tt), since rhigh and
  rppd do not track, and breaks the string's rule that no current flows in
  the tree (design review R7).
- Not fixed: every row holds (vout_trimmed at most 1.5 %, the 40-sample
  worst under the 0.8 % of design failures F51). A threshold without a DC
  path from FBT needs an offset in the pair, which moved with the sink's
  load-scaled bias (F32); recentring the string by one Rtop tile would
  take 0.424 % off and leave -0.11 %, masking the load rather than
  removing it. Left for the drawn sink (the scirail architecture, Drawn
  blocks), listed in signoff/pending.

### 8.8 F37. The sink doubled the trim bench's time
- Seen: the trim bench's parts at tt took 90 s each with the sink (40
  samples, -j 6, run LD-5; 93 s in W21 at -j 8) against 46 s without it
  (run LD-1, -j 4), and 10 of the 40 samples (12 of 44 parts in W21)
  found no operating point at -40 C ('timestep too small' in the
  transient operating point) and started cold, 120 s each; without the
  sink none did (LD-1). The whole regulator's sign-off then cost 130.6
  core-minutes (W21, with five faults), the trim bench's parts about 4500
  s of it, against 75.1 for all of CI before the sink (W20).
- Cause: not traced. The sink's chain (rectifier MXD held just off by its
  replica floor, then gain into G) sits at high gain on nodes that move
  with every reading, which would hold ngspice's steps short; at -40 C its
  operating point does not settle from the nodesets.
- Not fixed in this issue: every row holds; the cost stands in
  signoff/pending (ci_cost), and its fix is the cost section of the noise
  and start-up issue (the trim bench's operating point, F29).

## 9. Margins at ss_hot

Runs MG-1 to MG-7 are the design at commit a6163f6 (W17's circuit), one
bench at one corner with `signoff sim signoff/scirail.toml` (bufloop with
signoff/core.toml): undershoot 170.80 mV at ss_hot (VG dip 60.57 mV) and
135.48 mV at tt, PSR at 1 MHz 32.949 and 41.736 dB, phase margin at 20 mA
56.29 deg at ss_hot, quiescent current 107.94 uA. "Scratch" here (section 1)
is the sign-off's own deck and cells of those runs, in a scratch folder,
with the netlist edited as each attempt says; MG-8 to MG-12 are such runs.

### 9.1 F40. The TBC cannot move the undershoot's minimum
- Seen: the TBC's share, the undershoot with both its plates on AMPOUT
  minus as drawn, on the extracted core (run MG-8): 0.01 mV at ss_hot
  (170.81 against 170.80 mV), 0.08 mV at tt (135.56 against 135.48); the
  plan asks at least 10 mV (design review R27).
- Cause: within the 10 ns edge AMPOUT hardly moves. At ss_hot it rises
  0.2 mV by 6 ns, 2.6 by 8 ns and 8.4 mV by 10 ns, where VOUT has its
  minimum (10.2 ns); 38 mV by 15 ns. The feedback tap does not follow VOUT
  in the edge (FB -1.5 mV at 4 ns, +8.2 mV at 10 ns while VOUT falls 170 mV:
  the string's and tree's RC, and the EA's tail rising with the replica's
  boost), and AMPOUT is the dominant pole, CC into an EA of 14 uA at 2 mA, at
  most 5 mV/ns. A gate kicked by at most about 13 mV by the minimum moves a
  device in weak or moderate inversion (about 43 mV an e-fold at 105 C) by a
  third of its idle current; to add the 0.3 mA or so of gate charge current
  that the VG dip lacks it would idle near 1 mA.
- Attempt 1 (run MG-8, scratch): the TBC moved from VBN_BOOST onto the gate
  of a new NMOS MNPU on DPS, the diode that MPO copies four times into VG,
  its gate held at VBN_BOOST through 1 MOhm. MNPU 1/10 of MNB: 170.83 mV at
  ss_hot; 1/2 of MNB: 170.99 mV, 170.92 without the coupling (share
  -0.07 mV); tt 136.01 against 136.03 mV (0.02 mV). Not kept.
- Attempt 2 (run MG-8, scratch): the TBC onto the gate of an NMOS (1/10 of
  MNB, held at VBN_BOOST through 1 MOhm) that pulls MPT2's gate GT down:
  138.60 mV at ss_hot, 141.14 without the coupling (share 2.54 mV). The
  30 mV gained is not the TBC's: the NMOS's load-scaled current sets GT
  55 mV lower at 2 mA, so MPT2 idles several times higher, F2's lever, with
  F2's cost: phase margin at 20 mA 6.5 deg at ss_hot, ss_cold out of
  regulation (VOUT 1.384 V), and at tt the loop oscillates before the step
  (VOUT 1.12 to 1.29 V). Not kept.
- Attempt 3 (run MG-8, scratch, on the 20 mm pass device of F41 with MDTN
  0.8 um): the EA made to see the edge, a 0.3 pF capacitor from VOUT to FBT:
  FB then falls 69 mV by 8 ns, but AMPOUT rises only 5.4 mV by 8 ns and
  13.2 mV by 10 ns; 154.80 mV at ss_hot, 154.83 without the coupling
  (0.03 mV), 125.54 against 125.60 mV at tt (0.07 mV). A capacitor from VOUT
  into the folded cascode's node XA (0.5 and 1 pF) drove AMPOUT down
  (-8 mV at 10 ns; 171.18 and 171.25 mV); into XB, AMPOUT +10.0 mV at 10 ns
  against +8.4 (170.73 and 170.75 mV). Not kept; the capacitor at FBT is
  the noise issue's CFF, with its own wake-up rule (design review R21).
- Not fixed: the share stays below 10 mV after three attempts; the TBC
  stays as drawn, AMPOUT to VBN_BOOST. With the kept design (F41 to F43)
  `make tbc-record` (run MG-42, doc/tbc.md, every cell as its schematic)
  gives its share as 0.15 mV at ss_hot (156.27 against 156.12 mV) and
  0.31 mV at tt (126.67 against 126.36 mV).

### 9.2 F41. The pass device at 10 mm: Vgs step and VIN feedthrough
- Seen: the undershoot at ss_hot is the follower's Vgs step plus VG's dip,
  and PSR at 1 MHz, 32.95 dB, is VIN's feedthrough through the pass device
  less the loop gain at 1 MHz (about 10 dB; VG's ripple -19.6 dB against
  VIN, in opposite phase, run MG-9).
- Cause: the pass device alone at ss_hot, VIN 1.4 V, VOUT 1.2 V (run MG-9,
  scratch): at 10 mm VG moves 149.4 mV from 2 to 20 mA, gm/gds is 11.0 at
  20 mA and gds/(gm + gmb + gds), VIN's share at VOUT with VG held, 0.073.
  15 mm: 134.3 mV, 14.4, 0.057; 20 mm: 125.9 mV, 16.7, 0.050; 30 mm:
  116.6 mV, 19.7, 0.042. A longer channel does not help (20 mm at L 0.6 um:
  137.6 mV, 15.6; at 0.8 and 1.0 um worse): Vds - Vdsat is what is short.
- Attempts (run MG-9, scratch, whole regulator): 20 mm alone, the replica
  still one finger: PSR 33.27 dB (the replica's boosts halved); 20 mm with
  the replica two fingers: undershoot 160.19 mV at ss_hot, 130.44 at tt; PSR
  35.55 and 41.91 dB; phase margin 50.4 and 53.2 deg at 20 mA (ss_hot,
  ss_cold), 62.0 and 59.1 deg at 0.1 mA. 30 mm would put the gate
  capacitance near passcap's 18 pF.
- Fix: 20 mm, twenty rows of 104 fingers (layout/pass.tcl), forty sense
  fingers, two a row, common-centroid, so K stays 50 (40 of 2040) and imon
  is unchanged; the replica M13 two fingers (K1 = 1000). Drawn (runs MG-36,
  MG-35): passcap 12.81, 12.82, 13.25 and 13.01 pF at tt, ss_cold, ss_hot
  and ff_hot (was 6.51 to 7.13); IMON 2.0037 and 20.01 uA at 2 and 20 mA.

### 9.3 F42. The buffer's pull-up sat at the edge of triode at ss_hot
- Seen: the buffer's own loop gain at ss_hot and 20 mA 11.75 dB against
  21.8 at ff_hot (run MG-7): MPO (W/L 16) at Vsg 1.60 V with VG at 2.16 V and
  AUX 3.0 V, Vsd 0.84 V, at the edge of triode; VG's impedance at 1 MHz,
  and with it Cgd's share of the ripple, rose.
- Attempts (run MG-11, scratch, on the 20 mm pass device, PSR at ss_hot):
  the load-scaled tails MNTB and MPTB doubled: 21.80 dB, the main loop's
  gain at DC 57.6 dB against 67 and its crossing at 1.72 MHz; MNTB alone
  doubled 21.67 dB; MPTB alone 35.61 dB (+0.06); MPO and DPS doubled,
  the 4:1 ratio kept, 37.21 dB (+1.66); tripled 37.45 dB; doubled with
  MNTB doubled 30.02 dB. Why a doubled MNTB costs the loop its gain was
  not traced.
- Fix: MPO W/L 32 and DPS W/L 8, the same currents: DPS's Vsg 1.29 V at
  ss_hot and 20 mA (run MG-14). No quiescent cost. PSR at ss_hot
  36.85 dB with the kept design (run MG-32).

### 9.4 F43. The pull-up for the 20 mm device's gate charge
- Seen: with the 20 mm pass device VG dips about as far (62 mV at ss_hot,
  scratch) for twice the gate charge; the undershoot 160.19 mV at ss_hot,
  against the plan's 155 mV.
- Attempts (run MG-10, scratch, ss_hot, each on the 20 mm device): MPT2
  doubled with MDT doubled, the same idle current: 159.97 mV; CFT 63 to
  77 um square: 157.40 mV; MDTN 0.6 to 0.8 um (MPT2's idle current up by
  a third): 154.83 mV, quiescent 110.69 uA (+2.75); with RT 12.7 to 19 um
  as well 154.08 mV; MDTN 0.9 um with CFT 77 um and MPO doubled: 149.53 mV,
  quiescent 112.14 uA, past the 4 uA left for this work.
- Drawn (extracted core and pass device): CFT 77 um, MDTN 0.8 um: 153.93 mV
  at ss_hot, 125.33 at tt (run MG-13); CFT 89 um: 152.40 and 123.86 mV (run
  MG-15); MDTN 0.85 um: 151.21 mV, quiescent 111.47 uA (run MG-16). CFT
  89 um square failed DRC, MIM.g, 5625 um2 at most a device (run MG-24):
  CFT 74 um square and RT 19 um, 152.66 mV (run MG-25); RT 25 um 152.34 mV
  (run MG-26), not kept, its row taller.
- Kept: MDTN 0.85 um, CFT 74 um square (8.2 pF), RT 19 um (10 kOhm), the
  high-pass corner near 1.9 MHz. Quiescent 111.47 uA (run MG-34), 3.53 uA
  of the 4 uA left. The stretch row (120 mV) stays missed: VG still dips
  53.6 mV at ss_hot.

### 9.5 F44. bufloop read 456 deg of phase margin
- Seen: the core's sign-off with the kept design (run MG-27): bufloop at
  ss_hot and 20 mA printed pm_deg 456.14 (phugf 276.14 deg), a pass that
  says nothing; the loop's phase at its 11.1 MHz crossing is -83.9 deg.
- Cause: the buffer's loop has a sharp resonance near 15 kHz (the
  replica's boosts moving AMPOUT, held only by the EA's output resistance
  since the bench grounds FBE at AC), where its phase turns by more than
  180 deg between two points; cph's unwrapping then carries a whole turn to
  the crossing.
- Fix: benches/middlebrook.inc takes the phase at the crossing into
  (-360, 0] before the margin: 96.14 deg there (run MG-28), every other
  case of loop and bufloop unchanged (its phase at the crossing already in
  that range).

### 9.6 F45. The 20 mm pass device's start-up rang when IBIAS came late
- Seen: seq_ibias_late (IBIAS arriving 5 us after the supplies, EN high,
  0.1 mA) with the 20 mm pass device: peak VOUT 1.2455 V at tt, 1.2439 at
  ss_cold, 1.2211 at ss_hot, 1.2310 at ff_hot (run MG-45; W17 1.2049 to
  1.2056, limit 1.26). VOUT jumped to 0.57 V 0.4 us after IBIAS while the
  ramp stood at 0.27 V, rang (0.86, 0.78, 1.17 V) and passed VREF_I's level
  by 45 mV at the ramp's end.
- Cause: with the start-up boosts on (BOOST high) the EA runs at its
  boosted tail while the buffer kept its 15 uA start-up tail, now against
  twice the gate capacitance; the loop rings at 0.1 mA. The pass device at
  10 mm again (its rows and the replica halved, scratch, run MG-46's deck):
  1.2067 V; MDTN, CFT and RT, or MPO and DPS, back as before: 1.2456 to
  1.2486 V, no change.
- Fix: the buffer's start-up tail boost MNS doubled, 30 uA, on only while
  BOOST is high, so no quiescent cost (scratch 1.2087 V; 1.2081 V with three
  times). Drawn: 1.2078 to 1.2147 V over the four corners, worst ss_hot
  (run MG-46).

### 9.7 F46. The model's step row no longer catches the pull-up slip
- Seen: the planted slip pullup_gate_on_bias (MPT2's gate on GB), applied
  to a copy of the kept design: the transistors' undershoot row still fails
  it, 189.28 mV at ss_hot and 184.43 at ff_hot (161.86 at tt, 147.22 at
  ss_cold; run MG-57), but the model's own step row, at tt, reads
  171.80 mV (run MG-58), under its 180 mV, where W13's design read 190.83
  (150.20 without the slip). The fault pullup_gate_on_bias_model_step is
  therefore not caught.
- Cause: at tt the 20 mm pass device's Vgs step is 103 mV against 122 mV;
  with the pull-up's gate on AUX, the pull-up dead, the transistors
  undershoot 167.29 mV at tt and the model 174.09 mV (a copy with that
  slip, run MG-59). No slip of the pull-up takes the step past 180 mV at tt.
- Not fixed here: the row and its fault are the plan's (design review
  R14); the design is not made weaker for them.

## 10. Trim error over mismatch

Runs of this section. TE-1, TE-2, TE-3: `signoff sim signoff/scirail.toml
trim --corner tt --samples 40 -j 3` in a clean tree of the commit named
(core extracted). TE-6, TE-7, TE-10: the same at a6163f6 with the core's
[[cell]] entry taken out of a copy of signoff/scirail.toml (core schematic,
pass extracted), TE-7 and TE-10 with ea's M7/M8 resized in the copy; op
hints regenerated in the copy for TE-10 (TE-6 and TE-7 ran with the
extracted core's hints and started some of their transients cold, the
bench's fallback). TE-11: `signoff sim signoff/scirail.toml trim --corner
tt` at 6fb322f (main after the margins merge; the 40 samples ran as
configured). TE-8 and TE-9: loop at tt and at ss_hot (`--at iload=1e-4,2e-2
-j 2`), wakeup and iq at tt, one corner a command, in that copy after
`signoff sim signoff/scirail.toml op_state --corner tt,ss_cold,ff_hot -j 3`
and benches/op_hints.py; TE-8 with M7/M8 at 19.2/8 um, TE-9 as built, and
the same rows at 16.8/8 um with TE-10. W20's trim folder was read, not
rerun. Means and sigmas (n - 1) over the 40 samples, read from each sample's
command.log; the error after trim is split into the trim's residual at 2 mA,
the load terms (VOUT at 0.1 and at 20 mA against 2 mA, 27 C, supplies
averaged), and the largest move with temperature and with supply.

TE-4 and TE-5 are scratch DC decks: the trim bench's own netlist (a run
folder's cells.spice and the top level) at the trim condition, code 8, read
at 0.1, 2 and 20 mA for seeds 1 to 40, with the kit's hv MOS mismatch
library copied and each draw multiplied by an instance parameter (1, or 0
for the devices under test), so that a group's mismatch goes to zero and
no other device's draw moves (the kit's own mm_ok = 0 skips the draw and
shifts every later one). Their pre-trim error equals the bench's within
0.0004 % at every seed. TE-4 on W20's netlist (ecd6c8c, core extracted)
and on TE-11's (6fb322f); TE-5 on the schematic core of a6163f6.

### 10.1 F50. The trimmed error over 40 samples rose from 0.746 % to 1.052 % with no change of its spread
- Seen: the row vout_trimmed_mismatch at 0.746 % (sample 29) in W2
  (b61c27d), 1.052 % in W13 (a0e56c0), 1.036 % in W17 and W20 (sample 26).
- Runs (error after trim: mean / sigma / worst; pre-trim error: mean /
  sigma; trim code: mean / sigma; load term at 0.1 mA: sigma; all in %):
  - TE-1, b61c27d (W2's commit): 0.338 / 0.173 / 0.746 (sample 29);
    -0.002 / 0.279; 8.08 / 0.35; 0.191.
  - TE-3, 5c2f28d (IMON and MS added, bias as before): 0.332 / 0.168 /
    0.720 (sample 29); -0.001 / 0.283; 8.03 / 0.42; 0.191.
  - TE-2, 50998c1 (BOOST = CMPB alone): 0.342 / 0.200 / 1.072 (sample 26);
    0.023 / 0.277; 8.00 / 0.39; 0.214.
  - W20, ecd6c8c (read): 0.348 / 0.192 / 1.036 (sample 26); 0.017 / 0.276;
    8.03 / 0.36; 0.213.
  - TE-11, 6fb322f: 0.353 / 0.181 / 0.802 (sample 32); -0.005 / 0.271;
    7.95 / 0.39; 0.223.
- Cause: 50998c1 took MPBB and MNBB out of bias, which the top level
  instantiates before the core. Each MOS instance draws four numbers (w, l,
  threshold, mobility) from the seed's one stream, so every draw of the core
  moved eight places and each sample got another error amplifier. Sample by
  sample, TE-2's load terms equal W20's within 0.01 % and TE-3's TE-1's
  within 0.001 %: IMON's cell, MS and the pass device's split (a0e56c0) come
  after the core and move only the draws of pass, imon and fbtrim (pre-trim
  error within 0.12 % a sample). The spread did not move (above; a sigma
  from 40 samples is known to about 11 %). Sample 26 at 1.036 % is a
  residual of -0.362 % at 2 mA (code 9 reads +0.488 %, so code 8 is kept), a
  load term of -0.591 % at 0.1 mA (2.8 sigma) and 0.08 % of temperature, all
  of one sign. TE-11 shows the same: the margins merge moved the draws again
  and the worst is 0.802 %.
- Fix: none for the shift; a sample is one draw of the whole netlist, and
  the row is judged on 40 of them. The spread itself: F51.

### 10.2 F51. The EA's fixed sinks M7/M8 carry the load term
- Seen: over the 40 samples of TE-1, TE-2, TE-3 and W20 the trim's
  residual has a sigma of 0.22 % (within half a step, 0.475 %), the load
  term 0.19 to 0.21 % at 0.1 mA and 0.12 % at 20 mA, temperature at most
  0.08 % and supply at most 0.06 %. The plan's budget gives the load
  0.15 % (scirail architecture, Budgets); its 3-sigma here is 0.64 %.
- Cause (TE-4, W20's netlist, sigma of the load term at 0.1 mA / 20 mA
  carried by each group): ea 0.214 / 0.123, with ea's mismatch at zero
  0.0015 / 0.0006 and the pre-trim sigma 0.276 to 0.039; buf, varbias,
  pass, imon, bias and clamp each at most 0.005. Within ea: M7/M8 0.205 /
  0.117 (sample 26: -0.593 to -0.004 %), M9/M10 0.066 / 0.024, M1/M2
  0.027 / 0.018, the input pair 0.010 / 0.031, M15 0.0005. At 6fb322f
  (TE-4 on TE-11's netlist) M7/M8 0.205 of 0.224. M7/M8 are 4.8/2 um,
  9.6 um2 each, about 3.2 mV of threshold sigma between them; their
  current error reaches the input through gm7 / gm of one side of the
  pair, 0.77 at 0.1 mA, 0.37 at 2 mA and 0.14 at 20 mA (nominal part, tt),
  as the replica's tail boost M15 lifts the pair from 3.6 to 10.8 and
  57 uA a side. The trim nulls the 2 mA value only: 3.2 mV x (0.77 -
  0.37) x 2 is 0.21 % of 1.20 V at 0.1 mA, as measured.
- Fix (in ea, the core: handed to the lead, not made on this branch): M7
  and M8 at 16.8/8 um, 134 um2 each, 6.19 uA as now (19.2/8 um carried
  7.09 uA and added 1.75 uA of quiescent current, TE-8). TE-5 (DC, schematic
  core): load term sigma 0.201 / 0.148 % as built, 0.079 / 0.087 % at
  16.8/8, 0.083 / 0.089 at 19.2/8, 0.118 / 0.106 at 9.6/4 um. Trim bench on
  the schematic core: as built (TE-6) 0.374 / 0.165 / 0.803 (sample 6);
  19.2/8 (TE-7) 0.257 / 0.114 / 0.521 (sample 4); 16.8/8 (TE-10) 0.249 /
  0.114 / 0.526 (sample 4), pre-trim sigma 0.288 to 0.210, load term sigma
  0.079 / 0.088, IMON's 40-sample gain 7.99 % in all three. Other rows at
  16.8/8 against as built, schematic core (TE-10, TE-9): quiescent 107.95
  against 108.00 uA; phase margin at tt 64.35 / 58.61 against 64.40 /
  58.72 deg, at ss_hot 65.39 / 57.05 against 65.44 / 57.17 deg (0.1 / 20
  mA); wake-up at tt 1.102 against 1.103 us; loop gain at 0.1 mA 3.6 dB
  (tt) and 4.9 dB (ss_hot) higher. Left after it (TE-5 at 19.2/8): M9/M10
  0.061, M7/M8 0.051, M1/M2 0.033 % at 0.1 mA; the input pair 0.068 % at
  20 mA.
- Not run at 16.8/8: the core's layout (M7/M8 are to be redrawn, 14 times
  their area on XA, XB and VBN), the extracted core, load_step, psr,
  wakeup at ss_cold, trimcurve, the other corners.

## 11. The pull-up after enable

Runs of this section, one bench at the corners named, `signoff sim
signoff/scirail.toml BENCH --corner C` (core and pass device extracted),
2026-12-26. WS-1: wake_step at 5c117f0 (the bench, no mend). WS-2: a scratch
copy of WS-1's ss_hot run folder with GT, GB, BOOST and VRAMP saved. WS-3:
scratch copies of WS-1's run folders with the window's devices written into
the extracted core as netlist lines. WS-4: wake_step with `--schematic`.
WS-5: wake_step on the first drawn window. WS-6: a scratch copy of WS-5's
ss_hot folder without the step. WS-7: wake_step, wakeup and load_step after
the switch order of F54, and WS-6's deck again. WS-8: the kept design (the
tree of 8176918, op hints regenerated): wake_step, wakeup, load_step,
powerdown, loop (0.1 and 20 mA), psr, ipd, the six sequencing benches, iq at
tt, and `signoff run signoff/core.toml`. WS-9: wakeup with `--at iload=1e-4`
at 8176918 and at 5c117f0, and wakeup at 5c117f0. WS-10: scratch copies of
WS-9's and WS-8's folders with nets saved or the alternatives of F56
written in. WS-11:
scratch copies of WS-8's wake_step folders at two supply crossings.
WS-12: faults/window_sink_off.patch applied to a copy of 8176918, wake_step
at ss_hot and ff_hot. Figures are tt / ss_cold / ss_hot / ff_hot.

### 11.1 F52. The pull-up was held off for 6 to 8 us after enable
- Seen: wake_step, the 2 to 20 mA step 2 us after EN from a discharged
  output at 2 mA: 165.99 / 151.88 / 193.81 / 189.07 mV against 180, VG
  dipping 89.1 / 86.3 / 103.1 / 98.6 mV (WS-1), where load_step's settled
  step dips 53.8 mV at ss_hot (WS-8).
- Cause: MPTS holds GT at AUX while BOOST is high (F10, F20); BOOST falls at
  1.85 us (EN at 1.005 us) while VOUT is still rising, and VOUT's last
  0.15 V couples GT to 3.10 V, above AUX (3.0 V). GT and GB then return to
  their 2.52 V only on MDTN's current against CFT, CGB and MPT2's gate:
  0.12 V/us, GT 3.004 V when the step comes (WS-2). The diode MDT can only
  pull GB up, so from above the return is slew-limited.
- Fix: a settling window in buf. While VRAMP is below about half AUX (the
  soft start and 0.9 to 1.6 us after it), MDT2 (fifteen MDT, 600 um) and
  MDTN2 (fifteen MDTN; five from F56 to F58) join GB through two switches. The
  diode then runs sixteen-fold at MDT's own density, so GB's level and MPT2's idle current
  are the same as outside the window, while GB and GT sink sixteen MDTN
  currents. At ss_hot GT is at 2.533 V 0.55 us after BOOST falls and at
  2.51 V when the step comes (WS-3, sixteen-fold). wake_step as kept: 122.43 / 106.26 / 152.36 / 146.11 mV
  (WS-8), within 0.5 mV of load_step's settled step at each corner (107.37 to
  152.94 mV); at the supply crossings 148.46 mV (ss_hot, VIN 1.6 V,
  AUX 3.6 V) and 150.21 mV (ff_hot, VIN 1.4 V, AUX 3.0 V) (WS-11). The
  planted slip window_sink_off (MSWN's gate on VSS) gives 194.04 mV at
  ss_hot and 189.29 at ff_hot (WS-12). MPTS and its BOOST gate are as they
  were: GT is still held at AUX through OFF, every soft start and AUX
  arriving last (seq_aux_last 1.2198 to 1.2287 V, WS-8).
- Other rows (WS-8, against W21): undershoot 152.94 mV at ss_hot (152.68);
  phase margin 51.93 deg at ss_hot and 20 mA (52.47), MDT2's 1.2 pF of
  gate on GB; PSR 37.06 dB (37.06); quiescent 112.57 uA (112.57);
  power-down 0.673 uA at ff_hot (0.665); wake-up 1.087 to 1.255 us (1.084
  to 1.245); core 259.9 x 217.1 um (247.7 x 201.1). In W23 (CI): bufloop
  87.16 deg (87.89 in W21), the model's undershoot error 10.95 % (11.54).
  The model is not changed: its pull-up is VOUT high-passed onto a gate at
  its bias from the first instant, which the window now makes true of the
  transistors 2 us after EN too; it is refitted from the blocks each run.

### 11.2 F53. An eight-fold window left GT high at ss_cold
- Seen: with eight-fold diode and sink, wake_step 124.95 / 130.74 / 150.48
  / 146.96 mV; at ss_cold GT stood 60 mV above its bias 2 us after EN
  (2.383 against 2.322 V) (WS-3).
- Cause: ss_cold's MDTN current is the smallest and its ramp the slowest:
  BOOST falls 1.0 us after EN there, against 0.85 us at ss_hot.
- Fix: sixteen-fold, 106.48 mV at ss_cold (WS-3). MDTN2 is three 4.25 um
  fingers at MDTN's 4 um length: fifteen 0.85 um fingers made row B the
  core's longest, 303.8 um wide (WS-5's first drawing).

### 11.3 F54. The window's switches let go in the wrong order
- Seen: wake_step at ss_hot read VOUT 1.2131 V where the step began, 9 mV
  above its settled value (WS-5). Without the step, GB fell from 2.517 to
  2.441 V and VOUT rose from 1.203 to 1.214 V as the window closed (WS-6).
- Cause: MSWP's gate was WINB, which the second inverter turns sharply,
  and MSWN's WIN, which follows the slow VRAMP: the diode let go some
  30 ns before the sink, and for that time sixteen MDTN currents pulled GB
  against MDT alone.
- Fix: two more inverters; MSWN on WN and MSWP on WP, one gate later, so
  the sink lets go first. GB now rises 26 mV for about 30 ns and VOUT dips
  3 mV as the window closes (WS-7).

### 11.4 F55. The window's inverter slowed the soft-start ramp
- Seen: wakeup's ramp 1.702 V/us at tt against 1.784 before, t_settle at
  ss_cold 1.278 against 1.245 us (WS-7, WS-9).
- Cause: MW1P and MW1N sat at the far ends of rows F and B, and VRAMP's
  new tracks to them put 91.4 fF of wiring on VRAMP against 37.0 fF
  (extracted core); the ramp's slope is its current over the capacitance
  at VRAMP.
- Fix: the window's inverters at the lane ends of their rows: 56.7 fF,
  ramp 1.742 V/us, t_settle 1.255 us at ss_cold (WS-8).

### 11.5 F56. At 0.1 mA the pull-up's turn-on lifts VOUT after the soft start
- Seen: wakeup at 0.1 mA: VOUT rises 23.4 / 19.8 / 30.5 / 32.7 mV above
  its final value and enters its 1 % band for good 1.94 / 2.23 / 1.90 /
  1.78 us after EN, against 6.4 / 0.5 / 7.2 / 7.0 mV and 1.11 / 1.38 /
  1.10 / 1.03 us before (WS-9). At 2 mA, the wakeup row's load, 6.5 / 5.8
  / 9.6 / 8.5 mV against 1.5 / 0.3 / 1.8 / 1.6 mV (WS-8, WS-9). The
  sequencing benches (0.1 mA) peak higher: seq_ibias_late 1.2410 V and
  seq_vin_last_1us 1.2403 V at ff_hot against 1.2136 and 1.2132 (WS-8,
  W21; bound 1.26 V).
- Cause: MPT2's idle current now comes on within about 0.3 us of the soft
  start's end instead of over 6 to 8 us. At 0.1 mA the buffer's tails are
  at their fixed 5 uA, so it sinks that current only with VG some 90 mV
  above AMPOUT (ss_cold: AMPOUT from 2.066 to 1.942 V, WS-10's copy of
  WS-9's folder with AMPOUT saved); the error amplifier,
  unboosted at light load, moves AMPOUT at about 0.2 V/us, and VOUT stands
  high meanwhile. Before, the same shift came over 8 us: VOUT at 0.1 mA
  drifted after wake-up at ss_cold: 1.2086 V from 10 to 11 us, where the
  kept design reads 1.2028 V (WS-9).
- Attempts (WS-10, scratch; wake_step mV, then at 0.1 mA the rise and the
  settling):
  - a replica of MPT2 (40 um, gate GT) against about a seventh of MDTN's
    current (MNR 0.5/16 um),
    gating a sixteen-MDTN sink on GT until the pull-up carries that
    fraction of its idle, then MDTN alone: 121.85 / 103.54 / 151.30 /
    146.91 mV; 33.5 / 25.7 / 43.1 / 46.6 mV, 1.74 / 2.02 / 1.66 / 1.60 us.
    With a smaller fraction (MNR 0.5/64 um) 158.48 mV at ss_hot, and at
    0.1 mA 22.9 mV and 2.25 us at ss_cold.
  - the same replica with the sink on VBN_BOOST (three MNB), so that it
    scales with load: 123.02 / 105.23 / 152.10 / 147.65 mV; 12.1 / 11.2 /
    11.8 / 12.3 mV, but the turn-on comes later and VOUT settles 2.30 us
    (tt, A) and 2.73 us (ss_cold, B) after EN.
  - the kept window with the error amplifier's start-up boosts held by it:
    at 0.1 mA 1.31 to 1.61 us, but at 2 mA wake-up 1.97 us (ss_hot) and
    2.29 us (ff_hot), past the 2 us row, as the boosts let go at the
    window's end; with the buffer's start-up tail held instead,
    seq_ibias_late 1.2281 V at the window's end (ff_hot).
- Row: wakeup_light_load, the wakeup bench at 0.1 mA, EN to VOUT within
  1.5 % of 1.20 V for good, at most 2 us: 1.900 / 2.186 / 1.870 /
  1.781 us (LW-1). The attempts above were judged on 1 % of final; those
  of section 12 on this row.
- Tried, kept in 1e7cc43 and undone in f776843 (F58): MDTN2 from fifteen
  MDTN to five (4.25 um at 4 um, one finger); MDT2
  stays fifteen MDT. The window's diode then runs at 6/16 of MDT's
  density: GT comes down from AUX within about 1 us of BOOST falling, to
  some 40 mV over its bias, MPT2 at about a third of its idle, and after
  the window MDTN alone brings GB to its bias over 1 to 2 us, so the
  buffer's offset builds at a pace the unboosted error amplifier follows.
  wakeup_light_load 1.113 / 1.320 / 1.093 / 1.036 us, VOUT peaking 5.7 /
  9.1 / 3.2 / 2.3 mV under the band's top (1.218 V), the higher of
  wake-ups A and B (LW-5). The step
  2 us after EN pays: 145.35 / 151.71 / 170.75 / 164.04 mV against 180
  (LW-5). The sequencing peaks at 0.1 mA fall to 1.2089 to 1.2336 V.

## 12. Wake-up at 0.1 mA

Runs, 2026-12-26. LW-1: wakeup with `--at iload=1e-4` at the four
corners, bench and row added to 12fad80. LW-2 to LW-4: scratch copies of
LW-1's folders and of the same commit's wakeup, wake_step, loop and iq
folders, devices written into the extracted core as netlist lines or
resized there. LW-5: the design then kept (MDTN2 five MDTN, op hints
regenerated): wakeup at 2 and 0.1 mA, wake_step, loop (0.1 and 20 mA),
psr, iq, load_step, powerdown, ipd and the six sequencing benches at the
four corners, and `signoff run signoff/core.toml`. LW-6: wakeup at 0.1 mA
and wake_step at the supply crossings (VIN 1.4 and 1.6 V, AUX 3.0 and
3.6 V). Figures are tt / ss_cold / ss_hot / ff_hot.

### 12.1 F57. A sink for the pull-up's idle current, drawn, failed
- Tried (LW-2): MNI at VG, 20 x MNRD, mirroring a replica MPR of MDT, so
  that the buffer needs no offset for MPT2's idle current. Held for good
  (MPR on GB): quiescent 127.38 uA at tt, phase margin 40.87 deg at ss_hot
  and 20 mA (GB moves with VOUT below a few MHz and the replica feeds
  that onto VG); at half, 120.69 uA and 46.16 deg; from VBNB, no replica,
  123.96 uA and still 2.076 us at ss_cold. Let go after the window (MPR
  on GC, which follows GB through MSG while the window is open, then held
  by a 1 pF CGC and charged toward AUX by 25 nA): 1.118 / 1.655 / 1.104 /
  1.088 us in scratch, the step 2 us after EN as before.
- Seen, drawn: GC rose 62 mV at the window's end (its lane beside WP's),
  2 mA wake-up 2.331 us at ff_hot and the row 2.351 to 2.713 us; the
  operating points of bufloop at tt and ss_cold and of loop at tt, 0.1 mA,
  were no longer found (gmin and source stepping failed; with a 1 GOhm
  rshunt in the deck, found).
- Not kept then: the window's sink at five MDTN (F56) met the row with no
  new node.
- Also tried (LW-3, LW-4): the window's sink at three, six and seven
  MDTN: three gave the step 2 us after EN 187.94 mV at ss_hot; six left
  VOUT 0.9 mV under the band's top at ff_hot and seven 1.1 mV over it;
  diode and sink together at seven and four MDT: 2.250 and 2.279 us at
  worst (tt); the error
  amplifier's boosts held by the window: 2 mA wake-up 2.291 us at ff_hot,
  and with the window ending earlier the step 184.21 mV at ss_hot.


## 13. The step 2 us after EN against the wake-up at 0.1 mA

Runs, 2026-12-26. LU-1: wakeup with `--at iload=1e-4` and wake_step at the
four corners, and `signoff run signoff/core.toml`, at f776843 (the
window's sink back at fifteen MDTN). HS-1: scratch copies of LU-1's
folders, devices written into the extracted core as netlist lines. HS-2:
the first drawn hand-over sink (HS let down by a diode): wakeup at 0.1 and
2 mA, wake_step, loop (0.1 and 20 mA), psr, iq, load_step, powerdown, ipd
and the six sequencing benches at the four corners, wakeup at 0.1 mA and
wake_step at the crossings. HS-3: the kept design (cd1acad's tree, op
hints regenerated), the same benches at the four corners and `signoff run
signoff/core.toml`. HS-4: wakeup at 0.1 mA and wake_step at the crossings
of VIN 1.4 and 1.6 V, AUX 3.0 and 3.6 V and -40 and 105 C with tt, ss and
ff devices (`--corner tt,ss_hot,ff_hot --at temp=-40,105`), 24 each.
HS-5: loop, psr and imonloop at the four corners with op_state lengthened
to 60 us and the op hints regenerated (not kept), and scratch copies of
its loop folder at ss_cold, 0.1 mA. Figures are tt / ss_cold / ss_hot /
ff_hot.

### 13.1 F58. Five MDTN traded the step 2 us after EN for the wake-up at 0.1 mA
- Seen: with the window's sink at five MDTN (F56), the step 2 us after EN
  read 145.35 / 151.71 / 170.75 / 164.04 mV (W26) against 122.43 /
  106.26 / 152.36 / 146.11 mV with fifteen (LU-1): at ss_hot 11.6 % past
  the stretch undershoot's 152.94 mV (load_step's settled step), and at
  ss_cold past the stretch's 120 mV where it had been under. A change
  that worsens a listed miss's figure by over a tenth is left out; the
  stretch row read load_step alone, so the sign-off did not show it.
- Cause: one knob for two needs. The step 2 us after EN needs MPT2's idle
  current on by then; at 0.1 mA the buffer (tails at 5 uA) sinks that
  current only with some 90 mV of offset, which the unboosted error
  amplifier builds over microseconds (F56). The window's sink sets when
  the idle current arrives, for both at once. Six MDTN (HS-1): the step
  139.29 / 146.99 / 166.76 / 161.43 mV and wakeup_light_load 1.113 /
  1.322 / 1.094 / 1.033 us, VOUT peaking at 1.2174 V at ff_hot, 0.6 mV
  under the band's top; met at the four corners with no margin left for
  the crossings, which were not run.
- Undone (f776843): MDTN2 fifteen MDTN again; wakeup_light_load 1.900 /
  2.186 / 1.870 / 1.781 us (LU-1), listed as failing until the fix.
- Fix: a hand-over sink at VG in buf. While the window is open, MHR (two
  MDT, gate GB) feeds the diode MHD through the switch MHS (gate WN), and
  MHI (ten MHD) sinks from VG a copy of MPT2's idle current, so the
  buffer needs no offset for it. When the window closes, CHS (1 pF) holds
  HS and the floor MHF (0.3/40 um at VBNB) lets HS down at 20 to 30 mV/us
  (HS-3, read from the waveform at tt, ss_cold, ff_hot), so MHI's current
  halves about each microsecond and the error amplifier takes MPT2's idle
  over at its own pace; HS rests at VSS, so DC and the quiescent current
  are unchanged. The window itself is as in F52, fifteen MDTN. HS-3:
  wakeup_light_load 1.119 / 1.324 / 1.098 / 1.044 us, VOUT at most 7.2 mV
  over its final value after the soft start; the step 2 us after EN
  122.18 / 107.69 / 152.59 / 145.72 mV; undershoot 152.93 mV, PSR
  37.06 dB, phase margin 51.78 deg, quiescent 112.57 uA, wake-up at 2 mA
  1.112 to 1.258 us, sequencing peaks 1.2090 to 1.2333 V. HS-4:
  wakeup_light_load 0.932 to 1.167 us and the step 98.93 to 152.59 mV,
  24 of 24 each.
- Layout: MHD and MHI at the end of row A, so HS's gates sit in the
  channel above it, where WN and WP reach only the window's inverters;
  MHS beside RT at the end of row B; HS's lane between IB_BUF's and
  IB_VB's; MHF in two 20 um halves (MHF1, MHF2), one at each row's end.
  Extracted coupling onto HS: 0.20 fF from WN, 0.16 fF from WP, 14.3 fF
  from BOOST (which moves while the window is open and HS is driven).
  Core 300.1 x 222.7 um, 66,838 um2 (58,799).
- Left: the operating points of loop, psr and imonloop at ss_cold are
  found only by ngspice's transient fallback (gmin and source stepping
  fail; HS-3, W27), where before the sink they were found directly. Not
  the hints: with op_state at 60 us, HS's hint 2 mV, the same (HS-5). In
  scratch copies of the loop deck the operating point is found directly
  with MHR or MHI taken out, and not with a 10 MOhm from HS to VSS or
  without HS's hints (HS-5). The figures are read from the transient
  fallback's state; not traced further.
- Attempts (HS-1 scratch, HS-2 drawn; the step stayed within 2.4 mV of
  LU-1's in each):
  - HS let down by a diode (0.3/10 um, HS to VSS): 1.119 / 1.325 /
    1.100 / 1.046 us drawn (HS-2), 0.931 to 1.172 us at the crossings;
    but HS was nearly floating at DC (its level set by the diode's and
    MHS's leakage), and loop's operating point at ss_cold, 0.1 mA, was
    not found; the quiescent row, read 25 to 30 us after EN, took the
    sink's slow tail (113.38 uA). With 0.3/5 um, VOUT peaked 7.9 mV over
    its final value at ss_hot against 4.3 mV.
  - floors at VBNB: one 0.3/10 um let HS down too fast, 1.433 / 1.694 /
    2.731 / 3.086 us; two in series 1.113 to 1.321 us, peaks up to 9.5 mV;
    0.15/20 um met the row, but drawn its via stubs broke M1.b; CHS at
    2 pF with 0.3/20 um lagged GB in the window, 1.966 us at ss_cold.
  - the first cut with MHR at 10 um and an ideal 25 nA pull-down: HS
    never charged in the window (0.36 uA into 1 pF from below VSS), no
    effect.
