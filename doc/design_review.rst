===========================================
design_review.rst: the review table
===========================================

1. Runs
=======

1. **W1**: the whole sign-off, ``signoff run signoff/scirail.toml -j 8``, at
   commit d248482, 2026-12-24 (four corners; trim and 40 mismatch samples
   at tt). Its spec/table.md is the README's results table.
2. **S-li**: ``signoff sim signoff/scirail.toml loop_inductor --corner tt
   --at iload=2e-2``, same commit, 2026-12-24.
3. **S-tc40**: ``signoff sim signoff/scirail.toml trimcurve --corner tt
   --samples 40``, same commit, 2026-12-24.
4. **S-trim**: ``signoff sim signoff/scirail.toml trim --corner tt``, after
   the trim bench learnt to print the error at each load (commit 79479fa),
   2026-12-24.
5. **W2**: CI (``.ci/run``, empty HOME) on a clean clone at commit b61c27d,
   2026-12-24: ``make check``, with ``signoff run signoff/core.toml -j 8``
   and ``signoff run signoff/scirail.toml -j 8``; the core drawn and
   extracted in every row. Its tables are the README's results.
6. **S-r12**: ``python3 benches/op_hints.py`` on a copy of the op_state runs
   of commit 8f52caa in which the net GT of buf was renamed GTX in the
   tt netlist (an edit of the copy), 2026-12-24.
7. **S-r11**: load_step's deck with the step from 0.1 to 20 mA in 1 ns,
   ``signoff sim`` at tt on the schematic (core's layout key left out), at
   commit 28db7b1 and with buf's sizes changed as design failures F17
   lists, 2026-12-24; iq at tt on the last of them.
8. **S-mf**: ``signoff sim signoff/scirail.toml model --corner tt`` on a
   copy of commit 00078d9 with faults/pullup_gate_on_bias.patch applied,
   the core drawn and extracted, 2026-12-24.
9. **W3**: CI (``.ci/run``, empty HOME) on a clean clone at commit
   5065f05, 2026-12-24: ``make check``, as W2, with the model bench and
   the three planted faults.
10. **S-m3**: ``signoff sim signoff/scirail.toml model --corner tt`` at
    commit 6d0d5d5 (the model fitted at 0.1, 2 and 20 mA), the core drawn
    and extracted, 2026-12-24.
11. **S-pu**: ngspice decks of their own at tt, at commit 722b7c1: the
    step from 0.1 to 20 mA in 1 ns on the extracted core and on the
    schematic, with an ideal current source, an HV NMOS sensing VOUT and a
    PMOS mirror added at VG in turn; the HV PMOS of MPT2 alone in a DC
    sweep, 2026-12-24.
12. **W4**: CI (``.ci/run``, empty HOME) on a clean clone at commit
    6d0d5d5, 2026-12-24: ``make check``, as W3; green, the model bench
    stopping in the pull-up slip's fault run (design failures, F19).
13. **S-mf2**: ``signoff sim signoff/scirail.toml model --corner tt`` on
    a copy of commit 523c344 (the fit of F19) with
    faults/pullup_gate_on_bias.patch applied, and on that commit itself,
    the core drawn and extracted, 2026-12-24.
14. **W5**: CI (``.ci/run``, empty HOME) on a clean clone at commit
    19d3ae9, 2026-12-24: ``make check``, as W3.
15. **S-m6**: ``signoff sim signoff/scirail.toml model --corner tt`` at
    commit b792c15 (the review mend of the model bench and model), and on
    a copy of it with faults/pullup_gate_on_bias.patch applied, the core
    drawn and extracted, 2026-12-24.
16. **W6**: CI (``.ci/run``, empty HOME) on a clean clone at commit
    b792c15, 2026-12-24: ``make check``, as W3.
17. **S-m7**: ``signoff sim signoff/scirail.toml model --corner tt`` at
    commit 1916e68 (the TBC decay's default kept for a kick that does not
    decay), the core drawn and extracted, 2026-12-24.
18. **W7**: CI (``.ci/run``, empty HOME) on a clean clone at commit
    1916e68, 2026-12-24: ``make check``, as W3.
19. **W8**: CI (``.ci/run``, empty HOME) on a clean clone at commit
    43c612a, 2026-12-25: ``make check``, as W3; its tables are the
    README's results.
20. **W9**: CI (``.ci/run``, empty HOME) on a clean clone at commit
    526f1b9, 2026-12-25: ``make check``, as W3.
21. **W10**: CI (``.ci/run``, empty HOME) on a clean clone at commit
    7e0e387, 2026-12-25: ``make check``, as W3.
22. **W11**: CI (``.ci/run``, empty HOME) on a clean clone at commit
    7f273e8, 2026-12-25: ``make check``, as W3.
23. **S-im**: ngspice decks of imon alone, with ideal stand-ins for the
    pass device's sense fingers, VIN, AUX and the bias, in a scratch folder,
    while imon was designed (before commit 5c2f28d), 2026-12-25.
24. **S-imon**: ``signoff sim signoff/scirail.toml`` imon, imon_step,
    imonloop (0.1 and 20 mA), the six sequencing benches and iq at tt,
    ss_cold, ss_hot and ff_hot, at commit 5c2f28d, the core drawn and
    extracted, 2026-12-25.
25. **M-1**: ``signoff sim signoff/scirail.toml model --corner tt`` at
    commit bbcb768, the core drawn and extracted, 2026-12-25.
26. **A-b0, A-b1**: ``signoff sim signoff/scirail.toml wakeup`` at tt,
    ss_cold, ss_hot and ff_hot at commit d7536b8 (the wakeup bench printing
    the VOUT fall, before the fix of design failures F20), 2026-12-25.
27. **A-f1**: the same at commit 50998c1 (BOOST = CMPB), 2026-12-25.
28. **A-f2**: the wakeup deck of ``signoff sim signoff/scirail.toml wakeup
    --corner tt`` at commit 9100def, rerun by ngspice with VG, VRAMP, OFF
    and BIAS_OK saved, 2026-12-25.
29. **C-rec**: ``make tbc-record`` at commit f57c055: load_step at tt and
    ss_hot on the core's schematic with the TBC as designed, with both
    plates on AMPOUT and with four times its area, 2026-12-25.
30. **D-all**: the benches of ``make datasheet`` (ds_load_step, ds_psr,
    ds_loop, ds_wakeup, ds_imon_step at tt; ds_trimcurve and ds_imon at
    four corners) and doc/curves.py at commit 5859a29, 2026-12-25.
31. **T-b**: ``signoff sim signoff/scirail.toml trim`` at commit 9100def
    (the trim bench before its cost cut): tt, ss_cold, ss_hot and ff_hot,
    and four mismatch samples at tt, each part timed, 2026-12-25.
32. **T-f2**: the same at commit 440c6ef (the bench cut, with IMON's
    readings): the four corners and the 40 samples at tt, 2026-12-25.
33. **S-mm**: the trim bench's ngspice deck of T-f2's sample 10, reduced
    to its 2 mA reading, at seeds 1 to 16 of the sign-off's mismatch draw,
    with the pass cell as built and split into rows (design failures,
    F25); and that sample's deck with each device's current and threshold
    saved, 2026-12-25.
34. **S-bl**: ``signoff sim signoff/core.toml bufloop --corner ff_hot``
    at commit 3c87065 (before the pass device's split) and at a0e56c0,
    2026-12-25.
35. **S-dv**: ``signoff sim signoff/scirail.toml seq_dvdd_absent
    --corner ss_hot`` at commit bbcb768 (before BOOST = CMPB) and at
    3c87065 (after it, before the pass device's split), 2026-12-25.
36. **S-mm2**: ``signoff sim signoff/scirail.toml trim --corner tt
    --samples 40`` with the pass device in ten rows (commit a0e56c0),
    2026-12-25.
37. **W12**: ``.ci/run`` (empty HOME) on a clean clone at commit bfd84a8
    (before IMON), timed for the cost comparison, 2026-12-25; its lock
    item failed on the locked files copied since (pass.limits.toml, and
    imon_phase_margin in scirail.limits.toml), so ``make check`` stopped
    after the core's sign-off, and ``signoff run signoff/scirail.toml -j
    8`` was then run and timed in the same clone: every bench and fault
    ran; its verdict FAIL on the lock item, its rows and faults open
    only where its own signoff/pending lists them.
38. **W13**: CI (``.ci/run``, empty HOME) on a clean clone at commit
    a0e56c0, 2026-12-25: ``make check``, as W3, timed.
39. **W14**: as W12, at commit bfd84a8, right after W13 on the same
    machine, with nothing else running but the two short bufloop runs of
    S-bl, 2026-12-25.
40. **W15**: CI (``.ci/run``, empty HOME) on a clean clone at commit
    69c9057 (W13's tree with the documents and signoff/pending of its
    results), 2026-12-25: green, the same tables as W13.
41. **K-1 to K-12**: twenty sense fingers (K = 50) on the schematic at
    commit 2172574 (K-12 at 3ed2a11, comments only between), ``signoff sim``
    one bench a corner: imonloop (K-1), imon (K-2), imon_step (K-3) and iq
    (K-4) at the four corners, load_step (K-5) and psr (K-6) at ss_hot, the
    six sequencing benches at the four corners (K-7), op_state at tt,
    ss_cold and ff_hot (K-8), bufloop of signoff/core.toml at the four
    corners (K-9), imon alone in ngspice with SD's sink swept to 1.2 mA at
    AUX 3.0 and 3.6 V (K-10), the trim bench at tt over the 40 samples
    (K-11, ``--samples 40``), ipd at ff_hot and ss_hot (K-12), 2026-12-25.
42. **P-0**: passcap (``signoff sim signoff/pass.toml passcap``) at the four
    corners, the pass cell drawn and as schematic, before its servo was
    bounded (design failures, F28), on the working tree before commit
    31471e8, 2026-12-25.
43. **P-1**: load_step at tt, one after the other on the working tree before
    commit 31471e8: the pass cell as schematic, extracted as Magic writes
    it (1040 devices) and with its fingers grouped (layout/fingers.py),
    each timed (design failures, F27), 2026-12-25.
44. **P-2**: load_step, psr, loop and trim at ss_hot at commit 31471e8, with
    signoff/scirail.toml (core and pass extracted) and with a copy of it
    without pass's layout key (pass as schematic, under the same top
    level), eight runs at once, 2026-12-25; the two trim runs went on from
    the ss_hot part to the 40 mismatch samples at ss_hot, which were
    stopped unfinished and are not used.
45. **P-3**: ``signoff run signoff/pass.toml -j 4`` and passcap on the
    schematic at the four corners, on the working tree of commit 31471e8,
    2026-12-25.
46. **W17**: CI (``.ci/run``, empty HOME) on a clean clone at commit
    53e4d71 (the drawn pass device), 2026-12-25: ``make check``, as W3,
    timed; for about its first 20 minutes P-2's two trim runs, which went
    on to the 40 mismatch samples at ss_hot, shared the machine (load
    average up to 22) until they were stopped, so its time is not a cost
    figure.
47. **D-pass**: ``make datasheet`` in W17's clone after W17 (its
    values.csv), with doc/curves.py from a venv holding
    doc/requirements.txt, 2026-12-25.
48. **W18**: CI (``.ci/run``, empty HOME) on a clean clone at commit
    ae0cbb1 (W17's circuit with these documents, and make's extract
    dependency), timed with nothing else on the machine, 2026-12-25: green,
    the tables of the three sign-offs identical to W17's.
49. **S-op**: W18's trim deck at ss_hot alone in ngspice at 27 C, its
    operating point with the op-hints nodesets, with none, with the pass
    cell as schematic, with IMON's netlist of commit e106fd9, with MLI, MD
    or MC alone at its K = 100 size, and with the options itl1, gminsteps,
    srcsteps, itl6 and gmin (design failures, F29), 2026-12-25.
50. **W16**: CI (``.ci/run``, empty HOME) on a clean clone at commit
    e106fd9 (before the drawn pass device), green, 59.0 core-minutes,
    2026-12-25; its trim bench's part folders read for their times (F29).
51. **F29-a**: ``signoff sim signoff/scirail.toml trim --corner
    ss_hot,ss_cold --samples 0 -j 2`` with the trim bench taking the part's
    state from a cold start where the operating point fails (a change not
    kept), on the working tree of commit 0e9a9e4, 2026-12-25.
52. **W19**: CI (``.ci/run``, empty HOME) on a clean clone at commit
    0e9a9e4, 2026-12-25: green, the three sign-offs' tables identical to
    W18's, 90.0 core-minutes (5362.3 s user, 38.2 s sys), 14 min 39 s, with
    no other run of this project on the machine (design failures, F29).
53. **W20**: CI (``.ci/run``, empty HOME) on a clean clone at commit
    ecd6c8c (before the release sink), in a scratch folder with no shared
    lock beside it (its lock check N/A: the lock's three new corner files
    came after it), timed with nothing else on the machine, 2026-12-25:
    green, the three sign-offs' tables identical to W17's, 75.1
    core-minutes (4472.8 s user, 36.7 s sys), 12 min 47 s; the cost
    against which this issue's commit is set.
54. **SK-1 to SK-34**: the release sink's runs, ``signoff sim
    signoff/scirail.toml BENCH --corner C`` one bench at one corner on the
    sink's branch (from commit a6163f6, the 10 mm pass device), listed with
    their figures in design failures, section 8, and the sink's record;
    SK-pN are scratch decks, not kept, 2026-12-25.
55. **MG-1 to MG-60**: the margins' runs at ss_hot, one bench at one
    corner (bufloop and the cells' own sign-offs with signoff/core.toml and
    signoff/pass.toml, the TBC record with ``make tbc-record``) on the
    margins' branch from a6163f6, listed in design failures, section 9,
    2026-12-25. MG-49 is load_step, MG-50 psr and MG-48 loop at the four
    corners on the kept design (commit dc8c3a3).
56. **TE-1 to TE-11**: the trim error's runs, ``signoff sim
    signoff/scirail.toml trim --corner tt --samples 40 -j 3`` at commits
    b61c27d, 50998c1, 5c2f28d and on copies of a6163f6 and 6fb322f, and
    scratch DC decks (TE-4, TE-5), listed in design failures, section 10,
    2026-12-25.
57. **LD-1**: ``signoff sim signoff/scirail.toml trim --corner tt -j 4``
    (its 40 samples) at commit 01566b2 (ea's M7/M8 at 16.8u/8u, the core
    redrawn and extracted, the 20 mm pass device, no sink), 2026-12-25.
58. **LD-2, LD-3**: loop at tt and ss_hot (0.1 and 20 mA), load_step and
    psr at ss_hot, wakeup at ss_cold, iq at tt, one corner a command, same
    commit, 2026-12-25.
59. **LD-4**: load_step and powerdown at the four corners, one corner a
    command, on a trial merge of the sink's branch at c3e72c2 into
    commit 01566b2, its op hints regenerated, 2026-12-25.
60. **LD-5**: ``signoff sim signoff/scirail.toml trim --corner
    tt,ss_cold,ss_hot,ff_hot -j 6`` at commit 6590de9 (the sink merged,
    op hints regenerated): the four corners' parts and the 40
    samples at tt read; the samples at the other three corners, which the
    corner list also started, were stopped unread, 2026-12-25.
61. **LD-6**: sinkdelay at the four corners, one corner a command, same
    tree, 2026-12-25.
62. **W21**: ``signoff run signoff/core.toml -j 8``, ``signoff run
    signoff/pass.toml -j 8`` and ``signoff run signoff/scirail.toml
    --release -j 8`` in the working tree at commit d8ff22a (the sink, the
    margins and ea's M7/M8 merged), 2026-12-25.
63. **D-sink**: ``make datasheet VALUES=build/signoff/scirail/spec/values.csv
    DATASHEET_FLAGS="-j 6"`` in the same tree after W21 (its values.csv):
    the ``ds_`` benches ran, the curves step stopped on a venv without
    KLayout's module and was repeated with ``python3 doc/curves.py`` and
    doc/datasheet_tables.py in one that has it (doc/requirements.txt over
    the system's packages), 2026-12-25.
64. **W22**: CI (``.ci/run``, empty HOME) on a clean clone at commit
    96e1242 (W21's circuit with its documents), beside the shared lock
    (lock check 2 of 2), timed with nothing else on the machine,
    2026-12-25: green, pytest 161 passed, core and pass SIGNOFF PASS, the
    whole regulator SIGNOFF OPEN (the model's record and the two listed-miss
    faults in signoff/pending), the three tables equal to W21's; 139.1
    core-minutes (8296.9 s user, 48.3 s sys), 21 min 22 s.
65. **WS-1 to WS-12**: the pull-up after enable (the finding "Undershoot
    over 180 mV when the load steps within about 5 us of enable"), one
    bench at the corners named with ``signoff sim signoff/scirail.toml``,
    from commit 5c117f0 (the bench wake_step, no mend) to 8176918 (the
    settling window), and scratch copies of their run folders; each listed
    in design failures, section 11, 2026-12-26. WS-8 is the kept design at
    the four corners: wake_step, wakeup, load_step, powerdown, loop, psr,
    ipd, the six sequencing benches, iq at tt and the core's own sign-off.
66. **WS-13**: ``signoff sim signoff/scirail.toml trim --corner tt
    --samples 0 --schematic`` side by side in clean trees of 8176918, of
    8176918 with the window's inverter fed from AUX, and of 5c117f0
    (289.4, 258.5 and 258.5 s of user CPU), then the same at 5c117f0 with
    the core and pass device extracted, with nothing else running
    (119.3 s), 2026-12-26.
67. **W23**: CI (``.ci/run``, empty HOME) on a clean clone at commit
    664c5f5 (the settling window), beside the shared lock (lock check 2 of
    2), timed with nothing else on the machine, 2026-12-26: green, pytest
    161 passed, core and pass SIGNOFF PASS, the whole regulator SIGNOFF
    OPEN (the model's record and the two listed-miss faults in
    signoff/pending); 231.7 core-minutes (13836.1 s user, 65.1 s sys),
    33 min 39 s. Its tables are the README's results.
68. **D-ws**: ``make datasheet VALUES=`` W23's spec/values.csv
    ``DATASHEET_FLAGS="-j 6"`` at 664c5f5, with doc/requirements.txt in a
    venv over the system's packages (KLayout's module), 2026-12-26.
69. **W24**: CI (``.ci/run``, empty HOME) on a clean clone at commit
    c7bc418 (W23's circuit; comments in buf.sch and scirail.toml), beside
    the shared lock, with nothing else on the machine, 2026-12-26: green,
    pytest 161 passed, core and pass SIGNOFF PASS, the whole regulator
    SIGNOFF OPEN, the three tables equal to W23's; 270.0 core-minutes
    (16124.9 s user, 73.8 s sys), 39 min 51 s.
70. **LW-1 to LW-6**: wake-up at 0.1 mA (the finding "wake-up at 0.1
    mA"), one bench at the corners named with ``signoff sim
    signoff/scirail.toml``, from commit 8d53297 (the row
    wakeup_light_load, no mend) to 1e7cc43 (the window's sink at five
    MDTN), scratch copies of their run folders, and ``signoff run
    signoff/core.toml``; each listed in design failures, section 12,
    2026-12-26. LW-5 is the design then kept (undone in f776843, design
    failures, F58) at the four corners, LW-6 its supply crossings.
71. **W25**: CI (``.ci/run``, empty HOME) on a clean clone at commit
    1e7cc43 (the window's sink at five MDTN), beside the shared lock,
    timed with nothing else on the machine, 2026-12-26: red. pytest 161
    passed, core and pass SIGNOFF PASS, every row of the whole regulator
    as in W26 (spec OPEN, the model's record), but SIGNOFF FAIL: the
    planted fault window_sink_off's patch no longer applied (its context
    held MDTN2's old line), so that fault did not run; 171.6 core-minutes
    (10240.6 s user, 53.3 s sys), 25 min 24 s.
72. **W26**: CI (``.ci/run``, empty HOME) on a clean clone at commit
    0d88919 (W25's circuit, the two fault patches regenerated), beside the
    shared lock, timed with nothing else on the machine, 2026-12-26:
    green, pytest 161 passed, core and pass SIGNOFF PASS, the whole
    regulator SIGNOFF OPEN (the model's record and the two listed-miss
    faults in signoff/pending), its three tables equal to W25's; 187.7
    core-minutes (11200.3 s user, 58.7 s sys), 28 min 17 s.
73. **LU-1**: the window's sink back at fifteen MDTN (commit f776843):
    wakeup at 0.1 mA and wake_step at the four corners, and ``signoff run
    signoff/core.toml``, 2026-12-26 (design failures, section 13).
74. **HS-1 to HS-5**: the hand-over sink (the finding "wake-up at 0.1
    mA"), scratch copies of LU-1's run folders (HS-1), the first drawn
    sink (HS-2), the kept design at the four corners with ``signoff run
    signoff/core.toml`` (HS-3, commit cd1acad's tree), at the 24
    crossings of supply, temperature and process (HS-4), and the small-
    signal decks' operating points (HS-5), one bench at a time with
    ``signoff sim signoff/scirail.toml``; each listed in design failures,
    section 13, 2026-12-26.
75. **W27**: CI (``.ci/run``, empty HOME) on a clean clone at commit
    cd1acad (the hand-over sink), beside the shared lock, timed with
    nothing else on the machine, 2026-12-26: green, pytest 161 passed,
    core and pass SIGNOFF PASS, the whole regulator SIGNOFF OPEN (the
    model's record and the two listed-miss faults in signoff/pending);
    161.6 core-minutes (9652.0 s user, 46.0 s sys), 23 min 48 s. Its tables are
    the README's results.
76. **D-hs**: ``make datasheet VALUES=`` W27's spec/values.csv
    ``DATASHEET_FLAGS="-j 6"`` at cd1acad, with doc/requirements.txt in a
    venv over the system's packages (KLayout's module), 2026-12-26.

W1, S-li, S-tc40 and S-trim are on the schematic; W2 to W15 simulate the
drawn core extracted and the other blocks from their schematics; W17 and P-2
simulate the core and the pass device extracted. From SK-1 on, the core and the pass device are extracted
in every run unless it says otherwise.

2. Findings
===========

1. Rows: the design review of the plan, findings R1 to R8 (first round),
   R9 to R13 (second round), R14 to R20 (third round) and R21 to R28
   (review 4); the second review of the plan, case 1; the findings on the
   step 2 us after enable and on wake-up at 0.1 mA. R21, R24, R25 and R28
   are open: the issues on noise and start-up (R21, R24, R28) and on the drawn blocks (R25) bring
   them.
2. Failing case: as the review gave it, by reading; its figures are the
   review's estimates, not runs.
3. Severity: high where the failing case breaks a locked row or the
   project's 1.26 V bound (more than 1.26 V on the lane's circuits), or
   lets such a row pass on a wrong measurement; medium where it uses up a
   budget's margin or makes a bench or check fail without the circuit
   failing; low otherwise.
4. Figures at every corner are in the order tt / ss_cold / ss_hot / ff_hot.
5. R10 and R11 are shown by the model bench (third issue), runs W3, S-mf,
   W5, S-mf2, S-m6, W6, S-m7, W7 and W8.

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 22 17 20 6

   * - finding
     - failing case
     - severity
     - fix, or why none
     - shown by
     - figure
     - run
   * - R1 the pass gate is not held
     - ss_hot, 2 to 20 mA in 10 ns: a class-A buffer lets VG follow VOUT
       down; undershoot 0.2 to 0.45 V, phase margin under 45 deg at 20 mA,
       PSR 24 to 29 dB
     - high
     - buf takes a load-scaled bias from the replica (mirror K5) beside its
       fixed bias; C_VG budgeted per corner; pass sized for an inversion
       coefficient of about 2 at ss_hot; then a transient pull-up MPT2 fed
       through CFT and RT (design failures, F1, F2 and F11)
     - a. load_step, every corner, VG dip and undershoot

       b. loop at 20 mA and 0.1 mA, every corner

       c. psr at 20 mA, every corner
     - a. VG dip 43.2 / 36.8 / 58.4 / 54.3 mV, undershoot 133.8 / 115.2 /
          169.4 / 162.1 mV (limit 180)

       b. phase margin at 20 mA 58.2 / 58.5 / 56.9 / 57.7 deg, crossover
          4.00 / 3.60 / 3.34 / 4.13 MHz; at 0.1 mA 63.5 / 60.9 / 64.5 / 64.0
          deg (limit 45)

       c. 41.7 / 38.7 / 32.8 / 42.3 dB at 1 MHz (limit 30)
     - W2 (extracted core; W1 on the schematic: undershoot 169.0 mV and
       PSR 32.6 dB at ss_hot)
   * - R2 wake-up slewing not budgeted
     - a 0.2 us RC soft start asks the ea to slew faster than it can:
       overshoot, and settling up to 2.2 us against 2 us
     - high
     - a linear ramp (a mirrored current into a cap_cmim) on a second +
       input of the ea, the lower winning, its slope at half the guaranteed
       slew; ea tail and buf boosted until the ramp reaches VREF
     - wakeup, every corner: ramp slope, VG slew, start-up overshoot,
       settling
     - ramp 1.41 / 1.35 / 1.52 / 1.62 V/us; VG slew 194 / 177 / 101 / 168
       V/us; overshoot 1.16 / 0.29 / 1.43 / 1.16 mV; t_settle 1.106 /
       1.171 / 1.070 / 1.107 us (limit 2); with the core extracted t_settle
       1.200 / 1.234 / 1.144 / 1.101 us
     - W1; t_settle extracted W2
   * - R3 AMPOUT floats while off; buf cannot reach low VG
     - after a 20 mA burst AMPOUT keeps about 2.4 V while VG is clamped; at
       re-enable VOUT jumps to 1.3 V or to VIN
     - high
     - the off state grounds AMPOUT as well as VG and resets the TBC node;
       buf has a complementary input, 0.4 V to AUX - 0.35 V; AMPOUT's weak
       pull-down returns to VG (design failures, F7)
     - wakeup from a re-enable 0.1 us after a 20 mA burst (case b), every
       corner
     - overshoot 1.16 / 0.30 / 1.43 / 1.16 mV; peak I(VIN) 48.6 / 53.3 /
       31.7 / 34.7 mA, the burst's own 20 mA and the charge of 200 pF
       included (no limit set)
     - W1
   * - R4 DVDD absent or IBIAS open
     - EN high with DVDD absent or IBIAS open: VG floats up and VOUT follows
       toward VIN (1.6 V); a late IBIAS finds no soft start
     - high
     - OFF (now not(ENA and BIAS_OK and VIN_OK)) drives the VG and AMPOUT
       clamps and the ramp reset; DVDD absent forces ENAB high; weak
       pull-downs on VG and AMPOUT
     - seq_dvdd_absent, seq_ibias_open, seq_ibias_late, every corner (own
       bound 1.26 V)
     - peak VOUT, worst corner: DVDD absent 0.418 V, IBIAS open 0.536 V
       (ff_hot, during the 2 us supply ramp; VOUT ends below 0.2 mV), IBIAS
       late 1.205 V
     - W1
   * - R5 an ideal load drives the off state below ground
     - with EN low an ideal current sink pulls VOUT below ground: ipd reads
       mA and wakeup never starts from a discharged output
     - medium
     - every deck has one load with compliance beside the cap_cmim,
       ``I={iload}*tanh(max(v(vout),0)/50m)``: {iload} near 1.2 V, zero at
       0 V
     - the decks as read; wakeup case a and ipd start from VOUT at 0 V; ipd
       at 105 C
     - ipd 0.85 / 0.81 / 0.69 / 1.04 uA (limit 2)
     - W1
   * - R6 the replica becomes a pass device from AUX
     - EN high, VIN absent, late or below dropout: the replica feeds VOUT
       from AUX with mA, lifting it, and the pass conducts back into VIN
     - high
     - the replica branch is current-limited to about twice its 20 mA value
     - seq_vin_last_1us and seq_vin_last_100us, every corner
     - peak VOUT 1.205 V (1 us ramp) and 1.227 V (100 us ramp, ff_hot);
       peak I(AUX) at most 0.89 and 1.49 mA; reverse I(VIN) at most 0.27 mA
     - W1
   * - R7 the trim step sat 2 % from its limit
     - the step from code 14 to 15 was 0.977 % of VOUT at mid-code: a 2.3
       sigma unit mismatch or the rppd heads' temperature coefficient breaks
       1 %
     - high
     - unit segment 0.424 % of the string (Rbot/unit = 111); every segment
       one rppd unit tile; steps in percent of VOUT at mid-code
     - a. trimcurve, every corner

       b. trimcurve, 40 mismatch samples at tt
     - a. down 6.348, up 6.305, largest step 0.949 % at every corner
          (limits 6, 6, 1)

       b. down 6.318 to 6.373 %, up 6.282 to 6.332 %, largest step 0.938
          to 0.959 % (mean 0.949, standard deviation 0.005 %; limit 1)
     - a. W1

       b. S-tc40
   * - R8 the load boost adds an untrimmed offset
     - trimmed at 2 mA, the M9/M10 boost's mismatch adds 0.4 to 0.5 % of
       VOUT at 20 mA in the worst of 40 samples, against 0.1 % budgeted
     - medium
     - M9/M10 at least 100 um2 each (160 um2 as built, design failures,
       F6); drawn as one gate with drains XA XB XA XB XA, fingers ABBAABBA,
       a dummy each end, like the input pair's cross-quad (layout/core.tcl);
       load term 0.15 % in the accuracy budget
     - a. trim, 40 mismatch samples at tt

       b. trim, the error at each load, nominal part at tt
     - a. error after trim at most 0.848 % (sample 7; limit 1.5) over 0.1
          and 20 mA, both supplies and three temperatures

       b. 0.046 % at 0.1 mA, 0.014 % at 20 mA; VOUT moves at most 0.038 %
          of 1.20 V from 0.1 to 20 mA
     - a. W1

       b. S-trim
   * - second review, case 1: VIN arriving after EN
     - EN, AUX, DVDD and IBIAS present, VIN at 0 V: the loop drives VG to
       about 3 V, and when VIN rises VOUT follows it past 1.26 V
     - high
     - clamp's VIN_OK detector (a ratioed hv inverter on AUX, gates driven
       by VIN, powered only while ENA is high); OFF = not(ENA and BIAS_OK
       and VIN_OK), so a late VIN starts like an enable
     - seq_vin_last_1us and seq_vin_last_100us (VIN from 0 V to {vdd} in 1
       and in 100 us after the other supplies and EN), every corner (own
       bound 1.26 V)
     - peak VOUT, worst corner: 1.2053 V (1 us ramp) and 1.2267 V (100 us
       ramp), both ff_hot
     - W1
   * - the step 2 us after enable (undershoot over 180 mV within about
       5 us of enable)
     - 2 to 20 mA in 10 ns, 2 us after EN from a discharged output at
       2 mA: buf's transient pull-up is still off, its gate GT at or above
       AUX after the soft start and returning on MDTN's current alone;
       undershoot 193.7 mV at ss_hot, 188.9 mV at ff_hot
     - high
     - a settling window in buf: while VRAMP is below about half AUX, a
       second bias diode MDT2 (fifteen MDT) and sink MDTN2 (fifteen
       MDTN) join GB, so GT is at its bias within about 0.6 us of the soft
       start's end; MPTS unchanged (design failures, F52 to F55)
     - a. wake_step, every corner, the project's row
       undershoot_after_enable (180 mV)

       b. the planted slip window_sink_off (MSWN's gate on VSS) against
       that row
     - a. 165.99 / 151.88 / 193.81 / 189.07 mV before, 122.18 / 107.69 /
          152.59 / 145.72 mV now

       b. 193.91 mV at ss_hot, 189.13 mV at ff_hot
     - a. WS-1, W27

       b. W27
   * - wake-up at 0.1 mA
     - 2.186 us at ss_cold; five MDTN (F56) raised the step 2 us after
       EN to 170.75 mV
     - low
     - hand-over sink at VG (F58)
     - wakeup_light_load, every corner
     - 1.119 / 1.324 / 1.098 / 1.044 us
     - LU-1, W27
   * - R9 the buffer's loop cannot be broken in the extracted core
     - buf's feedback input joined to VG inside core leaves one VG net
       after extraction: injecting at VG measures the whole VG-pass-VOUT
       path, not the buffer's loop
     - high
     - FB a port of core, labelled on metal, joined to VG in
       scirail_ldo_open beside FBT/FBE; bufloop injects between core's VG
       and FB
     - bufloop on the extracted core, every corner, 0.1 and 20 mA
       (signoff/core.toml, locked row at least 45 deg); the main loop held
       at DC only, so that AMPOUT is still at AC
     - at 0.1 mA 81.5 / 85.6 / 80.0 / 80.5 deg, at 20 mA 73.9 / 91.1 /
       87.7 / 71.8 deg (limit 45)
     - W2
   * - R10 the model leaves out the gate-charge path
     - tt, 2 to 20 mA in 10 ns: a model whose VG moves only through the
       loop reads about 26 % below the transistors' undershoot (limit 20 %)
     - high
     - the model carries Cgs between VG and VOUT and Cgd + Cgb at VG (from
       AC runs of the pass device at 0.1, 2 and 20 mA), and buf's large-signal
       source and sink with the transient pull-up driven through CFT and RT
     - the model bench, its VG dip printed beside load_step's vg_dip_mv
     - tt: undershoot 149.54 mV model against 133.81 mV transistors,
       error 11.757 % (limit 20); VG dip 40.21 mV model, 43.19 mV
       transistors (W8; 154.82 mV, 15.7 % and 46.11 mV with the model
       fitted at 2 and 20 mA only, W3)
     - W8
   * - R11 a circuit slip cannot fail the model's agreement row
     - the model is fitted from the copy whose undershoot it is compared
       with, so a slip moves both, model_undershoot passes and the fault
       entry fails
     - medium
     - the model runs the record too long for CI on transistors: worst
       undershoot over steps from 0.1, 0.5, 2 and 5 mA to 20 mA, 1 and 10
       ns edges, held to 180 mV at tt by a project row; the planted fault
       (the transient pull-up's gate left on its bias) fails that row
     - the planted fault entry and that row
     - the row unmet without the fault: 297.98 mV at tt (W8; design
       failures, F17), so the sign-off lists the fault as a miss
       (signoff/pending); with the fault 374.23 mV (W8's fault run, and
       S-mf2), while the agreement row passes at 0.59 % (S-mf2), as the
       failing case says (W3 and S-mf, with the model fitted at 2 and
       20 mA only: 321.56 and 411.01 mV, 5.60 %); the same slip fails
       the transistors' undershoot row (fault pullup_gate_on_bias, 177.25
       to 228.37 mV, three corners of four past 180 mV, W8)
     - W8, S-mf2, W3, S-mf
   * - R12 the operating-point hints miss the extracted core
     - the hints name 24 of core's inner nets by schematic path, which the
       extracted netlist names otherwise: ngspice stops, or psr and loop
       are taken off the regulating state
     - high
     - the hints regenerated from the netlist that is simulated (make
       op-hints after every change of the layout script); the generator
       stops on a hinted node that the netlist lacks
     - a. psr and loop on the extracted core, every corner, vout_dc_v and
          boost_dc_v printed

       b. the generator on a netlist that lacks a hinted net
     - a. vout_dc_v 1.2001 / 1.2000 / 1.2000 / 1.2002 V (psr), 1.2003 /
          1.2002 / 1.2004 / 1.2007 V (loop, 0.1 mA); boost_dc_v at most
          0.2 uV: every deck in its regulating state

       b. stopped: "hinted nets missing from the simulated netlist:
          xcore.xbuf.gt", no hints written
     - a. W2

       b. S-r12
   * - R13 RT has no place in the layout plan
     - RT (rppd, 6.7 kOhm) sets buf's high-pass: left out, LVS fails; drawn
       by Magic, DRC fails; a wrong length passes LVS unseen
     - high
     - RT in the layout table, straight, bar 0, with EXTBlock added to the
       GDS by the layout step; its extracted w and l compared with the
       schematic's in the layout's own test
     - core's drc and lvs, and the layout's own test of RT
       (tests/test_layout.py)
     - DRC no violation; LVS 68 devices and 14 ports match; RT extracted
       w 0.5 um, l 12.7 um, as its schematic; the test fails on a copy of
       the netlist with l 13.2 um (an edit of a copy, commit ef4b3de)
     - W2

   * - R14 the model's planted slip can fail no row
     - model_worst_undershoot is 297.98 mV against 180 mV without any
       slip, so the pull-up slip (374.23 mV) cannot be counted as caught
     - medium
     - the record row keeps its limit, gets out_of_reach with the records
       of S-r11 and S-pu (design failures, F17) and stays printed as
       unmet; a second project row, model_step_undershoot, holds the
       model's undershoot on load_step's step (2 to 20 mA, 10 ns) to
       180 mV at tt, with a second entry of the same slip against it
     - the row model_step_undershoot and the fault entry
       pullup_gate_on_bias_model_step
     - model_step_undershoot 149.87 mV at tt without the slip (limit 180;
       149.74 mV in M-1); with it 192.79 mV, the transistors 187.89 mV: the
       fault is caught; model_worst_undershoot 298.41 mV, printed unmet with
       its four out_of_reach records
     - W13, M-1
   * - R15 the TBC does nothing measurable
     - load_step on the schematic: undershoot at ss_hot 169.01 mV as drawn,
       169.20 mV with both TBC plates on AMPOUT, 168.92 mV at four times its
       area
     - low
     - recorded by ``make tbc-record`` (What the transient-boost capacitor
       contributes, section 2); the datasheet says what the TBC contributes
       (section 4.6); making it count belongs with the stretch rows
     - the record: load_step at tt and ss_hot on the core's schematic,
       TBC as designed, both plates on AMPOUT, four times its area (m=4)
     - undershoot tt 134.57 / 134.77 / 134.45 mV, ss_hot 170.46 / 170.52 /
       170.27 mV; release overshoot tt 140.16 / 145.59 / 136.44 mV, ss_hot
       157.14 / 159.22 / 155.68 mV; VG dip within 0.15 mV; settling after
       the release tt 0.233 / 0.181 / 0.053 us, ss_hot 0.284 / 0.224 /
       0.074 us
     - C-rec
   * - R16 one sense finger cannot meet the IMON gain row over 40 samples
     - one finger's threshold sigma of 3.3 mV gives IMON a sigma of about
       8 % at 2 mA; all 40 samples within 10 % has a chance near 1e-4
     - high
     - MS is twenty fingers of the pass unit (K = 50) in the pass cell,
       drain SD, two a row of the drawn array, common-centroid; a 196:10
       PMOS mirror gives ILOAD / 1000 at the pin (design failures, F25 and
       F26: K = 100 left 10.67 %)
     - the trim bench's IMON readings (2 mA at trim, 10 mA at 27 C, 0.1 and
       20 mA held): row imon_gain at every corner, imon_gain_mismatch over
       the 40 samples at tt
     - imon_gain 0.160 to 0.240 % (limit 10); over the 40 samples at most
       8.66 % (sample 11), met, with the pass device drawn and extracted
       (W17); 7.24 % on its schematic (K-11); with K = 100 10.67 % (S-mm2),
       as first built 29.60 % (T-f2)
     - W17, K-11, T-f2, S-mm, S-mm2
   * - R17 the sense branch is a path from AUX into VOUT and the IMON pin
     - seq_vin_last_100us at ff_hot: below about 1.25 V of VIN the loop
       drives VG toward AUX, MC opens and MS carries mA from AUX into VOUT;
       a 1:1 mirror takes the IMON pin to AUX
     - high
     - the OTA's PMOS input reaches 0.9 V; MC's current limited to about
       twice its 20 mA value, 400 uA with K = 100, 800 uA with K = 50
       (design failures, F21, F26; run K-10); every sequencing bench prints
       the peak IMON pin voltage
     - the rows seq_*_imon (peak IMON pin voltage, at most 1.0 V) in the
       six sequencing benches, every corner
     - peak IMON pin voltage at most 7.31 mV over the six benches and four
       corners (seq_aux_last, ff_hot; limit 1.0 V); seq_vin_last_100us
       peak VOUT 1.227 V at ff_hot, as before IMON; ipd at 105 C at most
       0.435 uA (ff_hot), IMON's OTA and MC off
     - W17
   * - R18 the IMON rows break a cost budget that already fails
     - 40 new mismatch runs for the gain row would add about 15
       core-minutes to a run of 72 to 91
     - medium
     - the trim bench reads IMON at points that it already settles, with
       one 10 mA reading added at 27 C; its own work cut to 43 % of its user CPU (2917 s to 1265 s over its 44 parts, every
       VOUT reading within 1 uV, runs T-b and T-f2); the
       pin's compliance at four corners only (bench imon)
     - the README's cost: CI on a clean clone at the old commit and the
       new one, one after the other on one machine
     - W13 (IMON built) 57.9 core-minutes, W14 (bfd84a8, before IMON) 71.8,
       one after the other on one machine: 0.81, within the 80; the
       trim bench's 44 parts 1217 s against 2729 s
     - W13, W14 (W12 under load: 92.5)
   * - R19 the drawn pass device's dropout row cannot fail
     - with VG at AUX - 0.35 V the pass device is deep in triode; no drawn
       strap changes its drop with capacitance-only extraction
     - medium
     - the pass device's row is its effective gate capacitance at 20 mA,
       at most 18 pF (the buffer's budget)
     - that row (pass_gate_capacitance, bench passcap: the gate driven
       alone, VOUT held at 1.2 V at DC, C_eff = Im(Y) / omega at 12 MHz,
       three times the loop's crossing) in signoff/pass.toml on the
       extracted pass device, every corner
     - 6.51 / 6.69 / 7.13 / 6.58 pF at tt / ss_cold / ss_hot / ff_hot
       (limit 18); the schematic 6.05 to 6.65 pF (P-3)
     - W17, P-3
   * - R20 sensing VOUT at the array's centre moves the regulation point
     - a strap from the array's centre to the VOUT pin carries the load
       outside the loop: 2 to 4 mV low at 20 mA
     - medium
     - the divider's tap stays at the VOUT pin on a sense line of its own,
       as in today's top level (spice/scirail_ldo.spice); only MS's source
       joins the array
     - trim's held error at 20 mA with the pass device extracted, ss_hot
     - 0.0105 % at ss_hot drawn and as schematic (P-2); over the corners
       at 20 mA at most 0.0183 % (ff_hot), at any load 0.057 % (W17;
       limit 1.5 %), against the 0.45 % of the failing case
     - W17, P-2
   * - R21 CFF puts a slow pole into the reference path
     - with CFF at a 300 kHz corner, wake-up near 4.7 us against 2 us
     - high
     - open: CFF is not built; the noise issue brings it, with its time
       constant at most 0.1 us or joined after the ramp
     - the wakeup row and the trim bench with CFF in place
     - none yet (signoff/pending, output_noise)
     - none
   * - R22 the sink's detector loses its bias during the release
     - ss_hot, 20 to 2 mA: a detector biased from the load-scaled mirror
       slews in 12 to 20 ns, after the peak
     - high
     - the detector's bias from VBN_BOOST held by RH and CH (about
       1.4 us), expanded and capped; the detector reads FBF, FBT through
       RF at DC and VOUT through CC on fast edges, since FBT lags VOUT by
       about 15 ns (design failures, F30, F33); threshold RG = 28 RF
     - a. release_overshoot (load_step's release), every corner

       b. the sink alone at 40 % bias, 20 mV over its threshold (bench
          sinkdelay, no row yet)
     - a. 67.15 / 64.90 / 85.94 / 68.45 mV (limit 100), against 142.13 /
          132.73 / 158.19 / 163.80 mV without the sink (W20)

       b. 4.04 / 3.47 / 7.36 / 5.26 ns against the 5 ns target, missed at
          ss_hot and ff_hot (signoff/pending, sink_delay)
     - a. W21, W20

       b. LD-6
   * - R23 the lane's power-down is a release, with the sink held off
     - tt, wake-up B: EN falls as the burst ends and VOUT reaches 1.32 V
     - high
     - while OFF, OFFB drives the sink's gate to AUX (MPO) and cuts its
       driver MD (MNSW): VOUT discharged, no AUX current
     - a. powerdown_overshoot (bench powerdown), every corner

       b. ipd at 105 C

       c. VOUT under 10 mV after EN falls
     - a. 67.21 / 64.96 / 85.98 / 68.52 mV (limit 100)

       b. at most 0.665 uA (ff_hot; limit 2), 0.447 uA with the sink on
          the 10 mm pass device (SK-25): the rise is the 20 mm device's

       c. 38 / 46 / 52 / 37 ns
     - a. W21

       b. W21, SK-25

       c. W21
   * - R24 a fall row read from EN's rise cannot be met on a re-enable
     - every corner, wake-up B: VOUT still 0.33 to 0.51 V and falling at
       EN's rise
     - medium
     - VOUT discharged while OFF (R23), so B starts from 0 V; the three
       start-up rows are open (the noise and start-up issue)
     - wakeup's vout_fall_b at tt and ss_cold
     - 65.9 and 88.8 mV with the sink (412.6 mV at tt without); the rows
       themselves not built (signoff/pending, startup_rows)
     - SK-23, SK-24, SK-32
   * - R25 two drawn blocks' planned rows cannot be spoiled by a drawing
     - extraction carries capacitance only; LVS holds sizes to 1 %
     - medium
     - open: fbtrim, imon and sink are not drawn yet; the drawn-blocks
       issue brings their rows (phase lag to FBT, the IMON loop, the
       sink's delay) and the tile test
     - none yet
     - none (signoff/pending, fbtrim_layout, imon_layout, sink_layout)
     - none
   * - R26 the out-of-reach records are prose, read as paths
     - the whole run at ecd6c8c printed "there is no file" for each record
     - medium
     - the three attempts as files, doc/attempts/model_worst_undershoot-1.md
       to -3.md, named in out_of_reach
     - the whole run's line for the row, and a --release run
     - "model_worst_undershoot is unmet and recorded as out of reach" with
       the three files; the --release run ends SIGNOFF FAIL, not OPEN, on
       the listed-miss fault pullup_gate_on_bias_model_step (design
       failures, F46), its spec group OPEN
     - W21 (W20 before: "there is no file")
   * - R27 the TBC carries 0.2 mV of the undershoot
     - ss_hot, load_step: 169.01 / 169.20 / 168.92 mV with the TBC as
       drawn, shorted and four times larger
     - medium
     - none kept after three attempts (design failures, F40): AMPOUT
       rises 8 to 13 mV by VOUT's minimum, so no gate it couples onto moves
       the current; the undershoot was brought to 152.68 mV at ss_hot by
       the 20 mm pass device and the pull-up instead (F41 to F43)
     - make tbc-record at tt and ss_hot
     - share 0.15 mV at ss_hot, 0.31 mV at tt, against 10 mV (signoff/
       pending, tbc_share)
     - MG-42, MG-8
   * - R28 the output noise has no row
     - .noise at 20 mA: 161 to 224 uVrms
     - medium
     - open: the noise issue brings the deck, the row and CFF
     - none yet
     - none (signoff/pending, output_noise)
     - none

3. The loop by injection and by a broken loop
=============================================

The specification says why both are run: an inductor in the feedback path
misrepresents the loading at the break point, and with a follower pass
device, whose output both drives and loads the loop, that can overstate
margin. Both at tt and 20 mA, between FBT and FBE:

.. list-table::
   :header-rows: 1

   * - method
     - phase margin
     - crossover
     - loop gain at 10 Hz
     - run
   * - Middlebrook voltage and current injection (loop)
     - 59.1 deg
     - 4.17 MHz
     - 71.2 dB
     - W1
   * - loop broken with a 1 kH inductor, 1 F to the AC source
       (loop_inductor)
     - 65.0 deg
     - 4.29 MHz
     - 69.4 dB
     - S-li

The broken loop reads 5.9 deg more margin than the injection; the sign-off
row uses the injection.
