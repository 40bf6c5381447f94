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

Runs: every figure below names its run. W26 is CI (`.ci/run`, the three
sign-offs without --release) on a clean clone of commit 0d88919,
2026-12-26, the settling window of section 4.8 with its sink at five MDTN;
sections 4.1, 4.8 and 8 and the core's area are read from it. W23 is the
same CI at commit 664c5f5, 2026-12-26, the window's sink then at fifteen
MDTN; the figures that still name W23 or D-ws were not re-read. D-ws is `make
datasheet` at the same commit after W23, with W23's values (ds_ benches
at tt; PSR at tt and ss_hot at three loads; the trim curve and IMON
against load at four corners). W21 is `signoff run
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
blocks are estimated in the top level; so in W23, D-ws and W26. Every other
run named below (W17, W20, D-pass, P-3, SK-, MG-, TE-, LD-, WS- and LW- runs)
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
        BOOST is high; while VRAMP < ~AUX/2 its bias diode MDT sixteen-fold and its sink MDTN
        six-fold, so GT is within ~40 mV of its bias about 1 us after the soft start's end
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
mismatch samples at tt; run W26. The table is generated by
doc/datasheet_tables.py from W26's spec/values.csv. The sign-off writes
"schematic" for a row whenever any block of its deck is a schematic: in
every row the core and the pass device are the extracted layouts, the rest
schematic (section 1). A worst value past its limit is marked so; the two
stretch rows and the model's record are the rows so marked (section 8).

Generated by doc/datasheet_tables.py from build/signoff/scirail/spec/values.csv; do not edit.

| Parameter | Limit | Least | Typical | Worst | Unit | Netlist |
|---|---|---|---|---|---|---|
| VOUT error from 1.20 V after trim, code held from 27 C over supply, temperature and 0.1 to 20 mA | at most 1.5 | 0.38161 | 0.43725 | 0.533 (ff_hot) | % | schematic |
| VOUT error after trim, 40 mismatch samples at the typical corner | at most 1.5 | 0.12039 | 0.37025 (mean of 40) | 0.63938 (tt sample 22) | % | schematic |
| VOUT at code 0 below VOUT at mid-code (8) | at least 6 | 6.3495 | 6.3495 | 6.3495 (tt) | % | schematic |
| VOUT at code 15 above VOUT at mid-code (8) | at least 6 | 6.3037 | 6.3044 | 6.3037 (ff_hot) | % | schematic |
| largest VOUT step between neighbouring codes, in percent of VOUT at mid-code | at most 1 | 0.94799 | 0.94872 | 0.94916 (ss_hot) | % | schematic |
| VOUT undershoot, 2 to 20 mA load step with 10 ns edges | at most 180 | 107.36 | 124.44 | 152.94 (ss_hot) | mV | schematic |
| stretch: VOUT undershoot, 2 to 20 mA with 10 ns edges | at most 120 | 107.36 | 124.44 | 152.94 (ss_hot), past the limit | mV | schematic |
| rejection of VIN ripple at 1 MHz, 20 mA load | at least 30 | 37.066 | 42.206 | 37.066 (ss_hot) | dB | schematic |
| stretch: rejection of VIN ripple at 1 MHz, 20 mA load | at least 40 | 37.066 | 42.206 | 37.066 (ss_hot), past the limit | dB | schematic |
| loop phase margin by Middlebrook injection at the feedback node, 0.1 and 20 mA | at least 45 | 51.925 | 54.659 to 58.721 | 51.925 (ss_hot iload=0.02) | deg | schematic |
| EN rising to VOUT within 1% of its final value, 2 mA load | at most 2 | 1.1083 | 1.1727 | 1.2539 (ss_cold) | us | schematic |
| current from VIN and AUX together at 0.1 mA load, less the load current | at most 120 | 112.57 | 112.57 | 112.57 (tt) | uA | schematic |
| current from VIN and AUX with EN low, bench bias current excluded, 105 C | at most 2 | 0.12219 | 0.23969 | 0.66913 (ff_hot temp=105) | uA | schematic |
| Verilog-A model undershoot against the transistors, as \|model / transistors - 1\| | at most 20 | 10.948 | 10.948 | 10.948 (tt) | % | schematic |
| phase margin of the IMON amplifier's loop by Middlebrook injection at the sense drain, 0.1 and 20 mA | at least 45 | 70.634 | 71.554 to 79.99 | 70.634 (ff_hot iload=0.0001) | deg | schematic |
| VOUT overshoot on the load's release, 20 to 2 mA with 10 ns edges | at most 100 | 64.914 | 67.214 | 86.048 (ss_hot) | mV | schematic |
| peak VOUT above its value before EN falls, load released from 20 to 2 mA in 10 ns at the same instant | at most 100 | 65.021 | 67.297 | 86.027 (ss_hot) | mV | schematic |
| VOUT undershoot, 2 to 20 mA step with 10 ns edges 2 us after EN rises, from 0 V at 2 mA | at most 180 | 145.35 | 145.35 | 170.75 (ss_hot) | mV | schematic |
| EN rising to VOUT within 1.5 % of 1.20 V for good, 0.1 mA load | at most 2 | 1.0361 | 1.113 | 1.3196 (ss_cold iload=0.0001) | us | schematic |
| VIN at which the clamp's VIN_OK lets the regulator start, EN high, AUX 3.0 and 3.6 V | at most 1.35 | 0.9915 | 1.0665 to 1.2165 | 1.2855 (ss_cold vaux=3.6) | V | schematic |
| peak VOUT with EN high and DVDD absent, 0.1 mA load | at most 1.26 | 0.083515 | 0.083515 | 0.34684 (ff_hot) | V | schematic |
| peak VOUT with EN high and IBIAS open, 0.1 mA load | at most 1.26 | 0.082822 | 0.082822 | 0.41696 (ff_hot) | V | schematic |
| peak VOUT with EN high and IBIAS arriving 5 us after the supplies, 0.1 mA load | at most 1.26 | 1.2089 | 1.2125 | 1.2153 (ff_hot) | V | schematic |
| peak VOUT with EN high and VIN arriving last, ramped in 1 us, 0.1 mA load | at most 1.26 | 1.209 | 1.2123 | 1.2157 (ff_hot) | V | schematic |
| peak VOUT with EN high and VIN arriving last, ramped in 100 us, 0.1 mA load | at most 1.26 | 1.2173 | 1.2248 | 1.2336 (ff_hot) | V | schematic |
| peak VOUT with EN high and AUX arriving last, ramped in 1 us, 0.1 mA load | at most 1.26 | 1.2089 | 1.2117 | 1.2156 (ff_hot) | V | schematic |
| peak IMON pin voltage with EN high and DVDD absent, 0.1 mA load | at most 1 | 0.00035215 | 0.00035215 | 0.00084742 (ff_hot) | V | schematic |
| peak IMON pin voltage with EN high and IBIAS open, 0.1 mA load | at most 1 | 0.00034469 | 0.00034469 | 0.00085814 (ff_hot) | V | schematic |
| peak IMON pin voltage with EN high and IBIAS arriving 5 us after the supplies, 0.1 mA load | at most 1 | 0.0022384 | 0.0024055 | 0.0034382 (ff_hot) | V | schematic |
| peak IMON pin voltage with EN high and VIN arriving last, ramped in 1 us, 0.1 mA load | at most 1 | 0.002238 | 0.0023858 | 0.0024014 (ff_hot) | V | schematic |
| peak IMON pin voltage with EN high and VIN arriving last, ramped in 100 us, 0.1 mA load | at most 1 | 0.002182 | 0.0022338 | 0.0023099 (ss_cold) | V | schematic |
| peak IMON pin voltage with EN high and AUX arriving last, ramped in 1 us, 0.1 mA load | at most 1 | 0.0024054 | 0.0047104 | 0.017589 (ff_hot) | V | schematic |
| IMON gain error at 2, 10 and 20 mA, pin held at 0 V | at most 10 | 0.11825 | 0.18545 | 0.26445 (ff_hot) | % | schematic |
| IMON gain error at 2, 10 and 20 mA, pin held at 1.0 V | at most 10 | 0.11665 | 0.1844 | 0.2318 (ff_hot) | % | schematic |
| IMON offset from ILOAD / 1000 at 0.1 mA, pin at 0 and 1.0 V | at most 0.5 | 0.0070577 | 0.0077462 | 0.016898 (ss_cold) | uA | schematic |
| IMON settling to 5 % of its final value after the 2 to 20 mA step with 10 ns edges | at most 2 | 0.22884 | 0.23516 | 0.45291 (ss_hot) | us | schematic |
| IMON gain error at 2, 10 and 20 mA, trimmed part, code held over supply and temperature | at most 10 | 0.14778 | 0.18481 | 0.22825 (ff_hot) | % | schematic |
| IMON gain error at 2, 10 and 20 mA after trim, 40 mismatch samples at the typical corner | at most 10 | 0.30061 | 2.1078 (mean of 40) | 6.9736 (tt sample 17) | % | schematic |
| the model's worst VOUT undershoot, steps from 0.1, 0.5, 2 and 5 mA to 20 mA, 1 and 10 ns edges | at most 180 | 280.56 | 280.56 | 280.56 (tt), past the limit | mV | schematic |
| the model's VOUT undershoot on load_step's step, 2 to 20 mA with 10 ns edges | at most 180 | 138.07 | 138.07 | 138.07 (tt) | mV | schematic |

### 4.2 The drawn cells alone

The core's own row, its buffer loop broken at FB and driving the pass
device (signoff/core.toml, run W26); DRC, LVS, extraction, its LEF abstract
and the planted layout fault passed in the same run:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the VG buffer's own loop, core alone driving the pass device, 0.1 and 20 mA | at least 45 | 87.161 | deg | ff_hot iload=0.02 | 87.161 | 117.37 | met |

The margin is now read from the phase at the crossing taken into one turn,
(-360, 0] deg: with the 20 mm pass device a sharp resonance near 15 kHz
turned the unwrapped phase by a whole turn and the bench had printed
456 deg at ss_hot (design failures, F44).

The pass device's own row (signoff/pass.toml, run W26, as in W21): its effective gate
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
load_step's settled step (run W26):

| Figure | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|
| EN to VOUT within 1.5 % of 1.20 V for good, 0.1 mA | 1.113 | 1.320 | 1.093 | 1.036 | us |
| VOUT's peak after the soft start, under the band's top (1.218 V), 0.1 mA, the higher of A and B | 5.7 | 9.1 | 3.2 | 2.3 | mV |
| EN to VOUT within 1 % of final, 2 mA (wakeup) | 1.173 | 1.254 | 1.128 | 1.108 | us |
| undershoot, step 2 us after EN | 145.35 | 151.71 | 170.75 | 164.04 | mV |
| undershoot, settled step (section 4.4) | 124.44 | 107.36 | 152.94 | 148.48 | mV |

The transient pull-up MPT2 is held off (its gate GT at AUX, by MPTS) while
BOOST is high, through every soft start. Its gate then returns through the
settling window: while VRAMP is below about half AUX, a second bias diode
MDT2 (fifteen MDT) and sink MDTN2 (five MDTN) join GB, so GT comes down
from AUX within about 1 us of the soft start's end, to some 40 mV over its
bias. After the window MDTN alone brings GB to its bias over 1 to 2 us.
At 0.1 mA the buffer, its tails at 5 uA, sinks MPT2's idle current only
with VG some 90 mV above AMPOUT; arriving over that time, the offset is
followed by the unboosted error amplifier with VOUT a few mV high. With
fifteen MDTN in the window the idle current came on within 0.6 us, and VOUT
rose 20 to 33 mV, 2.186 us at ss_cold (run LW-1; design failures, F56);
without the window GT returned in 6 to 8 us and the step 2 us after EN
read up to 193.81 mV (F52).

At the supply crossings (VIN 1.4 and 1.6 V, AUX 3.0 and 3.6 V at each
corner, run LW-6) the 0.1 mA wake-up takes 1.036 to 1.326 us (ss_cold, VIN
1.6 V, AUX 3.0 V the latest), VOUT peaking at least 2.3 mV under the
band's top (ff_hot), and the step 2 us after EN reads 167.85 to 170.75 mV
at ss_hot and 164.04 to 165.38 mV at ff_hot.

## 5. Typical curves

Each curve is drawn by doc/curves.py from run D-ws at tt (VIN 1.5 V, AUX
3.3 V, 27 C) unless it names its corners, with the core and the pass device
extracted, and says so in its footer. They were not redrawn for the
window's sink at five MDTN (section 4.8); the wake-up curve (5.4) shows
the 2 mA wake-up with fifteen.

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

The core is drawn by layout/core.tcl in Magic: 251.7 um x 217.1 um as the
script reports it (its bounding box 262.6 um wide, as CFT's 74 um plate
reaches past the script's count), 57,008 um2 (run W26, the sign-off's area;
58,799 um2 in W23 with the window's sink at fifteen MDTN in three fingers,
now five in one, design failures F56; 52,002 um2 in W21, before the settling
window of section 4.8, F52; 43,319 um2 in W17, before ea's
M7/M8 grew to 16.8u/8u, F51). Devices stand in six rows, each device in
its own guard ring, the four MIM capacitors (Cc, TBC, CFT, CGB) in a column
on the right. The settling window's MDT2 stands beside MPT2 in row F with
MPT2's 20 um fingers, MDTN2 beside MDTN in row B, and its four inverters at
the lane ends of rows B and F, so that VRAMP's new tracks stay short
(design failures, F55). The plot is from D-ws and not redrawn: MDTN2 there
still has three 4.25 um fingers, now one:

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

The macro's drawn area so far is the two cells, 57,008 + 43,357 = 100,365
um2 (run W26); bias, fbtrim, clamp, lshift, imon and the sink are not
drawn and no floorplan joins the cells (section 8).

## 8. Known limits

- Undershoot, stretch row (120 mV): 152.94 mV at ss_hot, 148.48 mV at
  ff_hot (run W26); the 20 mm follower's own Vgs step is about 126 mV at
  ss_hot and VG still dips 53.7 mV (design failures, F41, F43).
- PSR at 1 MHz, stretch row (40 dB): 37.07 dB at ss_hot (run W26; 37.06 dB in W21); the
  pass device's gm/gds is 17 at VIN 1.4 V and 20 mA (F41, F42).
- PSR at light load: at 1 MHz 24.4 dB at 0.1 mA and 31.1 dB at 2 mA at
  tt, 22.3 and 27.9 dB at ss_hot (run D-ws, section 5.2; 24.6 and 22.5 dB
  at 0.1 mA in D-sink), about 4 dB below the 10 mm device's (run D-pass);
  the locked row and its 30 dB are at 20 mA, and no row bounds the lighter
  loads.
- Margins after enable (section 4.8): at 0.1 mA VOUT peaks 2.3 mV under
  the band's top at ff_hot after the soft start (run W26), and the step
  2 us after EN reads 170.75 mV at ss_hot against 180 mV: the settling
  window trades one against the other (design failures, F56, F57).
- The TBC's share of the undershoot: 0.15 mV at ss_hot against the 10 mV
  of design review R27, after three recorded attempts (section 4.6).
- The model's record (design review R11): 280.55 mV worst, from 0.1 mA in
  1 ns, against the project's 180 mV (run W23); out of reach within the
  quiescent limit (design failures, F17) and printed as unmet, its three
  attempts as record files (design review R26). The model's own step row
  no longer catches the pull-up slip with the 20 mm pass device (172.11 mV
  against 180 mV in W23, F46): a listed miss, and the reason a --release run of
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
- Power-down current at 105 C: 0.669 uA at ff_hot (W26; 0.673 uA in W23, 0.665 uA in W21; limit 2 uA),
  0.435 uA with the 10 mm pass device (W20): the wider device leaks more.
- Bias, fbtrim, clamp, imon, the sink and the level shifters are not
  drawn, and no floorplan joins the drawn core and pass device: the wires
  between the blocks (the VIN and VOUT straps to the pins, 0.2 Ohm each;
  the VG wire from the core, 30 Ohm and 50 fF; the SD wire to imon, 25 fF)
  are estimated in the top level, and the extraction carries capacitance
  only, so no drawn strap adds resistance in simulation. Output noise,
  the start-up rows and a current limit are not built yet.
