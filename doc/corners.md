***
# corners.md: corner crossings, their runs and figures
***

## 1. Crossings

Ranges (the specification): VIN 1.4 to 1.6 V, AUX 3.0 to 3.6 V, DVDD 1.08 to
1.32 V, -40 to 105 C, load 0.1 to 20 mA. Locked corners (the locked limits):
tt, ss_cold, ss_hot, ff_hot. X1 to X6: signoff/crossings.toml, which includes
nothing locked and holds no row. Each crossing differs from one locked corner,
its twin, in as few conditions as the issue's wording allows, and reads
against the twin's column, run at the same commit.

| name | MOS | res | cap | hbt | temp, C | VIN, V | AUX, V | DVDD, V | twin | what differs, and why |
|---|---|---|---|---|---:|---:|---:|---:|---|---|
| X1 | ss | bcs | bcs | wcs | -40 | 1.4 | 3.0 | 1.08 | ss_cold | passives: slow and cold at the lowest supplies is ss_cold itself, whose passives are wcs; X1 takes the other passives, so it is also the cold case of MOS ss with res and cap bcs |
| X2 | ff | bcs | bcs | bcs | 105 | 1.4 | 3.0 | 1.08 | ff_hot | supplies: fast and hot at the lowest supplies; passives as ff_hot |
| X3 | ss | bcs | bcs | wcs | 105 | 1.4 | 3.0 | 1.08 | ss_hot | res: MOS ss with res and cap bcs, hot at the lowest supplies, where ss_hot is already the worst corner for undershoot and PSR; low rppd shortens the RT CFT high-pass of the buffer's transient pull-up |
| X4 | ff | wcs | wcs | bcs | 105 | 1.6 | 3.6 | 1.32 | ff_hot | res and cap: MOS ff with res and cap wcs; the fastest devices against the largest soft-start, compensation and load capacitors and the highest rppd (feedback pole) |
| X5 | tt | wcs | wcs | wcs | 27 | 1.5 | 3.3 | 1.2 | tt | res and cap wcs at the typical point: the passives alone |
| X6 | tt | bcs | bcs | bcs | 27 | 1.5 | 3.3 | 1.2 | tt | res and cap bcs at the typical point: the passives alone |

hbt changes nothing (no bipolar device): set as in the twin, at X5 and X6
with the passives. cap wcs is 1.1 and bcs 0.9 times the typical cap_cmim; res
wcs is the high sheet resistance (rppd 286, rhigh 1700 Ohm/sq), bcs the low
(234, 1020).

## 2. Runs and figures

### 2.1 Runs

All on 2026-12-24, on the schematics (`make netlists`; nothing drawn or
extracted). The two commits named here differ in signoff/crossings.toml
alone; the circuit is the same.

- **C.BENCH.Xn**: `signoff sim signoff/crossings.toml BENCH --corner Xn -j 1
  --out build/signoff/cross/BENCH_Xn`, and for loop and bufloop
  **C.BENCH.Xn.I** with `--at iload=I` (I = 1e-4 or 2e-2) and `--out
  build/signoff/cross/BENCH_Xn_iload_I`; n = 1 to 6. BENCH load_step, psr,
  wakeup, loop, bufloop at commit ffedfa8; seq_vin_last_1us and
  seq_vin_last_100us at commit 1db2310.
- **L.BENCH.K**: the same benches at the locked corner K, for the twin
  columns: `signoff sim signoff/scirail.toml BENCH --corner K -j 1 --out
  build/signoff/locked/BENCH_K` (loop with `--at iload=I` as above), and for
  bufloop `signoff sim signoff/core.toml bufloop --corner K --at iload=I -j 1
  --out build/signoff/locked/bufloop_K_iload_I`; at commit ffedfa8, the two
  seq_vin_last benches at 1db2310. Every figure of these runs that the
  project's review table (Review table, runs W1) also gives agrees with it to
  its printed digits: undershoot, VG dip, phase margins and crossovers, PSR,
  wake-up time, ramp slope, VG slew, start-up overshoot, peak I(VIN), and
  the seq_vin_last peaks, peak I(AUX) and reverse I(VIN).
- **B.DECK.K**: a block deck of benches/blocks/ run with ngspice directly, as
  its comments say, at corner or crossing K, at commit ffedfa8 (clamp_sequence at
  1db2310), one ngspice each, in an empty scratch folder $SCRATCH, from the
  repository root:

      export REPO=$PWD FB_ROOT=$PWD FB_MOS=mos_M FB_RES=res_R FB_TEMP=T FB_VAUX=A FB_SEED=1
      envsubst '$PDK_ROOT $REPO $FB_ROOT $FB_MOS $FB_RES $FB_TEMP $FB_VAUX $FB_SEED' \
        < benches/blocks/DECK.sp \
        | sed -e 's/\(cornerMOS[lh]v.lib\) mos_tt$/\1 mos_M/' \
              -e 's/cornerRES.lib res_typ$/cornerRES.lib res_R/' \
              -e 's/cornerCAP.lib cap_typ$/cornerCAP.lib cap_C/' \
              -e 's/^\.param vdd=1.5 vaux=3.3 vdvdd=1.2$/.param vdd=V vaux=A vdvdd=D/' \
              -e 's/^\.temp 27$/.temp T/' > $SCRATCH/DECK.sp
      cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit $SCRATCH/
      cd $SCRATCH && PDK=ihp-sg13g2 ngspice -b DECK.sp

  with M, R, C, T, V, A, D the MOS, res and cap corners, temperature and
  supplies of K from section 1 (tt: res and cap typ). Only the corner lines
  change; each deck keeps its own options (no rshunt, no chgtol). DECK
  bias_tran, clamp_tran, lshift_tran, fbtrim_codes, fbtrim_ac at all ten
  corners; clamp_sequence at tt, ff_hot and X2 only.
- **S.trip** (scratch, not a bench of the project): the VIN_OK trip of the
  clamp alone, the instance xs of clamp_tran (ENA and BIAS_OK high, a DC
  sweep of VIN from 0.6 to 1.8 V in 2 mV, trip where OFF crosses AUX/2), at a
  MOS corner, temperature and AUX; with MNV's length 8 um (as drawn) or, in a
  scratch copy of the clamp netlist outside the repository, 9, 9.5 or 10 um.
- **S.pass** (scratch): the generated decks of L.psr.K and C.psr.Xn run again
  with the pass device's operating point printed (gm, gds, VDS, VDSsat).

All 143 runs C, L and B finished: the 54 runs C and 36 runs L with signoff's
status 0, the 53 runs B with ngspice's status 0, each printing every figure
of its deck. The logs of load_step (every corner) and of one bufloop run hold
OSDI warnings 'V(i1,c) voltage is greater than specified by
vmax' on two rppd tiles of fbtrim, during the supply ramp or gmin stepping,
at the locked corners as at the crossings; they were not pursued.

### 2.2 The whole regulator

Columns X1 to X6 come from the runs C, the locked corners' columns from the
runs L, each by its bench, crossing and load.

#### 2.2.1 load_step (runs C.load_step.Xn, L.load_step.K)

| figure | limit | X1 | X2 | X3 | X4 | X5 | X6 | tt | ss_cold | ss_hot | ff_hot |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| undershoot, mV | at most 180 | 116.12 | 165.36 | 169.56 | 161.29 | 133.65 | 133.42 | 133.57 | 116.03 | 169.01 | 160.95 |
| VG dip, mV |  | 40.251 | 56.706 | 59.073 | 50.504 | 41.896 | 44.742 | 43.28 | 37.651 | 58.693 | 53.609 |
| overshoot at the release, mV |  | 134.7 | 151.2 | 156.54 | 155.66 | 138.04 | 140.66 | 139.25 | 132.32 | 156.47 | 159.09 |
| settling after the step, us |  | 0.069899 | 0.13697 | 0.13611 | 0.13666 | 0.082608 | 0.11499 | 0.077481 | 0.082043 | 0.15917 | 0.13263 |

#### 2.2.2 psr (runs C.psr.Xn, L.psr.K)

| figure | limit | X1 | X2 | X3 | X4 | X5 | X6 | tt | ss_cold | ss_hot | ff_hot |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| PSR at 1 MHz, dB | at least 30 | 39.796 | 34.038 | 33.042 | 40.864 | 40.808 | 42.124 | 41.44 | 38.461 | 32.641 | 42.181 |
| PSR at 100 kHz, dB |  | 60.418 | 54.359 | 53.479 | 61.458 | 61.385 | 62.676 | 62.007 | 59.122 | 53.077 | 62.742 |
| VOUT at the operating point, V |  | 1.2 | 1.2 | 1.2 | 1.2002 | 1.2001 | 1.2001 | 1.2001 | 1.2 | 1.2 | 1.2002 |

#### 2.2.3 loop at 0.1 mA (runs C.loop.Xn.1e-4, L.loop.K.1e-4)

| figure | limit | X1 | X2 | X3 | X4 | X5 | X6 | tt | ss_cold | ss_hot | ff_hot |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| phase margin, deg | at least 45 | 61.662 | 65.95 | 66.4 | 65.73 | 65.033 | 64.399 | 64.728 | 62.303 | 65.843 | 65.13 |
| crossover, MHz |  | 0.6501 | 0.5343 | 0.5146 | 0.4424 | 0.4994 | 0.6112 | 0.5499 | 0.5306 | 0.5121 | 0.5408 |
| gain margin, dB |  | 18.804 | 18.231 | 18.507 | 19.353 | 19.454 | 18.503 | 19.002 | 19.736 | 18.213 | 18.375 |
| loop gain at 10 Hz, dB |  | 85.813 | 69.855 | 73.765 | 71.568 | 73.304 | 71.689 | 72.667 | 81.462 | 74.848 | 69.614 |

#### 2.2.4 loop at 20 mA (runs C.loop.Xn.2e-2, L.loop.K.2e-2)

| figure | limit | X1 | X2 | X3 | X4 | X5 | X6 | tt | ss_cold | ss_hot | ff_hot |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| phase margin, deg | at least 45 | 57.327 | 59.014 | 60.205 | 60.914 | 60.121 | 57.899 | 59.111 | 59.7 | 57.779 | 58.676 |
| crossover, MHz |  | 4.526 | 3.936 | 3.52 | 3.568 | 3.81 | 4.608 | 4.171 | 3.738 | 3.478 | 4.315 |
| gain margin, dB |  | 12.996 | 13.042 | 13.295 | 14.374 | 14.28 | 13.273 | 13.8 | 14.034 | 12.77 | 13.38 |
| loop gain at 10 Hz, dB |  | 70.946 | 68.248 | 66.349 | 70.063 | 71.226 | 71.156 | 71.2 | 71.077 | 66.658 | 69.884 |

#### 2.2.5 wakeup (runs C.wakeup.Xn, L.wakeup.K)

| figure | limit | X1 | X2 | X3 | X4 | X5 | X6 | tt | ss_cold | ss_hot | ff_hot |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| EN to VOUT within 1 %, us | at most 2 | 0.97176 | 1.0728 | 1.0748 | 1.3081 | 1.202 | 1.0078 | 1.106 | 1.1712 | 1.0697 | 1.107 |
| from 0 V (a), us |  | 0.97176 | 1.0728 | 1.0748 | 1.3081 | 1.202 | 1.0078 | 1.106 | 1.1712 | 1.0697 | 1.107 |
| re-enable (b), us |  | 0.95124 | 1.0196 | 1.044 | 1.2266 | 1.1799 | 0.98055 | 1.0816 | 1.156 | 1.0394 | 1.0166 |
| soft-start slope, V/us |  | 1.7141 | 1.448 | 1.5363 | 1.3336 | 1.2806 | 1.5933 | 1.4117 | 1.3546 | 1.5232 | 1.6183 |
| overshoot (a), mV |  | 1.4518 | 1.2566 | 1.4097 | 1.1862 | 1.0955 | 1.1611 | 1.1625 | 0.28792 | 1.4294 | 1.1617 |

#### 2.2.6 bufloop at 0.1 mA (runs C.bufloop.Xn.1e-4, L.bufloop.K.1e-4)

| figure | limit | X1 | X2 | X3 | X4 | X5 | X6 | tt | ss_cold | ss_hot | ff_hot |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| phase margin, deg | at least 45 | 97.693 | 90.108 | 90.067 | 89.319 | 90.356 | 91.481 | 90.814 | 94.907 | 90.118 | 90.141 |
| crossover, MHz |  | 7.332 | 6.074 | 6.011 | 6.056 | 6.981 | 7.212 | 7.087 | 7.108 | 5.997 | 6.248 |
| loop gain at 10 Hz, dB |  | 35.189 | 33.529 | 35.477 | 33.208 | 36.385 | 36.331 | 36.36 | 35.233 | 35.547 | 33.06 |

#### 2.2.7 bufloop at 20 mA (runs C.bufloop.Xn.2e-2, L.bufloop.K.2e-2)

| figure | limit | X1 | X2 | X3 | X4 | X5 | X6 | tt | ss_cold | ss_hot | ff_hot |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| phase margin, deg | at least 45 | 100.53 | 90.925 | 97.431 | 82.427 | 85.738 | 88.108 | 86.92 | 98.973 | 97.621 | 84.737 |
| crossover, MHz |  | 26.67 | 25.59 | 19.12 | 35.49 | 36.52 | 36.82 | 36.68 | 26.87 | 19.11 | 36.04 |
| loop gain at 10 Hz, dB |  | 17.835 | 24.067 | 11.168 | 21.271 | 59.906 | 59.942 | 59.922 | 17.837 | 11.17 | 21.266 |

#### 2.2.8 seq_vin_last_1us (runs C.seq_vin_last_1us.Xn, L.seq_vin_last_1us.K)

| figure | limit | X1 | X2 | X3 | X4 | X5 | X6 | tt | ss_cold | ss_hot | ff_hot |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| peak VOUT, V | at most 1.26 | 1.2049 | 1.2051 | 1.2053 | 1.2053 | 1.2047 | 1.2047 | 1.2047 | 1.2048 | 1.2052 | 1.2053 |

#### 2.2.9 seq_vin_last_100us (runs C.seq_vin_last_100us.Xn, L.seq_vin_last_100us.K)

| figure | limit | X1 | X2 | X3 | X4 | X5 | X6 | tt | ss_cold | ss_hot | ff_hot |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| peak VOUT, V | at most 1.26 | 1.2138 | 1.218 | 1.2172 | 1.2268 | 1.2215 | 1.2194 | 1.2204 | 1.2152 | 1.2175 | 1.2267 |

### 2.3 The blocks

Each block's shortest deck that shows it working: bias_tran, clamp_tran,
lshift_tran and fbtrim_codes, and fbtrim_ac for the feedback pole. They have
no limits of their own; section 3 says where a figure leaves what the block
is meant to do. Runs B.DECK.K.

#### 2.3.1 bias_tran (runs B.bias_tran.K)

| figure | X1 | X2 | X3 | X4 | X5 | X6 | tt | ss_cold | ss_hot | ff_hot |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| ramp slope 0.1 to 0.5 V, V/us | 0.8718 | 0.8917 | 0.8822 | 0.7385 | 0.7299 | 0.8855 | 0.8002 | 0.7185 | 0.8822 | 0.8958 |
| OFF falling to VRAMP 0.6 V, ns | 747.1 | 736.2 | 749.1 | 875.9 | 886 | 741.4 | 813.7 | 894 | 749.1 | 733.1 |
| BOOST fall after ON, ns | 802.6 | 796 | 813 | 941.4 | 948.6 | 799.4 | 874.1 | 953.9 | 813 | 793.8 |
| ENA to BIAS_OK, ns | 21.6 | 23.89 | 21.03 | 31.55 | 26.47 | 26.47 | 26.47 | 21.6 | 21.03 | 31.55 |
| IB_EA at 2.1 V, uA | 5.116 | 5.113 | 5.097 | 5.113 | 5.116 | 5.116 | 5.116 | 5.116 | 5.097 | 5.113 |
| IB_EA at 0.4 V, uA | 4.908 | 4.944 | 4.932 | 4.944 | 4.926 | 4.926 | 4.926 | 4.908 | 4.932 | 4.944 |
| VREF_I while ON, V | 0.6 | 0.6 | 0.6 | 0.6 | 0.6 | 0.6 | 0.6 | 0.6 | 0.6 | 0.6 |
| BIAS_OK with IBIAS open, V | 3.91e-12 | 1.09e-07 | 1.23e-08 | 1.19e-07 | 3.87e-10 | 3.87e-10 | 3.87e-10 | 3.91e-12 | 1.23e-08 | 1.19e-07 |
| AUX current while ON, uA | 4.456 | 4.394 | 4.299 | 5.443 | 4.938 | 4.546 | 4.634 | 4.573 | 4.299 | 4.646 |
| AUX current, ENA low, pA | 0.028 | 417 | 32.7 | 543 | 1.63 | 1.63 | 1.63 | 0.028 | 32.7 | 543 |

#### 2.3.2 clamp_tran (runs B.clamp_tran.K)

| figure | X1 | X2 | X3 | X4 | X5 | X6 | tt | ss_cold | ss_hot | ff_hot |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| OFF truth table (VIN 0, 1.0, 1.4 V) | 12 of 12 | 11 of 12 (not 111) | 12 of 12 | 12 of 12 | 12 of 12 | 12 of 12 | 12 of 12 | 12 of 12 | 12 of 12 | 12 of 12 |
| VIN_OK trip, rising VIN, V | 1.133 | 0.991 | 1.033 | 1.141 | 1.143 | 1.143 | 1.143 | 1.133 | 1.033 | 1.141 |
| VIN_OK trip, falling VIN, V | 1.133 | 0.991 | 1.033 | 1.141 | 1.143 | 1.143 | 1.143 | 1.133 | 1.033 | 1.141 |
| ENA falling to OFF, ns | 0.7685 | 0.8005 | 0.8839 | 0.7465 | 0.748 | 0.748 | 0.748 | 0.7685 | 0.8839 | 0.7465 |
| OFF to VG at 50 mV, ns | 15.8 | 18.81 | 22.6 | 15.81 | 15.33 | 15.32 | 15.32 | 15.81 | 22.6 | 15.81 |
| AMPOUT while OFF, mV | 15.43 | 22.61 | 25.92 | 20.26 | 17.76 | 17.76 | 17.76 | 15.43 | 25.93 | 20.26 |
| VG pull-down at 2.4 V while ON, nA | 337.5 | 471.6 | 471.3 | 283.1 | 235.6 | 392.7 | 294.5 | 202.5 | 282.8 | 471.6 |
| AUX current while OFF, pA | 16 | 446 | 66.7 | 553 | 21.6 | 21.6 | 21.6 | 16 | 66.7 | 553 |

#### 2.3.3 lshift_tran (runs B.lshift_tran.K)

| figure | X1 | X2 | X3 | X4 | X5 | X6 | tt | ss_cold | ss_hot | ff_hot |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| ENA high, V | 3 | 3 | 3 | 3.6 | 3.3 | 3.3 | 3.3 | 3 | 3 | 3.6 |
| EN to ENA rising, ns | 1.634 | 1.32 | 1.797 | 1.173 | 1.368 | 1.368 | 1.368 | 1.634 | 1.797 | 1.173 |
| EN to ENA falling, ns | 5.29 | 6.059 | 7.798 | 4.446 | 4.671 | 4.671 | 4.671 | 5.29 | 7.798 | 4.446 |
| TRIM3 to T3 falling, ns | 5.495 | 6.361 | 8.114 | 4.873 | 5.003 | 5.003 | 5.003 | 5.495 | 8.114 | 4.873 |
| DVDD at ENA rising, 1 V/us ramp, V | 1.062 | 0.9653 | 1.038 | 1.057 | 1.065 | 1.065 | 1.065 | 1.062 | 1.038 | 1.057 |
| DVDD at ENA rising, DC sweep, V | 0.8051 | 0.6185 | 0.6872 | 0.6749 | 0.7511 | 0.7511 | 0.7511 | 0.8051 | 0.6872 | 0.6749 |
| highest ENA before DVDD, V | 0.661 | 0.428 | 0.596 | 0.433 | 0.538 | 0.538 | 0.538 | 0.661 | 0.596 | 0.433 |
| ENA after DVDD lost, EN low, uV | 0.915 | 3.57 | 4.09 | 4.12 | 1.98 | 1.98 | 1.98 | 0.915 | 4.09 | 4.12 |
| AUX current, EN high, nA | 103.5 | 88.84 | 69.6 | 137.2 | 122 | 122 | 122 | 103.5 | 69.6 | 137.2 |
| AUX current, DVDD absent, nA | 5.77 | 31.7 | 29.5 | 26.5 | 11.7 | 11.7 | 11.7 | 5.77 | 29.5 | 26.5 |

#### 2.3.4 fbtrim_codes (runs B.fbtrim_codes.K)

| figure | X1 | X2 | X3 | X4 | X5 | X6 | tt | ss_cold | ss_hot | ff_hot |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| range down (code 0), % | 6.349 | 6.349 | 6.349 | 6.349 | 6.349 | 6.349 | 6.349 | 6.349 | 6.349 | 6.349 |
| range up (code 15), % | 6.306 | 6.306 | 6.306 | 6.306 | 6.306 | 6.306 | 6.306 | 6.306 | 6.306 | 6.306 |
| largest step, % | 0.9492 | 0.9492 | 0.9492 | 0.9492 | 0.9492 | 0.9492 | 0.9492 | 0.9492 | 0.9492 | 0.9492 |
| largest ratio error, ppm | 0.942 | 0.978 | 0.978 | 0.993 | 0.958 | 0.947 | 0.953 | 0.953 | 0.993 | 0.978 |
| string resistance, kOhm | 135.2 | 137.3 | 137.3 | 166.1 | 164.3 | 135.9 | 150.1 | 163.3 | 166.1 | 137.3 |
| string current, uA | 8.876 | 8.741 | 8.741 | 7.225 | 7.306 | 8.831 | 7.996 | 7.349 | 7.225 | 8.741 |

#### 2.3.5 fbtrim_ac (runs B.fbtrim_ac.K)

| figure | X1 | X2 | X3 | X4 | X5 | X6 | tt | ss_cold | ss_hot | ff_hot |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| Thevenin resistance at FBT, kOhm | 40.09 | 43.93 | 45.59 | 49.49 | 48.15 | 41.06 | 44.61 | 47.11 | 52.79 | 42.29 |
| of it the switches, kOhm | 6.291 | 9.614 | 11.27 | 7.967 | 7.092 | 7.092 | 7.092 | 6.291 | 11.27 | 7.967 |
| capacitance at FBT, fF | 125.4 | 109.3 | 101.9 | 125.1 | 128.5 | 121.4 | 125.2 | 132 | 110.5 | 117.6 |
| FBT/VOUT -3 dB, no gate load, MHz | 24.36 | 23.88 | 23.91 | 19.72 | 20.01 | 24.18 | 21.89 | 20.17 | 19.77 | 23.85 |
| the same with 100 fF, MHz | 15.94 | 15.4 | 15.28 | 12.92 | 13.13 | 15.77 | 14.33 | 13.27 | 12.76 | 15.52 |
| the same with 300 fF, MHz | 9.045 | 8.547 | 8.378 | 7.329 | 7.481 | 8.905 | 8.131 | 7.591 | 7.094 | 8.716 |
| phase lag at 5 MHz, deg | 13.93 | 14.24 | 14.24 | 17.1 | 16.86 | 14.04 | 15.45 | 16.72 | 17.11 | 14.23 |

## 3. Cases

### 3.1 The clamp's VIN_OK trip falls below 1.0 V at X2

- Seen: clamp_tran at X2 (B.clamp_tran.X2): with ENA and BIAS_OK high and
  VIN at 1.0 V, OFF is low (0.15 uV), so VIN 1.0 V reads as present; at the
  other nine corners OFF is high there. The trip is 0.991 V (1.141 V at its
  twin ff_hot, 1.143 V at tt). In clamp_sequence at X2 (B.clamp_sequence.X2),
  VIN ramping in 1 us starts the regulator at VIN 1.101 V (1.242 V tt,
  1.249 V ff_hot).
- Cause: the detector is a ratioed inverter: MPV (sg13_hv_pmos 0.3u/20u,
  source AUX, gate VIN) against MNV (sg13_hv_nmos 0.3u/8u, gate VIN). MPV's
  drive is set by AUX - VIN, so the trip falls with AUX; MNV's threshold
  falls at ff and hot. X2 puts the lowest AUX on the fast hot NMOS. Over
  the specification's ranges (S.trip, MNV 8 um) the trip runs from 0.991 V
  (ff, 105 C, AUX 3.0) to 1.285 V (ss, -40 C, AUX 3.6; this crossing is not
  one of X1 to X6): ss, -40 C, AUX 3.0 1.133 V; ff, -40 C, AUX 3.0 1.089 V;
  ff, -40 C, AUX 3.6 1.235 V; ss, 105 C, AUX 3.0 1.033 V; ss, 105 C, AUX
  3.6 1.187 V; ff, 105 C, AUX 3.6 1.141 V; tt, 105 C, AUX 3.0 1.015 V; tt,
  -40 C, AUX 3.6 1.263 V.
- What it does to the regulator: no row is missed. A low trip starts the
  regulator earlier in a slow VIN ramp, which is the case that
  seq_vin_last_100us judges: peak VOUT 1.2180 V at X2 and at most 1.2268 V
  (X4) over the six crossings (C.seq_vin_last_100us.Xn; bound 1.26 V); with
  VIN last in 1 us at most 1.2053 V (C.seq_vin_last_1us.Xn).
- Mend: none in the circuit. The trip that matters is its highest, which
  must stay below VIN's minimum of 1.4 V; raising the low end so that VIN
  1.0 V reads absent at X2 costs that margin one for one: MNV 9 um gives
  1.019 to 1.319 V, 9.5 um 1.031 to 1.333 V, 10 um 1.043 to 1.349 V (S.trip,
  the two ends of the range).
- Kept as a row of the project's own configuration: vin_ok_trip (a DC sweep
  of the clamp, benches/vin_ok_trip.sp), at most 1.35 V, at every locked
  corner at AUX 3.0 and 3.6 V. First run (`signoff sim signoff/scirail.toml
  vin_ok_trip`, 2026-12-24, the commit that added it): 0.9915 V (ff_hot, AUX
  3.0) to 1.2855 V (ss_cold, AUX 3.6). The trip's mismatch (MPV and MNV are
  0.3 um wide) is not simulated: 40 samples would cost about 2 core-minutes
  of a whole run held to 80.

### 3.2 Figures nearest their limits

No row of the locked limits and no own row run here misses at any crossing.
The smallest margins:

- PSR at 1 MHz, 20 mA: 33.042 dB at X3 and 34.038 dB at X2, against 30 dB;
  32.641 dB at ss_hot stays the worst. X2 loses 8.1 dB to its twin ff_hot
  (42.181 dB) by VIN alone. Cause (S.pass): at VIN 1.4 V and 20 mA the pass
  device has VDS 0.192 V against its VDSsat of 0.187 V (X2), 0.190 V (ss_hot,
  X3), so it sits at the edge of saturation whatever its process: gds
  21.1 mS at X2 and 21.7 mS at ss_hot and X3, against 8.7 mS at ff_hot (VDS
  0.392 V) and 11.1 mS at tt (VDS 0.292 V); gm 0.226, 0.217, 0.239 and
  0.270 S. The loss 20 log(21.1 / 8.7) = 7.7 dB is most of the 8.1 dB. The
  PSR row is therefore set by VIN's minimum, not by the corner.
- Undershoot: 169.56 mV at X3 against 180 mV, 0.55 mV above ss_hot
  (169.01 mV). X3 differs from ss_hot in res alone: lower rppd shortens RT
  and so the high-pass of buf's transient pull-up, and the clamp's rhigh
  pull-downs on VG draw more (0.471 against 0.283 uA at 2.4 V,
  B.clamp_tran); the VG dip grows from 58.693 to 59.073 mV. Which of the
  two weighs more was not separated. X2 165.36 mV, 4.4 mV above ff_hot; it
  differs in supplies alone, most likely through the smaller VDS of the pass
  device at VIN 1.4 V, as for the PSR (not separated either).
- Phase margin at 20 mA: 57.327 deg at X1 against 45 deg, 2.4 deg under its
  twin ss_cold; cap bcs scales compensation and load down together, and the
  crossover rises from 3.738 to 4.526 MHz, nearer the feedback pole at FBT
  (15.94 MHz with 100 fF at FBT, B.fbtrim_ac.X1).
- Wake-up: 1.3081 us at X4 against 2 us, 0.20 us above ff_hot: cap wcs
  slows the soft-start ramp (1.3336 against 1.6183 V/us).
- The buffer's own loop: at least 82.427 deg (X4, 20 mA).

### 3.3 Stretch rows

They gate nothing and already stand in signoff/pending from W1. Undershoot
against 120 mV: met only at X1 (116.12 mV) and ss_cold; the worst is now
X3, 169.56 mV. PSR against 40 dB: missed at X1 (39.796 dB), X2 and X3, met
at X4 to X6; the worst stays ss_hot, 32.641 dB.

### 3.4 Not run

Crossings other than X1 to X6 and the four locked corners (among them ss,
-40 C at AUX 3.6, which 3.1 reaches only through S.trip, and the sf and fs
MOS corners); mismatch; the trim, trimcurve, iq, ipd and the other
sequencing benches at the crossings; the block decks bias_ramp_mc; any
drawn or extracted netlist. Nothing was added to signoff/pending, as no
row failed; case 3.1 leaves the choice of its row to the project.
