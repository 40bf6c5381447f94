***
# model_worst_undershoot-1.md: attempt 1, CGB enlarged
***

1. Row: model_worst_undershoot (design review R11), at most 180 mV at tt.
2. Run: S-r11 (review table, section 1): load_step's deck with the step
   from 0.1 to 20 mA in 1 ns, `signoff sim` at tt on the schematic, at
   commit 28db7b1 with buf's sizes changed as below.
3. Before: the transistors 250.94 mV on that step.
4. Change: CGB, the cap_cmim that holds MPT2's bias node GB, from 26 to
   75 um square, so that GT alone moves at high frequency.
5. Figure: 251.12 mV undershoot, VG dip 57.6 mV. No gain: GB already held.
6. Analysis: design failures, F17.
