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
stage. Forty sense fingers inside the pass device's array feed a
load-current monitor that sources ILOAD / 1000 at the IMON pin for the
lane's telemetry. A release sink pulls VOUT down while it stands more than
its threshold above its regulated value after a load release, and holds it
at 0 V while the regulator is off, so that VOUT stays under the 1.32 V
that the lane's 1.2 V devices allow.

Runs: every figure below names its run. W27 is CI (`.ci/run`, the three
sign-offs without --release) on a clean clone of commit cd1acad,
2026-12-26, with the hand-over sink of section 4.8; sections 4.1, 4.2,
4.8 and 8 and the core's area are read from it. D-hs is `make datasheet`
at the same commit after W27, with W27's values (ds_ benches at tt; PSR at
tt and ss_hot at three loads; the trim curve and IMON against load at four
corners): the curves of section 5 and the layout plot of section 7. W26
is the same CI at commit 0d88919, with the window's sink at five MDTN (an
attempt, undone); W23 at commit 664c5f5 and D-ws `make datasheet` after
it, with the window's sink at fifteen MDTN and no hand-over sink; the
figures that still name W23 or D-ws were not re-read. W21 is `signoff run
signoff/core.toml -j 8`, `signoff run signoff/pass.toml -j 8` and `signoff
run signoff/scirail.toml --release -j 8` in the working tree of commit
d8ff22a, 2026-12-25. D-sink is `make datasheet` in the same tree after W21
(ds_ benches at tt; PSR at tt and ss_hot at three loads; the trim curve and
IMON against load at four corners), its curves step repeated with
doc/curves.py in an environment that has KLayout's module, which the
first lacked. MG-42 is `make tbc-record` at commit 977e751. LD-6 is the
sink's own bench at four corners (review table, section 1). In W21 and
D-sink the core (ea, varbias, buf) and the pass device with its sense
fingers are simulated drawn and extracted, capacitance only; bias, fbtrim,
clamp, lshift, imon and the sink are schematics, and the wires between the
blocks are estimated in the top level; so in W23, D-ws, W26, W27 and D-hs.
Every other run named below (W17, W20, D-pass, P-3, SK-, MG-, TE-, LD-,
WS-, LW-, LU- and HS- runs)
is listed in the review table, section 1.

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

## 2. Pins

The pins of `scirail_ldo`, in netlist order:

| Pin | Range | Function |
|---|---|---|
| VIN | 1.4 to 1.6 V | pass-device drain; the only path of load current |
| AUX | 3.0 to 3.6 V | amplifiers, bias, buffer, level shifters, clamp |
| DVDD | 1.08 to 1.32 V | lane logic supply, the level shifters' input side |
| VSS | 0 V | ground |
| VOUT | 1.20 V | output and sense point; 200 pF cap_cmim load; discharged by the sink to under 10 mV within 37 to 52 ns of EN falling (run W21) and held at 0 V while OFF |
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
mismatch samples at tt; run W27. The table is generated by
doc/datasheet_tables.py from W27's spec/values.csv. The sign-off writes
"schematic" for a row whenever any block of its deck is a schematic: in
every row the core and the pass device are the extracted layouts, the rest
schematic (section 1). A worst value past its limit is marked so; the three
stretch rows and the model's record are the rows so marked (section 8).

Generated by doc/datasheet_tables.py from build/signoff/scirail/spec/values.csv; do not edit.

| Parameter | Limit | Least | Typical | Worst | Unit | Netlist |
|---|---|---|---|---|---|---|
| VOUT error from 1.20 V after trim, code held from 27 C over supply, temperature and 0.1 to 20 mA | at most 1.5 | 0.37995 | 0.43876 | 0.53304 (ff_hot) | % | schematic |
| VOUT error after trim, 40 mismatch samples at the typical corner | at most 1.5 | 0.14323 | 0.39375 (mean of 40) | 0.7797 (tt sample 23) | % | schematic |
| VOUT at code 0 below VOUT at mid-code (8) | at least 6 | 6.3491 | 6.3491 | 6.3491 (tt) | % | schematic |
| VOUT at code 15 above VOUT at mid-code (8) | at least 6 | 6.3038 | 6.3045 | 6.3038 (ff_hot) | % | schematic |
| largest VOUT step between neighbouring codes, in percent of VOUT at mid-code | at most 1 | 0.94799 | 0.94872 | 0.94916 (ss_hot) | % | schematic |
| VOUT undershoot, 2 to 20 mA load step with 10 ns edges | at most 180 | 107.4 | 124.47 | 152.93 (ss_hot) | mV | schematic |
| stretch: VOUT undershoot, 2 to 20 mA with 10 ns edges | at most 120 | 107.4 | 124.47 | 152.93 (ss_hot), past the limit | mV | schematic |
| rejection of VIN ripple at 1 MHz, 20 mA load | at least 30 | 37.057 | 42.199 | 37.057 (ss_hot) | dB | schematic |
| stretch: rejection of VIN ripple at 1 MHz, 20 mA load | at least 40 | 37.057 | 42.199 | 37.057 (ss_hot), past the limit | dB | schematic |
| loop phase margin by Middlebrook injection at the feedback node, 0.1 and 20 mA | at least 45 | 51.777 | 54.53 to 58.785 | 51.777 (ss_hot iload=0.02) | deg | schematic |
| EN rising to VOUT within 1% of its final value, 2 mA load | at most 2 | 1.1124 | 1.1719 | 1.2582 (ss_cold) | us | schematic |
| current from VIN and AUX together at 0.1 mA load, less the load current | at most 120 | 112.57 | 112.57 | 112.57 (tt) | uA | schematic |
| current from VIN and AUX with EN low, bench bias current excluded, 105 C | at most 2 | 0.12756 | 0.24586 | 0.67758 (ff_hot temp=105) | uA | schematic |
| Verilog-A model undershoot against the transistors, as \|model / transistors - 1\| | at most 20 | 10.913 | 10.913 | 10.913 (tt) | % | schematic |
| phase margin of the IMON amplifier's loop by Middlebrook injection at the sense drain, 0.1 and 20 mA | at least 45 | 70.634 | 71.555 to 79.99 | 70.634 (ff_hot iload=0.0001) | deg | schematic |
| VOUT overshoot on the load's release, 20 to 2 mA with 10 ns edges | at most 100 | 64.91 | 67.195 | 86.051 (ss_hot) | mV | schematic |
| peak VOUT above its value before EN falls, load released from 20 to 2 mA in 10 ns at the same instant | at most 100 | 65.018 | 67.295 | 86.073 (ss_hot) | mV | schematic |
| VOUT undershoot, 2 to 20 mA step with 10 ns edges 2 us after EN rises, from 0 V at 2 mA | at most 180 | 107.69 | 122.18 | 152.59 (ss_hot) | mV | schematic |
| stretch: VOUT undershoot, 2 to 20 mA step with 10 ns edges 2 us after EN rises, from 0 V at 2 mA | at most 120 | 107.69 | 122.18 | 152.59 (ss_hot), past the limit | mV | schematic |
| EN rising to VOUT within 1.5 % of 1.20 V for good, 0.1 mA load | at most 2 | 1.0443 | 1.1185 | 1.3242 (ss_cold iload=0.0001) | us | schematic |
| VIN at which the clamp's VIN_OK lets the regulator start, EN high, AUX 3.0 and 3.6 V | at most 1.35 | 0.9915 | 1.0665 to 1.2165 | 1.2855 (ss_cold vaux=3.6) | V | schematic |
| peak VOUT with EN high and DVDD absent, 0.1 mA load | at most 1.26 | 0.078177 | 0.078177 | 0.35426 (ff_hot) | V | schematic |
| peak VOUT with EN high and IBIAS open, 0.1 mA load | at most 1.26 | 0.077653 | 0.077653 | 0.41969 (ff_hot) | V | schematic |
| peak VOUT with EN high and IBIAS arriving 5 us after the supplies, 0.1 mA load | at most 1.26 | 1.209 | 1.2108 | 1.2133 (ff_hot) | V | schematic |
| peak VOUT with EN high and VIN arriving last, ramped in 1 us, 0.1 mA load | at most 1.26 | 1.209 | 1.2094 | 1.2147 (ff_hot) | V | schematic |
| peak VOUT with EN high and VIN arriving last, ramped in 100 us, 0.1 mA load | at most 1.26 | 1.2171 | 1.2245 | 1.2333 (ff_hot) | V | schematic |
| peak VOUT with EN high and AUX arriving last, ramped in 1 us, 0.1 mA load | at most 1.26 | 1.2067 | 1.2067 | 1.2126 (ss_cold) | V | schematic |
| peak IMON pin voltage with EN high and DVDD absent, 0.1 mA load | at most 1 | 0.00035233 | 0.00035233 | 0.00082809 (ff_hot) | V | schematic |
| peak IMON pin voltage with EN high and IBIAS open, 0.1 mA load | at most 1 | 0.00034656 | 0.00034656 | 0.00085569 (ff_hot) | V | schematic |
| peak IMON pin voltage with EN high and IBIAS arriving 5 us after the supplies, 0.1 mA load | at most 1 | 0.0022329 | 0.0024065 | 0.003398 (ff_hot) | V | schematic |
| peak IMON pin voltage with EN high and VIN arriving last, ramped in 1 us, 0.1 mA load | at most 1 | 0.0022348 | 0.0023837 | 0.0024141 (ff_hot) | V | schematic |
| peak IMON pin voltage with EN high and VIN arriving last, ramped in 100 us, 0.1 mA load | at most 1 | 0.002182 | 0.0022345 | 0.00231 (ss_cold) | V | schematic |
| peak IMON pin voltage with EN high and AUX arriving last, ramped in 1 us, 0.1 mA load | at most 1 | 0.0023927 | 0.0048625 | 0.018779 (ff_hot) | V | schematic |
| IMON gain error at 2, 10 and 20 mA, pin held at 0 V | at most 10 | 0.11825 | 0.18545 | 0.26445 (ff_hot) | % | schematic |
| IMON gain error at 2, 10 and 20 mA, pin held at 1.0 V | at most 10 | 0.11665 | 0.18435 | 0.2318 (ff_hot) | % | schematic |
| IMON offset from ILOAD / 1000 at 0.1 mA, pin at 0 and 1.0 V | at most 0.5 | 0.0070483 | 0.0077333 | 0.016862 (ss_cold) | uA | schematic |
| IMON settling to 5 % of its final value after the 2 to 20 mA step with 10 ns edges | at most 2 | 0.23448 | 0.23448 | 0.45576 (ss_hot) | us | schematic |
| IMON gain error at 2, 10 and 20 mA, trimmed part, code held over supply and temperature | at most 10 | 0.14778 | 0.18481 | 0.22825 (ff_hot) | % | schematic |
| IMON gain error at 2, 10 and 20 mA after trim, 40 mismatch samples at the typical corner | at most 10 | 0.12973 | 2.2548 (mean of 40) | 6.2433 (tt sample 34) | % | schematic |
| the model's worst VOUT undershoot, steps from 0.1, 0.5, 2 and 5 mA to 20 mA, 1 and 10 ns edges | at most 180 | 280.37 | 280.37 | 280.37 (tt), past the limit | mV | schematic |
| the model's VOUT undershoot on load_step's step, 2 to 20 mA with 10 ns edges | at most 180 | 138.06 | 138.06 | 138.06 (tt) | mV | schematic |

### 4.2 The drawn cells alone

The core's own row, its buffer loop broken at FB and driving the pass
device (signoff/core.toml, run W27); DRC, LVS, extraction, its LEF abstract
and the planted layout fault passed in the same run:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the VG buffer's own loop, core alone driving the pass device, 0.1 and 20 mA | at least 45 | 87.086 | deg | ff_hot iload=0.02 | 87.086 | 117.47 | met |

The margin is now read from the phase at the crossing taken into one turn,
(-360, 0] deg: with the 20 mm pass device a sharp resonance near 15 kHz
turned the unwrapped phase by a whole turn and the bench had printed
456 deg at ss_hot (design failures, F44).

The pass device's own row (signoff/pass.toml, run W27, as in W21): its effective gate
capacitance Im(Y) / omega at 12 MHz, three times the loop's crossing, where
the buffer's budget gm >= 2 pi 3 UGF C_VG (1.36 mS, 4 MHz) puts the VG
pole, at 20 mA into 200 pF with VOUT held at 1.2 V; DRC, LVS, extraction
and its LEF abstract passed in the same run:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| effective gate capacitance of the pass device at 12 MHz, 20 mA into 200 pF | at most 18 | 13.249 | pF | ss_hot iload=0.02 | 12.805 | 13.249 | met |

| Figure | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|
| drawn, 20 mm (W21) | 12.81 | 12.82 | 13.25 | 13.01 | pF |
| drawn, 10 mm (W17) | 6.51 | 6.69 | 7.13 | 6.58 | pF |
| schematic, 10 mm (run P-3) | 6.05 | 6.21 | 6.65 | 6.12 | pF |

### 4.3 The model

The Verilog-A model (models/scirail_ldo.va) is fitted at the corner from
block simulations of the transistors by the model bench, run W23 at tt; the
gate charge, buffer and pull-up at 0.1, 2 and 20 mA, straight between
them. Its block figures, as fitted:

| Figure | Value | Unit |
|---|---|---|
| EA gain at DC, FBE to AMPOUT | 86.3 | dB |
| EA gain-bandwidth | 4.97 | MHz |
| AMPOUT slew, rising / falling | 3.96 / -9.84 | V/us |
| AMPOUT capacitance (Cc and the buffer's input) | 4.21 | pF |
| pass Cgs at 0.1 / 2 / 20 mA (drawn, 20 mm, with MS and the dummies) | 6.28 / 10.28 / 19.32 | pF |
| pass Cgd + Cgb at 0.1 / 2 / 20 mA (drawn, 20 mm, with MS and the dummies) | 11.72 / 11.08 / 9.81 | pF |
| buffer gm at 0.1 / 2 / 20 mA | 0.243 / 0.579 / 1.43 | mS |
| buffer source limit at 0.1 / 2 / 20 mA | 70.3 / 132.4 / 443.7 | uA |
| buffer sink limit at 2 mA | 78.6 | uA |
| transient pull-up at a 150 mV VOUT drop, 2 mA | 153.4 | uA |
| pull-up high-pass time constant at 0.1 / 2 / 20 mA | 244 / 58.7 / 42.3 | ns |
| TBC gain on the buffer's source | 0 | 1/V |

The TBC's gain fits to 0: with AMPOUT stepped by 100 mV and VG held, the
buffer's source current rises to its static value without an overshoot,
so the model carries the TBC term with no weight.

On load_step's step (2 to 20 mA, 10 ns edges, tt), the model beside the
transistors of the same run:

| Figure | Model | Transistors (extracted core and pass) | Unit |
|---|---|---|---|
| VOUT undershoot (project row, limit 180 mV at tt) | 138.07 | 124.45 | mV |
| VG dip | 39.29 | 42.21 | mV |
| undershoot error, limit 20 % | 10.95 | | % |

With the transient pull-up's gate left on its bias (the planted fault of
design review R14) the model gives 172.11 mV on this step (run W23's
fault run; 171.81 mV and the transistors 161.87 mV in W21): the row holds
and the fault
is not caught, a listed miss. With the 20 mm pass device the follower's
Vgs step at tt is 103 mV against 122 mV at 10 mm, and even with the
pull-up dead the model gives 174.09 mV (design failures, F46). W17, at
10 mm, gave 190.83 and 186.15 mV, caught.

The model's record (design review R11), steps to 20 mA at tt, undershoot
in mV; the project's row holds the worst to 180 mV and is not met (section
8):

| From | 1 ns edges | 10 ns edges |
|---|---|---|
| 0.1 mA | 280.55 | 251.26 |
| 0.5 mA | 226.48 | 195.74 |
| 2 mA | 168.90 | 139.86 |
| 5 mA | 117.95 | 95.41 |

### 4.4 Load step at each corner

load_step's other figures, 2 to 20 mA and back with 10 ns edges, run W23
(the release sink in place: the overshoot on release is the project's row
release_overshoot, section 4.7):

| Figure | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|
| undershoot | 124.45 | 107.37 | 152.94 | 148.47 | mV |
| overshoot on release | 67.26 | 64.96 | 86.05 | 68.57 | mV |
| VG dip | 42.21 | 37.47 | 53.81 | 50.73 | mV |
| settling to 0.5 %, step up | 0.089 | 0.092 | 0.170 | 0.139 | us |
| settling to 0.5 %, release | 0.227 | 0.196 | 0.291 | 0.258 | us |
| load regulation, 2 to 20 mA | 0.076 | 0.094 | 0.151 | 0.059 | mV |
| sink's current at 20 mA, in regulation | 3.7 | 0.0005 | 95 | 3901 | pA |
| sink's peak current on release | 10.65 | 10.36 | 11.15 | 10.61 | mA |

### 4.5 Load-current monitor (IMON)

IMON sources ILOAD / 1000 into the lane's telemetry input (20 kOhm and
1 pF to VSS in every bench, 0.4 V at 20 mA). Forty fingers of the pass
device's own unit (MS, two in each row of the drawn array, common-centroid,
gate VG, source VOUT) carry 40/2040 of the load; an OTA on AUX holds their
drain SD at VIN through the PMOS cascode MC, so that MS sees the pass
device's Vds, and a 196:10 PMOS mirror brings the sense current to the
pin. MC's current is limited to about 800 uA, twice its 20 mA value. While OFF the OTA's tail is cut and MC is
held off: IMON is 0 and adds nothing to the power-down current. Its rows
are in section 4.1.

IMON against load, ds_imon (ten loads 0.1 to 20 mA, each held 10 us), run
D-ws (as in D-sink but for ss_cold's offset, 7.1 nA there):

| Figure | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|
| IMON at 20 mA | 20.010 | 19.991 | 19.999 | 20.012 | uA |
| gain error, 2 to 20 mA, at most | 0.185 | 0.118 | 0.184 | 0.259 | % |
| offset at 0.1 mA, abs(IMON - ILOAD / 1000) | 7.7 | 7.0 | 7.1 | 8.7 | nA |
| gain error at 0.1 mA (the offset over 100 nA) | 7.75 | 7.05 | 7.06 | 8.68 | % |

The imon bench's offset row reads 16.9 nA at ss_cold (W23; 57.2 nA in W21;
limit 0.5 uA) where ds_imon reads 7.0 nA: the two benches reach 0.1 mA
differently (imon after 20 mA, ds_imon stepping up), and the difference
was not traced; nor was the fall from W21 to W23, which came with the
settling window.

Through load_step's 2 to 20 mA step (ds_imon_step, tt, run D-ws): IMON
from 2.004 to 20.010 uA with no overshoot, within 5 % 0.236 us after the
step.

### 4.6 What the transient-boost capacitor contributes

load_step with every cell as its schematic, with the TBC as designed,
with both its plates on AMPOUT (no coupling) and with four times its area
(design review R15, R27; What the transient-boost capacitor contributes,
section 2, written by `make tbc-record`, run MG-42, on the 20 mm pass
device before the release sink and ea's M7/M8 change):

| Figure | Corner | as designed | no coupling | four times the area | Unit |
|---|---|---|---|---|---|
| undershoot | tt | 126.36 | 126.67 | 126.19 | mV |
| undershoot | ss_hot | 156.12 | 156.27 | 156.03 | mV |
| release overshoot | tt | 131.64 | 136.36 | 128.55 | mV |
| release overshoot | ss_hot | 149.76 | 152.06 | 148.14 | mV |
| VG dip | tt | 45.80 | 45.93 | 45.74 | mV |
| VG dip | ss_hot | 58.47 | 58.56 | 58.42 | mV |
| settling to 0.5 % after the release | tt | 0.205 | 0.176 | 0.255 | us |
| settling to 0.5 % after the release | ss_hot | 0.244 | 0.206 | 0.381 | us |

The TBC's share of the undershoot, no coupling minus as designed, is
0.31 mV at tt and 0.15 mV at ss_hot, against the 10 mV that design review
R27 asks. Three attempts to make it count are recorded and none was kept
(design failures, F40): within the 10 ns edge AMPOUT rises only 8 to 13 mV
by VOUT's minimum, since the feedback tap does not follow VOUT in the edge
and AMPOUT is the dominant pole, so no gate that the TBC couples onto moves
the 0.3 mA of gate current that the VG dip lacks. The undershoot at
ss_hot was brought from 170.8 to 152.7 mV by the 20 mm pass device and a
stronger pull-up instead (F41 to F43). The TBC acts on the recovery after
the peaks, as the settling times show.

### 4.7 Release sink

An hv NMOS, MSK (60 um), from VOUT to VSS, driven as a 35:1 mirror of MD
by a detector on FBF: FBF follows FBT through RF (0.5 MOhm) scaled to
28/29 by RG (28 RF), so the sink trips with FBT about FBT / 29, 22 to
25 mV, above VREF_I and follows the trim code; a 350 fF capacitor CC from
VOUT lets FBF see 0.59 of VOUT on fast edges, since FBT itself lags VOUT
by about 15 ns (design failures, F30). The detector's bias comes from
VBN_BOOST, the replica's boost diode, held by about 1 MOhm and 1.4 pF
(1.4 us) so that it keeps its 20 mA value through the release (design
review R22), expanded above about 2.5 mA and capped. While OFF, OFFB pulls
MSK's gate to AUX and cuts MD: VOUT is discharged and held at 0 V with no
AUX current (design review R23).

The project's rows (W21; section 4.1):

| Figure | tt | ss_cold | ss_hot | ff_hot | Limit | Unit |
|---|---|---|---|---|---|---|
| release_overshoot, load_step's release | 67.15 | 64.90 | 85.94 | 68.45 | at most 100 | mV |
| powerdown_overshoot, EN falling with the release | 67.21 | 64.96 | 85.98 | 68.52 | at most 100 | mV |
| VOUT under 10 mV after EN falls | 38 | 46 | 52 | 37 | | ns |

Without the sink the release rose 132.7 to 163.8 mV (W20), to 1.364 V at
ff_hot. The sink alone (bench sinkdelay, no row yet; run LD-6), FBT 20 mV
over its threshold with its bias at 40 % of its 20 mA value, to 10 mA of
sink current:

| Figure | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|
| threshold at FBT | 23.1 | 23.4 | 25.2 | 22.2 | mV |
| delay to 10 mA (target 5 ns) | 4.04 | 3.47 | 7.36 | 5.26 | ns |
| rest current | 0.005 | 0.002 | 0.07 | 1.6 | nA |

In regulation the sink draws at most 3.9 nA over the corners at 20 mA
(section 4.4) and at most 2.09 pA over codes 0 to 15 and 40 mismatch
samples at tt (trimcurve, run SK-33). Its bias costs 1.3 uA at 0.1 mA
(quiescent 109.27 against 107.94 uA with the 10 mm pass device, run
SK-22) and, by the prototype's operating point, about 0.3 mA from AUX at
20 mA (an estimate, not a recorded run). Its limits are in section 8.

### 4.8 Wake-up at light load and the step 2 us after enable

Regulation is promised 2 us after EN at every load in range. The wakeup
bench at 0.1 mA (row wakeup_light_load, at most 2 us) reads EN to VOUT
within 1.5 % of 1.20 V for good, the later of wake-ups A (from 0 V) and B
(EN low for 0.1 us after a burst). The lane's burst may start as soon as
regulation is promised: the bench wake_step steps the load from 2 to 20 mA
in 10 ns 2 us after EN rises, from a discharged output at 2 mA, and the
row undershoot_after_enable holds it to the specification's 180 mV beside
load_step's settled step; its stretch row (120 mV) reads the same step
beside the settled step's (run W27):

| Figure | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|
| EN to VOUT within 1.5 % of 1.20 V for good, 0.1 mA | 1.119 | 1.324 | 1.098 | 1.044 | us |
| VOUT's peak after EN, under the band's top (1.218 V), 0.1 mA, the higher of A and B | 10.1 | 11.0 | 5.9 | 7.7 | mV |
| EN to VOUT within 1 % of final, 2 mA (wakeup) | 1.172 | 1.258 | 1.122 | 1.112 | us |
| undershoot, step 2 us after EN | 122.18 | 107.69 | 152.59 | 145.72 | mV |
| undershoot, settled step (section 4.4) | 124.47 | 107.40 | 152.93 | 148.48 | mV |

The transient pull-up MPT2 is held off (its gate GT at AUX, by MPTS) while
BOOST is high, through every soft start. Its gate then returns through the
settling window: while VRAMP is below about half AUX, a second bias diode
MDT2 (fifteen MDT) and sink MDTN2 (fifteen MDTN) join GB, so GT is at its
bias within about 0.6 us of the soft start's end and MPT2 carries its
idle current when the step comes; without the window GT returned in 6 to
8 us and the step 2 us after EN read up to 193.81 mV (design failures,
F52).

At 0.1 mA the buffer, its tails at 5 uA, would sink MPT2's idle current
only with VG some 90 mV above AMPOUT, an offset that the unboosted error
amplifier builds over microseconds while VOUT stands 20 to 33 mV high
(2.186 us at ss_cold without the mend, run LU-1; F56). The hand-over sink
takes that current instead: while the window is open MHI copies MPT2's
idle from GB and sinks it from VG; when the window closes its gate HS is
held on 1 pF and let down at 20 to 30 mV/us by a floor of tens of nA, so
MHI hands the current over to the buffer as the error amplifier follows.
HS rests at VSS: DC and the quiescent current are unchanged, the phase
margin 51.78 deg against 51.92 in W26 (F58; its operating point at
ss_cold, section 8). A window sink of five MDTN also met the 0.1 mA row, but raised the
step 2 us after EN to 170.75 mV at ss_hot (run W26), past a tenth over the
stretch undershoot's figure, and was undone.

At the crossings of VIN 1.4 and 1.6 V, AUX 3.0 and 3.6 V and -40 and
105 C with tt, ss and ff devices (24 each, run HS-4) the 0.1 mA wake-up
takes 0.932 to 1.167 us (tt, 105 C, VIN 1.4 V, AUX 3.6 V the latest), and
the step 2 us after EN reads 98.93 to 152.59 mV (ss, 105 C, VIN 1.4 V,
AUX 3.0 V the worst).

## 5. Typical curves

Each curve is drawn by doc/curves.py from run D-hs at tt (VIN 1.5 V, AUX
3.3 V, 27 C) unless it names its corners, with the core and the pass device
extracted, and says so in its footer.

### 5.1 Load step

VOUT and VG, 2 to 20 mA and back, 10 ns edges:

![load step](load_step.png)

### 5.2 Rejection of VIN ripple

PSR against frequency at 0.1, 2 and 20 mA, at tt and at ss_hot (VIN 1.4 V,
AUX 3.0 V, 105 C, where the pass device is nearest the edge of saturation);
at 1 MHz 24.4 / 31.1 / 42.2 dB at tt and 22.3 / 27.9 / 37.1 dB at ss_hot.
The locked row holds 20 mA (30 dB); at light load the pass device's gm is
small and the rejection is lower, a limit no row sets (section 8):

![PSR](psr.png)

### 5.3 Loop gain and phase

Loop gain by Middlebrook injection at the feedback node, 0.1 and 20 mA;
crossing 0.43 MHz with 58.7 deg at 0.1 mA, 3.91 MHz with 54.7 deg at 20 mA:

![loop gain](loop.png)

### 5.4 Wake-up

VOUT from EN rising at 2 mA, to within 1 % in 1.173 us at tt from a
discharged output (A) and in 1.122 us on a re-enable 0.1 us after a 20 mA
burst (B). In B the sink has discharged VOUT in the 0.1 us that EN was low,
so both start from 0 V and rise on the soft-start ramp (design review R23,
R24). After the ramp VOUT rises 6.5 mV (A) and 7.0 mV (B) above its final
value as the pull-up's idle current comes on through the settling window
(section 4.8; 1.5 and 1.7 mV without it, run WS-9):

![wake-up](wakeup.png)

### 5.5 Release sink

VOUT and the sink's current through a release, 20 to 2 mA in 10 ns with EN
high, and through a power-down, EN falling as the load is released (bench
ds_sink): overshoot 67.3 mV in both, the sink's peak 10.6 and 27.8 mA. On
the release VOUT rings some 20 mV peak to peak near 120 MHz for about
80 ns while the sink acts (section 8):

![release sink](sink.png)

### 5.6 VOUT against trim code

VOUT at each code, 2 mA, at tt, ss_cold, ss_hot and ff_hot (each at its
own supplies and temperature); largest step 0.949 % of VOUT at code 8:

![trim curve](trimcurve.png)

### 5.7 IMON against load

IMON into 20 kOhm and 1 pF, 0.1 to 20 mA, at tt, ss_cold, ss_hot and
ff_hot (each at its own supplies and temperature), with the gain error
below; at most 0.259 % over 2 to 20 mA, offset at most 8.7 nA at 0.1 mA:

![IMON against load](imon.png)

### 5.8 IMON through a load step

VOUT and IMON through the 2 to 20 mA step with 10 ns edges, tt; IMON within
5 % in 0.236 us, VOUT undershoot 124.45 mV:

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

VOUT at code 8 against 1.20 V, run W23, 40 mismatch samples at tt: from
-0.218 % to +0.600 %, mean +0.246 %, standard deviation 0.231 %; without
mismatch +0.311 % (W21: -0.125 % to +0.751 %, mean +0.329 %, standard
deviation 0.219 %; the settling window's devices shift the draws of every
cell after the core, design failures F50). Without mismatch VOUT sits
0.31 % high since the sink's divider takes about 21 nA from FBT (design
failures, F36). Codes kept:

| Code | 7 | 8 |
|---|---|---|
| Samples | 10 | 30 |

After trim the worst error over the 40 samples, held over supply,
temperature and load, is 0.636 % (sample 20; mean 0.380 %, sigma 0.133 %),
against 1.5 % (section 4.1); W21 gave 0.581 % (sample 22; mean 0.387 %,
sigma 0.110 %). W20, before ea's M7/M8 grew and the sink,
gave 1.036 % (sample 26; mean 0.348 %, sigma 0.192 %). The rise from
0.746 % (W2) to 1.052 % (W13) came with commit 50998c1, which took two
devices out of bias ahead of the core in the netlist, so that every core
mismatch draw moved; the spread itself did not change (design failures,
F50). Its largest term, the load term at 0.1 mA, came from the EA's fixed
sinks M7/M8, now 16.8u/8u (F51).

## 7. Layout

The core is drawn by layout/core.tcl in Magic: 289.2 um x 222.7 um as the
script reports it (its bounding box 300.1 um wide, as CFT's 74 um plate
reaches past the script's count), 66,838 um2 (run W27, the sign-off's area;
58,799 um2 in W23, before the hand-over sink of section 4.8, design
failures F58; 52,002 um2 in W21, before the settling window, F52; 43,319
um2 in W17, before ea's M7/M8 grew to 16.8u/8u, F51). Devices stand in six
rows, each device in its own guard ring, the five MIM capacitors (Cc,
TBC, CFT, CGB, CHS) in a column on the right. The settling window's MDT2
stands beside MPT2 in row F with MPT2's 20 um fingers, MDTN2 beside MDTN
in row B, and its four inverters at the lane ends of rows B and F, so that
VRAMP's new tracks stay short (design failures, F55). The hand-over
sink's MHD and MHI stand at the end of row A, so that their gate HS runs
in the channel above it, where WN and WP reach only the window's
inverters (0.2 fF each onto HS, extracted); MHS and one half of MHF at the
end of row B, the other half at the end of row A; MHR beside MDT in row E
(F58). The plot is from D-hs:

![core layout](core_layout.png)

Matching: the EA input pair is a cross-quad with a dummy at each end of
each row; M9/M10 and M1/M2 are single gates with alternating drains
(fingers ABBAABBA); M3/M4 and M7/M8 are ABBA.

The two rules measured on the drawn core (layout/measure_rules.py, `make
rules` in W23):

| Rule | Measured | Kit limit |
|---|---|---|
| LU.b: N+ area to its nearest substrate tie | at most 6.325 um, 35 of 35 areas | 20 um |
| wide-line spacing, Metal1 to Metal5 and TopMetal2 | no violation | |

The pass device is drawn by layout/pass.tcl in Magic: 95.7 um x 453.0 um,
43,357 um2 (run W21, the sign-off's area), 20 mm of gate since design
failures F41 (10 mm, 21,755 um2, in W17). Twenty rows, each one kit
sg13_hv_nmos cell of 104 fingers of 10 um x 0.45 um in one diffusion
inside its own guard ring: a dummy finger, pass fingers, the sense pair on
one SD stripe, pass fingers, a dummy finger. Each stripe rises on Metal2 to
its bus in the channel below the row (Metal3: VOUT, VIN, SD); the gates
rise every ten fingers to a VG track in the channel above, and the VG
tracks join Metal4 lanes at both edges, so the gate comb is fed from both
ends. Four TopMetal2 straps, VOUT VIN VOUT VIN, 16.9 um wide and 6 um
apart, run over the array and reach their buses through via stacks. Ports:
VIN and VOUT on the straps, VG and SD on Metal4 lanes, VSS on a Metal1 bar
joined to each row's guard ring.

![pass layout](pass_layout.png)

Matching: the forty sense fingers sit in the array's own diffusion, two
per row, sharing their source stripes with pass fingers, so they see the
pass fingers' surroundings; in row k the sense pair follows a = 2, 6, 12,
16, 22, 26, 32, 36, 42, 46, 54, 58, 64, 68, 74, 78, 84, 88, 94, 98 pass
fingers, so rows k and 19 - k are point-symmetric about the array's centre
and the sense fingers' centroid is the pass fingers'. A dummy finger (drain and source on VOUT) ends each
row. The divider's tap is not in the cell: it stays on the VOUT pin's own
sense line in the top level (design review R20).

The two rules measured on the drawn pass device (`make rules` after W21):

| Rule | Measured | Kit limit |
|---|---|---|
| LU.b: N+ area to its nearest substrate tie | at most 6.325 um, 20 of 20 areas | 20 um |
| TM2.bR: TopMetal2 straps over 5 um wide and 50 um long, spacing | 6.000 um, 4 straps | 5 um |
| wide-line spacing, Metal1 to Metal5 | no violation | |

The macro's drawn area so far is the two cells, 66,838 + 43,357 = 110,195
um2 (run W27); bias, fbtrim, clamp, lshift, imon and the sink are not
drawn and no floorplan joins the cells (section 8).

## 8. Known limits

- Undershoot, stretch rows (120 mV), read over load_step's settled step
  and the step 2 us after EN: 152.93 mV at ss_hot on the settled step,
  the worse of the two (152.59 mV 2 us after EN), and 148.48 mV at ff_hot
  (run W27); the 20 mm follower's own Vgs step is about 126 mV at ss_hot
  and VG still dips 53.7 mV (design failures, F41, F43).
- PSR at 1 MHz, stretch row (40 dB): 37.06 dB at ss_hot (run W27; 37.06 dB in W21); the
  pass device's gm/gds is 17 at VIN 1.4 V and 20 mA (F41, F42).
- PSR at light load: at 1 MHz 24.4 dB at 0.1 mA and 31.1 dB at 2 mA at
  tt, 22.3 and 27.9 dB at ss_hot (run D-ws, section 5.2; 24.6 and 22.5 dB
  at 0.1 mA in D-sink), about 4 dB below the 10 mm device's (run D-pass);
  the locked row and its 30 dB are at 20 mA, and no row bounds the lighter
  loads.
- The hand-over sink's operating point (section 4.8): the operating
  points of loop, psr and imonloop at ss_cold are found only by ngspice's
  transient fallback since the sink was drawn (run W27, the sign-off's
  note); not traced beyond a scratch copy of loop's deck, which finds it
  directly with the sink's replica or output taken out (run HS-5).
- The TBC's share of the undershoot: 0.15 mV at ss_hot against the 10 mV
  of design review R27, after three recorded attempts (section 4.6).
- The model's record (design review R11): 280.37 mV worst, from 0.1 mA in
  1 ns, against the project's 180 mV (run W27); out of reach within the
  quiescent limit (design failures, F17) and printed as unmet, its three
  attempts as record files (design review R26). The model's own step row
  no longer catches the pull-up slip with the 20 mm pass device (172.16 mV
  against 180 mV in W27, F46): a listed miss, and the reason a --release run of
  the whole regulator ends SIGNOFF FAIL.
- The release sink: its delay at 40 % bias, 7.36 ns at ss_hot and 5.26 ns
  at ff_hot, misses the 5 ns target (run LD-6); its input at FBT is 9 to
  13 fF above 5 MHz but 134 fF at 1 MHz, through RF, against the plan's
  20 fF (a scratch AC deck at tt); its divider takes about 21 nA from FBT
  and moves VOUT up 0.31 % before trim, so the held error after trim
  reads 0.38 to 0.53 % over the corners (F36); on a release VOUT rings
  some 20 mV peak to peak near 120 MHz for about 80 ns while the sink
  acts (section 5.5, F35); and it roughly doubles the trim bench's time
  (F37). Each stands in signoff/pending.
- IMON at light load: its offset is 7.1 to 8.7 nA in ds_imon, so at
  0.1 mA the reading is 7 to 9 % high (run D-ws), and 16.9 nA at ss_cold
  in the imon bench (W23); the gain rows are held at 2, 10 and 20 mA.
  IMON comes up only 5 to 7 us after EN at 2 mA (design failures, F33).
  The model does not carry IMON.
- Power-down current at 105 C: 0.678 uA at ff_hot (W27; 0.669 uA in W26, 0.673 uA in W23; limit 2 uA),
  0.435 uA with the 10 mm pass device (W20): the wider device leaks more.
- Bias, fbtrim, clamp, imon, the sink and the level shifters are not
  drawn, and no floorplan joins the drawn core and pass device: the wires
  between the blocks (the VIN and VOUT straps to the pins, 0.2 Ohm each;
  the VG wire from the core, 30 Ohm and 50 fF; the SD wire to imon, 25 fF)
  are estimated in the top level, and the extraction carries capacitance
  only, so no drawn strap adds resistance in simulation. Output noise,
  the start-up rows and a current limit are not built yet.
