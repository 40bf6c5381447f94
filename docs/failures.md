# Design failures

Each failure met while designing scirail, with its cause and its fix. Runs
named "scratch" were ngspice runs of the block in a scratch folder, with ideal
stand-ins (current sources, a 75k/75k divider, a fixed VREF) for the blocks
around it; they are not benches of the project and are not kept.

## Core (ea, varbias, buf) and pass device

### F1. The buffer let VG follow VOUT down in a load step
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

### F2. The transient pull-up took the light-load phase margin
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

### F3. A flipped voltage follower cannot drive VG this low
- Seen: scratch, buf with a PMOS flipped-voltage-follower output stage: VOUT
  1.47 V, VG stuck at 2.57 V.
- Cause: in a PMOS FVF the pull-up's gate sits at AUX - Vsg(pull-up), and
  the input device needs that node below its source VG by Vdsat, so VG
  cannot go below about 2.6 V, while it must reach 1.9 V and, after a
  re-enable, 0.75 V. A folded FVF oscillated (the local loop of the input
  device, the cascode and the 20 pF gate).
- Fix: dropped; see F1.

### F4. The boosted tail starved the folded branches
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

## Benches

### F5. A PWL of `time` inside the load's B source blew up
- Seen: scratch load step with `I=pwl(time, ...)*tanh(...)` in the B source:
  VOUT jumped to 10 V at the release edge.
- Cause: ngspice's B-source pwl of time sets no breakpoints, and the solver
  stepped over the edge.
- Fix: the step comes from a PWL voltage source (with breakpoints), and the
  B source multiplies its voltage by the tanh compliance term.
