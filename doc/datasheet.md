***
# datasheet.md: scirail, 1.20 V LDO macro on IHP SG13G2
***

## 1. Description

scirail is a hard-macro low-dropout regulator for IHP SG13G2. It holds VOUT
at 1.20 V within 1.5 % after a one-time trim, for 0.1 to 20 mA into a
200 pF cap_cmim load, from VIN 1.4 to 1.6 V with an AUX rail of 3.0 to
3.6 V, over -40 to 105 C. It feeds the clock and CDR supply of one
optical-link lane and regulates within 2 us of EN.

The pass device is an sg13_hv NMOS source follower from VIN; everything
else runs on AUX. A folded-cascode error amplifier drives the pass gate
through a unity-gain buffer with a transient pull-up; a replica of the pass
device raises the amplifier and buffer bias with load; a transient-boost
capacitor (TBC) couples the amplifier output onto the gate of the NMOS bias
stage.

Runs: every figure below names its run. W8 is CI (`.ci/run`, empty HOME) on
a clean clone at commit 43c612a, 2026-12-25: `signoff run signoff/core.toml
-j 8` and `signoff run signoff/scirail.toml -j 8`. D1 is `make datasheet`
at commit 5065f05 (the five ds_ benches at tt, the trim curve at four
corners); from there to 43c612a no schematic, layout or deck changed, only
the model, its fit, the model bench and the documents. In both, the core
(ea, varbias, buf) is simulated drawn and extracted, capacitance only;
bias, fbtrim, clamp, lshift and the pass device are schematics, the pass
device with estimated wire loads.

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
 [pass] MS: ten fingers of the pass unit (gate VG, source VOUT), drain SD, 10/1010 of the load
 [imon] OTA on AUX holds SD at VIN through cascode MC (limited to ~400 uA); 99:10 mirror
        -> IMON = ILOAD / 1000, into the lane's telemetry input; off (IMON 0) while OFF
```

## 2. Pins

The pins of `scirail_ldo`, in netlist order:

| Pin | Range | Function |
|---|---|---|
| VIN | 1.4 to 1.6 V | pass-device drain; the only path of load current |
| AUX | 3.0 to 3.6 V | amplifiers, bias, buffer, level shifters, clamp |
| DVDD | 1.08 to 1.32 V | lane logic supply, the level shifters' input side |
| VSS | 0 V | ground |
| VOUT | 1.20 V | output and sense point; 200 pF cap_cmim load |
| VREF | 0.6 V | reference input, high impedance, cut off while OFF |
| IBIAS | 10 uA into the pin | bias current, to VSS through an NMOS diode |
| EN | DVDD logic | high: regulate; low: off |
| TRIM3..TRIM0 | DVDD logic | code 0 lowest VOUT, 8 nominal, 15 highest |
| IMON | 0 to 1.0 V | load-current monitor: sources ILOAD / 1000 (20 uA at 20 mA) into the lane's telemetry input, 20 kOhm and 1 pF to VSS in every bench; 0 while OFF |

`scirail_ldo_open` adds FBT (trim tree output) and FBE (amplifier input),
one node in `scirail_ldo`, and SD (the sense fingers' drain) and SDA (the
IMON amplifier's input), one node too; only the loop bench uses FBT and FBE
apart, only the IMON loop bench SD and SDA.

## 3. Operating conditions

### 3.1 Absolute maximum ratings

Not established: no stress or overvoltage run was made. Every run stays
inside the ranges of 3.2; AUX above 3.6 V, VIN above 1.6 V and DVDD above
1.32 V were never simulated.

### 3.2 Recommended operating conditions

The ranges over which the rows of section 4 are held:

| Quantity | Least | Typical | Most | Unit |
|---|---|---|---|---|
| VIN | 1.4 | 1.5 | 1.6 | V |
| AUX | 3.0 | 3.3 | 3.6 | V |
| DVDD | 1.08 | 1.2 | 1.32 | V |
| VREF | | 0.6 | | V |
| IBIAS | | 10 | | uA |
| load current | 0.1 | | 20 | mA |
| load capacitance (cap_cmim) | | 200 | | pF |
| junction temperature | -40 | 27 | 105 | C |

## 4. Electrical characteristics

### 4.1 The regulator

Each row's limit and its least, typical (tt) and worst value over the
corners tt, ss_cold, ss_hot and ff_hot and, where the row says so, the 40
mismatch samples at tt; run W8. The table is generated by
doc/datasheet_tables.py from W8's spec/values.csv. The sign-off writes
"schematic" for a row whenever any block of its deck is a schematic: in
every row the core is the extracted layout, the rest schematic (section 1).
A worst value past its limit is marked so; the two stretch rows and the
model's record are the rows so marked (section 8).

| Parameter | Limit | Least | Typical | Worst | Unit | Netlist |
|---|---|---|---|---|---|---|
| VOUT error from 1.20 V after trim, code held from 27 C over supply, temperature and 0.1 to 20 mA | at most 1.5 | 0.038494 | 0.045793 | 0.057076 (ff_hot) | % | schematic |
| VOUT error after trim, 40 mismatch samples at the typical corner | at most 1.5 | 0.058895 | 0.33765 (mean of 40) | 0.74563 (tt sample 29) | % | schematic |
| VOUT at code 0 below VOUT at mid-code (8) | at least 6 | 6.348 | 6.3482 | 6.348 (ff_hot) | % | schematic |
| VOUT at code 15 above VOUT at mid-code (8) | at least 6 | 6.305 | 6.3051 | 6.305 (ff_hot) | % | schematic |
| largest VOUT step between neighbouring codes, in percent of VOUT at mid-code | at most 1 | 0.94895 | 0.94905 | 0.94911 (ss_cold) | % | schematic |
| VOUT undershoot, 2 to 20 mA load step with 10 ns edges | at most 180 | 115.24 | 133.81 | 169.43 (ss_hot) | mV | schematic |
| stretch: VOUT undershoot, 2 to 20 mA with 10 ns edges | at most 120 | 115.24 | 133.81 | 169.43 (ss_hot), past the limit | mV | schematic |
| rejection of VIN ripple at 1 MHz, 20 mA load | at least 30 | 32.805 | 41.66 | 32.805 (ss_hot) | dB | schematic |
| stretch: rejection of VIN ripple at 1 MHz, 20 mA load | at least 40 | 32.805 | 41.66 | 32.805 (ss_hot), past the limit | dB | schematic |
| loop phase margin by Middlebrook injection at the feedback node, 0.1 and 20 mA | at least 45 | 56.905 | 58.213 to 63.529 | 56.905 (ss_hot iload=0.02) | deg | schematic |
| EN rising to VOUT within 1% of its final value, 2 mA load | at most 2 | 1.1013 | 1.2003 | 1.2344 (ss_cold) | us | schematic |
| current from VIN and AUX together at 0.1 mA load, less the load current | at most 120 | 107.33 | 107.33 | 107.33 (tt) | uA | schematic |
| current from VIN and AUX with EN low, bench bias current excluded, 105 C | at most 2 | 0.70711 | 0.85624 | 1.0204 (ff_hot temp=105) | uA | schematic |
| Verilog-A model undershoot against the transistors, as \|model / transistors - 1\| | at most 20 | 11.757 | 11.757 | 11.757 (tt) | % | schematic |
| VIN at which the clamp's VIN_OK lets the regulator start, EN high, AUX 3.0 and 3.6 V | at most 1.35 | 0.9915 | 1.0665 to 1.2165 | 1.2855 (ss_cold vaux=3.6) | V | schematic |
| peak VOUT with EN high and DVDD absent, 0.1 mA load | at most 1.26 | 0.22932 | 0.35986 | 0.46368 (ss_hot) | V | schematic |
| peak VOUT with EN high and IBIAS open, 0.1 mA load | at most 1.26 | 0.13295 | 0.13295 | 0.56274 (ff_hot) | V | schematic |
| peak VOUT with EN high and IBIAS arriving 5 us after the supplies, 0.1 mA load | at most 1.26 | 1.2049 | 1.2049 | 1.2055 (ff_hot) | V | schematic |
| peak VOUT with EN high and VIN arriving last, ramped in 1 us, 0.1 mA load | at most 1.26 | 1.2049 | 1.2049 | 1.2055 (ff_hot) | V | schematic |
| peak VOUT with EN high and VIN arriving last, ramped in 100 us, 0.1 mA load | at most 1.26 | 1.2153 | 1.2206 | 1.227 (ff_hot) | V | schematic |
| peak VOUT with EN high and AUX arriving last, ramped in 1 us, 0.1 mA load | at most 1.26 | 1.2049 | 1.2049 | 1.2055 (ff_hot) | V | schematic |
| the model's worst VOUT undershoot, steps from 0.1, 0.5, 2 and 5 mA to 20 mA, 1 and 10 ns edges | at most 180 | 297.98 | 297.98 | 297.98 (tt), past the limit | mV | schematic |

### 4.2 The drawn core alone

The core's own row, its buffer loop broken at FB and driving the pass
device (signoff/core.toml, run W8); DRC, LVS, extraction and the planted
layout fault passed in the same run:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the VG buffer's own loop, core alone driving the pass device, 0.1 and 20 mA | at least 45 | 71.828 | deg | ff_hot iload=0.02 | 71.828 | 91.053 | met |

### 4.3 The model

The Verilog-A model (models/scirail_ldo.va) is fitted at the corner from
block simulations of the transistors by the model bench, run W8 at tt; the
gate charge, buffer and pull-up at 0.1, 2 and 20 mA, straight between
them. Its block figures, as fitted:

| Figure | Value | Unit |
|---|---|---|
| EA gain at DC, FBE to AMPOUT | 83.9 | dB |
| EA gain-bandwidth | 4.89 | MHz |
| AMPOUT slew, rising / falling | 4.63 / -9.42 | V/us |
| AMPOUT capacitance (Cc and the buffer's input) | 4.18 | pF |
| pass Cgs at 0.1 / 2 / 20 mA | 3.18 / 6.22 / 10.74 | pF |
| pass Cgd + Cgb at 0.1 / 2 / 20 mA | 5.18 / 4.71 / 4.14 | pF |
| buffer gm at 0.1 / 2 / 20 mA | 0.284 / 0.574 / 1.36 | mS |
| buffer source limit at 0.1 / 2 / 20 mA | 63.7 / 122.6 / 381.5 | uA |
| buffer sink limit at 2 mA | 82.4 | uA |
| transient pull-up at a 150 mV VOUT drop, 2 mA | 108.9 | uA |
| pull-up high-pass time constant at 0.1 / 2 / 20 mA | 249 / 67.6 / 23.0 | ns |
| TBC gain on the buffer's source | 0 | 1/V |

The TBC's gain fits to 0: with AMPOUT stepped by 100 mV and VG held, the
buffer's source current rises to its static value without an overshoot,
so the model carries the TBC term with no weight.

On load_step's step (2 to 20 mA, 10 ns edges, tt), the model beside the
transistors of the same run:

| Figure | Model | Transistors (extracted core) | Unit |
|---|---|---|---|
| VOUT undershoot | 149.54 | 133.81 | mV |
| VG dip | 40.21 | 43.19 | mV |
| undershoot error, limit 20 % | 11.8 | | % |

The model's record (design review R11), steps to 20 mA at tt, undershoot
in mV; the project's row holds the worst to 180 mV and is not met (section
8):

| From | 1 ns edges | 10 ns edges |
|---|---|---|
| 0.1 mA | 297.98 | 261.65 |
| 0.5 mA | 245.78 | 209.13 |
| 2 mA | 189.35 | 151.73 |
| 5 mA | 135.52 | 104.74 |

### 4.4 Load step at each corner

load_step's other figures, 2 to 20 mA and back with 10 ns edges, run W8:

| Figure | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|
| undershoot | 133.81 | 115.24 | 169.43 | 162.10 | mV |
| overshoot on release | 141.98 | 132.90 | 157.67 | 163.64 | mV |
| VG dip | 43.19 | 36.82 | 58.42 | 54.29 | mV |
| settling to 0.5 %, step up | 0.093 | 0.099 | 0.167 | 0.139 | us |
| settling to 0.5 %, release | 0.234 | 0.229 | 0.285 | 0.243 | us |
| load regulation, 2 to 20 mA | 0.081 | 0.094 | 0.152 | 0.070 | mV |

### 4.5 Load-current monitor (IMON)

IMON sources ILOAD / 1000 into the lane's telemetry input (20 kOhm and
1 pF to VSS in every bench, 0.4 V at 20 mA). Ten fingers of the pass
device's own unit (MS, in the pass cell, gate VG, source VOUT) carry 10/1010
of the load; an OTA on AUX holds their drain SD at VIN through the PMOS
cascode MC, so that MS sees the pass device's Vds, and a 99:10 PMOS mirror
brings the sense current to the pin. MC's current is limited to about
400 uA, twice its 20 mA value. While OFF the OTA's tail is cut and MC is
held off: IMON is 0 and adds nothing to the power-down current. Its rows
are in section 4.1.

IMON against load, ds_imon (ten loads 0.1 to 20 mA, each held 10 us), run
D-all:

| Figure | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|
| IMON at 20 mA | 20.004 | 19.983 | 19.989 | 20.005 | uA |
| gain error, 2 to 20 mA, at most | 0.166 | 0.100 | 0.157 | 0.238 | % |
| offset at 0.1 mA, abs(IMON - ILOAD / 1000) | 7.7 | 7.0 | 7.0 | 8.6 | nA |
| gain error at 0.1 mA (the offset over 100 nA) | 7.67 | 6.99 | 6.98 | 8.58 | % |

Through load_step's 2 to 20 mA step (ds_imon_step, tt, run D-all): IMON
from 2.003 to 20.004 uA with no overshoot, within 5 % 0.197 us after the
step.

### 4.6 What the transient-boost capacitor contributes

load_step on the core's schematic with the TBC as designed, with both its
plates on AMPOUT (no coupling) and with four times its area (design review
R15; What the transient-boost capacitor contributes, section 2, written
by `make tbc-record`, run C-rec):

| Figure | Corner | as designed | no coupling | four times the area | Unit |
|---|---|---|---|---|---|
| undershoot | tt | 134.57 | 134.77 | 134.45 | mV |
| undershoot | ss_hot | 170.46 | 170.52 | 170.27 | mV |
| release overshoot | tt | 140.16 | 145.59 | 136.44 | mV |
| release overshoot | ss_hot | 157.14 | 159.22 | 155.68 | mV |
| VG dip | tt | 43.98 | 44.13 | 44.02 | mV |
| VG dip | ss_hot | 59.83 | 59.86 | 59.70 | mV |
| settling to 0.5 % after the release | tt | 0.233 | 0.181 | 0.053 | us |
| settling to 0.5 % after the release | ss_hot | 0.284 | 0.224 | 0.074 | us |

The TBC does not set the peaks: removed or made four times larger, it
moves the undershoot by at most 0.2 mV and the VG dip by at most 0.15 mV,
and the release overshoot by 1.5 to 5.4 mV. The undershoot is set by the
follower's Vgs step and the transient pull-up, and AMPOUT moves little
within a 10 ns edge. The TBC acts on the recovery after the peaks, which
the settling times show; a TBC that counts on every step (as the
compensation capacitor into the low-impedance bias gate) belongs with the
stretch rows.

## 5. Typical curves

Each curve is drawn by doc/curves.py from run D-all at tt (VIN 1.5 V, AUX
3.3 V, 27 C) unless it names its corners, with the core extracted, and
says so in its footer.

### 5.1 Load step

VOUT and VG, 2 to 20 mA and back, 10 ns edges:

![load step](load_step.png)

### 5.2 Rejection of VIN ripple

PSR against frequency at 20 mA:

![PSR](psr.png)

### 5.3 Loop gain and phase

Loop gain by Middlebrook injection at the feedback node, 0.1 and 20 mA;
crossing 0.54 MHz with 63.5 deg at 0.1 mA, 3.99 MHz with 58.2 deg at 20 mA:

![loop gain](loop.png)

### 5.4 Wake-up

VOUT from EN rising at 2 mA, to within 1 % in 1.131 us at tt from a
discharged output (A) and in 1.087 us on a re-enable 0.1 us after a 20 mA
burst (B). In B the 2 mA load drains VOUT from EN rising until the pass
device conducts again, about 0.25 us, and VOUT then rises from 0 V on the
soft-start ramp (design failures, F20):

![wake-up](wakeup.png)

### 5.5 VOUT against trim code

VOUT at each code, 2 mA, at tt, ss_cold, ss_hot and ff_hot (each at its
own supplies and temperature); largest step 0.949 % of VOUT at code 8:

![trim curve](trimcurve.png)

### 5.6 IMON against load

IMON into 20 kOhm and 1 pF, 0.1 to 20 mA, at tt, ss_cold, ss_hot and
ff_hot (each at its own supplies and temperature), with the gain error
below; at most 0.238 % over 2 to 20 mA, offset at most 8.6 nA at 0.1 mA:

![IMON against load](imon.png)

### 5.7 IMON through a load step

VOUT and IMON through the 2 to 20 mA step with 10 ns edges, tt; IMON within
5 % in 0.197 us, VOUT undershoot 134.9 mV:

![IMON step](imon_step.png)

## 6. Trim

### 6.1 Procedure

Once a part, at 27 C, VIN 1.5 V, AUX 3.3 V, 2 mA (trim/procedure.py): read
VOUT at mid-code 8; take the code that the nominal curve, scaled by that
reading, puts nearest 1.20 V; apply it and read; read on toward the target
until it is passed, and keep the nearer of the last two codes. A missing or
non-monotonic reading stops the procedure with an error. The code is then
held over supply, temperature and load.

### 6.2 Pre-trim spread and code histogram

VOUT at code 8 against 1.20 V, run W8, 40 mismatch samples at tt: from
-0.656 % to +0.488 %, mean -0.002 %, standard deviation 0.279 %; without
mismatch +0.012 %. Codes kept:

| Code | 7 | 8 | 9 |
|---|---|---|---|
| Samples | 1 | 35 | 4 |

After trim the worst error over the 40 samples, held over supply,
temperature and load, is 0.746 % (sample 29), against 1.5 % (section 4.1).

## 7. Layout

The core is drawn by layout/core.tcl in Magic: 218.3 um x 198.4 um, 43,319
um2 (run W8, the sign-off's area). Devices stand in six rows, each device in
its own guard ring, the four MIM capacitors (Cc, TBC, CFT, CGB) in a column
on the right:

![core layout](core_layout.png)

Matching: the EA input pair is a cross-quad with a dummy at each end of
each row; M9/M10 and M1/M2 are single gates with alternating drains
(fingers ABBAABBA); M3/M4 are ABBA.

The two rules measured on the drawn core (layout/measure_rules.py, `make
rules` in run W8):

| Rule | Measured | Kit limit |
|---|---|---|
| LU.b: N+ area to its nearest substrate tie | at most 6.325 um, 29 of 29 areas | 20 um |
| wide-line spacing, Metal1 to Metal5 and TopMetal2 | no violation | |

## 8. Known limits

- Undershoot, stretch row (120 mV): 169.43 mV at ss_hot, 162.10 mV at
  ff_hot (run W8); the follower's own Vgs step is about 125 mV at ss_hot
  (design failures, F11).
- PSR at 1 MHz, stretch row (40 dB): 32.8 dB at ss_hot, 38.7 dB at ss_cold
  (run W8); at VIN 1.4 V and 20 mA the pass device is at the edge of
  saturation (corner crossings, 3.2).
- Overshoot on load release, 20 to 2 mA in 10 ns: 132.9 to 163.6 mV over
  the corners (run W8, section 4.4); no row of the specification bounds it.
  VOUT peaks near 1.364 V at ff_hot, above the 1.26 V that the sequencing
  rows hold, and settles to within 0.5 % in 0.24 us.
- The model's record (design review R11): 297.98 mV worst, from 0.1 mA in
  1 ns, against the project's 180 mV (run W8); the transistors give 250.94
  mV on that step on the schematic (run S-r11) and 246.3 mV with the core
  extracted (run S-pu; design failures, F17). The model is pessimistic
  there: its VG dips 93 mV against the transistors' 52 mV (runs S-m3 and
  S-pu).
- The pass device, bias, fbtrim, clamp and level shifters are not drawn;
  the load-current monitor output is not built.
