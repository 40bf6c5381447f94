***
# model_worst_undershoot-3.md: attempt 3, pull-up idle doubled
***

1. Row: model_worst_undershoot (design review R11), at most 180 mV at tt.
2. Run: S-r11 (review table, section 1), as attempt 2, on top of it; iq
   at tt on the same tree.
3. Before: 246.55 mV (attempt 2).
4. Change: MDTN, MPT2's bias diode's current source, from 0.6 to 1.2 um
   wide, doubling MPT2's idle current.
5. Figure: 228.72 mV undershoot, VG dip 37.9 mV; quiescent current
   115.81 uA against the plan's 95 uA budget and the 120 uA limit.
6. Further, run S-pu (decks of their own at tt, the same step, the core
   extracted, 246.3 mV before): an ideal exponential current into VG
   reaches 163.9 mV at 10 uA idle; a source-sensed pull-up with a PMOS
   mirror of 5, 211.0 mV at best, with VOUT at 1.33 V on the release.
7. Why out of reach: from 0.1 to 20 mA the follower's Vgs rises about
   228 mV, and in 1 ns the 200 pF load gives up 100 mV before any loop
   acts; 180 mV needs about 150 uA more idle pull-up current than the
   quiescent limit allows (design failures, F17).
