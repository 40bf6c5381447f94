***
# model_worst_undershoot-2.md: attempt 2, CFT enlarged
***

1. Row: model_worst_undershoot (design review R11), at most 180 mV at tt.
2. Run: S-r11 (review table, section 1), as attempt 1, on top of it.
3. Before: 251.12 mV (attempt 1).
4. Change: CFT, the cap_cmim from VOUT onto MPT2's gate GT, from 63 to
   89 um square, coupling more of VOUT's drop onto the transient pull-up.
5. Figure: 246.55 mV undershoot, VG dip 54.6 mV.
6. Analysis: design failures, F17.
