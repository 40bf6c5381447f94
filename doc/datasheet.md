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
stage. Ten sense fingers beside the pass device feed a load-current monitor
that sources ILOAD / 1000 at the IMON pin for the lane's telemetry.

Runs: every figure below names its run. W13 is CI (`.ci/run`, empty HOME)
on a clean clone at commit a0e56c0, 2026-12-25: `signoff run
signoff/core.toml -j 8` and `signoff run signoff/scirail.toml -j 8`. D-all
is the benches of `make datasheet` and doc/curves.py at commit 5859a29
(ds_ benches at tt, the trim curve and IMON against load at four corners);
from there to a0e56c0 the pass device was split into ten rows (design
failures, F25) and the trim bench cut, nothing else of the circuit. C-rec
is `make tbc-record` at commit f57c055. In all, the core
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
mismatch samples at tt; run W13. The table is generated by
doc/datasheet_tables.py from W13's spec/values.csv. The sign-off writes
"schematic" for a row whenever any block of its deck is a schematic: in
every row the core is the extracted layout, the rest schematic (section 1).
A worst value past its limit is marked so; the two stretch rows, the
model's record and IMON's gain over the 40 samples are the rows so marked
(section 8).

| Parameter | Limit | Least | Typical | Worst | Unit | Netlist |
|---|---|---|---|---|---|---|
| VOUT error from 1.20 V after trim, code held from 27 C over supply, temperature and 0.1 to 20 mA | at most 1.5 | 0.038555 | 0.04587 | 0.057174 (ff_hot) | % | schematic |
| VOUT error after trim, 40 mismatch samples at the typical corner | at most 1.5 | 0.051354 | 0.34789 (mean of 40) | 1.0521 (tt sample 26) | % | schematic |
| VOUT at code 0 below VOUT at mid-code (8) | at least 6 | 6.348 | 6.3481 | 6.348 (ff_hot) | % | schematic |
| VOUT at code 15 above VOUT at mid-code (8) | at least 6 | 6.305 | 6.3052 | 6.305 (ff_hot) | % | schematic |
| largest VOUT step between neighbouring codes, in percent of VOUT at mid-code | at most 1 | 0.94895 | 0.94905 | 0.94911 (ss_cold) | % | schematic |
| VOUT undershoot, 2 to 20 mA load step with 10 ns edges | at most 180 | 115.09 | 134.13 | 169.88 (ss_hot) | mV | schematic |
| stretch: VOUT undershoot, 2 to 20 mA with 10 ns edges | at most 120 | 115.09 | 134.13 | 169.88 (ss_hot), past the limit | mV | schematic |
| rejection of VIN ripple at 1 MHz, 20 mA load | at least 30 | 32.886 | 41.704 | 32.886 (ss_hot) | dB | schematic |
| stretch: rejection of VIN ripple at 1 MHz, 20 mA load | at least 40 | 32.886 | 41.704 | 32.886 (ss_hot), past the limit | dB | schematic |
| loop phase margin by Middlebrook injection at the feedback node, 0.1 and 20 mA | at least 45 | 56.868 | 58.213 to 63.501 | 56.868 (ss_hot iload=0.02) | deg | schematic |
| EN rising to VOUT within 1% of its final value, 2 mA load | at most 2 | 1.0736 | 1.1307 | 1.1957 (ss_cold) | us | schematic |
| current from VIN and AUX together at 0.1 mA load, less the load current | at most 120 | 108 | 108 | 108 (tt) | uA | schematic |
| current from VIN and AUX with EN low, bench bias current excluded, 105 C | at most 2 | 0.10195 | 0.1839 | 0.43575 (ff_hot temp=105) | uA | schematic |
| Verilog-A model undershoot against the transistors, as \|model / transistors - 1\| | at most 20 | 11.732 | 11.732 | 11.732 (tt) | % | schematic |
| phase margin of the IMON amplifier's loop by Middlebrook injection at the sense drain, 0.1 and 20 mA | at least 45 | 64.95 | 65.75 to 77.643 | 64.95 (ff_hot iload=0.0001) | deg | schematic |
| VIN at which the clamp's VIN_OK lets the regulator start, EN high, AUX 3.0 and 3.6 V | at most 1.35 | 0.9915 | 1.0665 to 1.2165 | 1.2855 (ss_cold vaux=3.6) | V | schematic |
| peak VOUT with EN high and DVDD absent, 0.1 mA load | at most 1.26 | 0.13207 | 0.13207 | 0.62213 (ss_hot) | V | schematic |
| peak VOUT with EN high and IBIAS open, 0.1 mA load | at most 1.26 | 0.12815 | 0.132 | 0.4703 (ff_hot) | V | schematic |
| peak VOUT with EN high and IBIAS arriving 5 us after the supplies, 0.1 mA load | at most 1.26 | 1.2049 | 1.2049 | 1.2055 (ff_hot) | V | schematic |
| peak VOUT with EN high and VIN arriving last, ramped in 1 us, 0.1 mA load | at most 1.26 | 1.2049 | 1.2049 | 1.2055 (ff_hot) | V | schematic |
| peak VOUT with EN high and VIN arriving last, ramped in 100 us, 0.1 mA load | at most 1.26 | 1.2153 | 1.2206 | 1.227 (ff_hot) | V | schematic |
| peak VOUT with EN high and AUX arriving last, ramped in 1 us, 0.1 mA load | at most 1.26 | 1.2049 | 1.2049 | 1.2055 (ff_hot) | V | schematic |
| peak IMON pin voltage with EN high and DVDD absent, 0.1 mA load | at most 1 | 0.00047191 | 0.00047191 | 0.0014635 (ss_hot) | V | schematic |
| peak IMON pin voltage with EN high and IBIAS open, 0.1 mA load | at most 1 | 0.00047197 | 0.00047197 | 0.0010794 (ff_hot) | V | schematic |
| peak IMON pin voltage with EN high and IBIAS arriving 5 us after the supplies, 0.1 mA load | at most 1 | 0.0026061 | 0.0059392 | 0.0086026 (ff_hot) | V | schematic |
| peak IMON pin voltage with EN high and VIN arriving last, ramped in 1 us, 0.1 mA load | at most 1 | 0.0023858 | 0.0026055 | 0.0060986 (ff_hot) | V | schematic |
| peak IMON pin voltage with EN high and VIN arriving last, ramped in 100 us, 0.1 mA load | at most 1 | 0.0021809 | 0.0022465 | 0.0073235 (ff_hot) | V | schematic |
| peak IMON pin voltage with EN high and AUX arriving last, ramped in 1 us, 0.1 mA load | at most 1 | 0.0026106 | 0.0056531 | 0.0077569 (ff_hot) | V | schematic |
| IMON gain error at 2, 10 and 20 mA, pin held at 0 V | at most 10 | 0.0997 | 0.1662 | 0.2429 (ff_hot) | % | schematic |
| IMON gain error at 2, 10 and 20 mA, pin held at 1.0 V | at most 10 | 0.09875 | 0.1631 | 0.2103 (ff_hot) | % | schematic |
| IMON offset from ILOAD / 1000 at 0.1 mA, pin at 0 and 1.0 V | at most 0.5 | 0.0069825 | 0.0076726 | 0.0085772 (ff_hot) | uA | schematic |
| IMON settling to 5 % of its final value after the 2 to 20 mA step with 10 ns edges | at most 2 | 0.19146 | 0.2003 | 0.40491 (ss_hot) | us | schematic |
| IMON gain error at 2, 10 and 20 mA, trimmed part, code held over supply and temperature | at most 10 | 0.12863 | 0.16564 | 0.20889 (ff_hot) | % | schematic |
| IMON gain error at 2, 10 and 20 mA after trim, 40 mismatch samples at the typical corner | at most 10 | 0.19588 | 2.7864 (mean of 40) | 10.666 (tt sample 10), past the limit | % | schematic |
| the model's worst VOUT undershoot, steps from 0.1, 0.5, 2 and 5 mA to 20 mA, 1 and 10 ns edges | at most 180 | 298.41 | 298.41 | 298.41 (tt), past the limit | mV | schematic |
| the model's VOUT undershoot on load_step's step, 2 to 20 mA with 10 ns edges | at most 180 | 149.87 | 149.87 | 149.87 (tt) | mV | schematic |

### 4.2 The drawn core alone

The core's own row, its buffer loop broken at FB and driving the pass
device (signoff/core.toml, run W13); DRC, LVS, extraction and the planted
layout fault passed in the same run:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the VG buffer's own loop, core alone driving the pass device, 0.1 and 20 mA | at least 45 | 66.918 | deg | ff_hot iload=0.02 | 66.918 | 86.546 | met |

### 4.3 The model

The Verilog-A model (models/scirail_ldo.va) is fitted at the corner from
block simulations of the transistors by the model bench, run W13 at tt; the
gate charge, buffer and pull-up at 0.1, 2 and 20 mA, straight between
them. Its block figures, as fitted:

| Figure | Value | Unit |
|---|---|---|
| EA gain at DC, FBE to AMPOUT | 83.9 | dB |
| EA gain-bandwidth | 4.88 | MHz |
| AMPOUT slew, rising / falling | 4.48 / -9.29 | V/us |
| AMPOUT capacitance (Cc and the buffer's input) | 4.18 | pF |
| pass Cgs at 0.1 / 2 / 20 mA (with MS) | 3.23 / 6.28 / 10.84 | pF |
| pass Cgd + Cgb at 0.1 / 2 / 20 mA (with MS) | 5.25 / 4.79 / 4.20 | pF |
| buffer gm at 0.1 / 2 / 20 mA | 0.283 / 0.572 / 1.36 | mS |
| buffer source limit at 0.1 / 2 / 20 mA | 63.7 / 122.1 / 380.8 | uA |
| buffer sink limit at 2 mA | 81.9 | uA |
| transient pull-up at a 150 mV VOUT drop, 2 mA | 108.9 | uA |
| pull-up high-pass time constant at 0.1 / 2 / 20 mA | 250 / 67.3 / 22.5 | ns |
| TBC gain on the buffer's source | 0 | 1/V |

The TBC's gain fits to 0: with AMPOUT stepped by 100 mV and VG held, the
buffer's source current rises to its static value without an overshoot,
so the model carries the TBC term with no weight.

On load_step's step (2 to 20 mA, 10 ns edges, tt), the model beside the
transistors of the same run:

| Figure | Model | Transistors (extracted core) | Unit |
|---|---|---|---|
| VOUT undershoot (project row, limit 180 mV at tt) | 149.87 | 134.13 | mV |
| VG dip | 40.46 | 44.88 | mV |
| undershoot error, limit 20 % | 11.7 | | % |

With the transient pull-up's gate left on its bias (the planted fault of
design review R14) the model gives 192.79 mV on this step and the
transistors 187.89 mV (run W13's fault run): the row fails, the fault is
caught.

The model's record (design review R11), steps to 20 mA at tt, undershoot
in mV; the project's row holds the worst to 180 mV and is not met (section
8):

| From | 1 ns edges | 10 ns edges |
|---|---|---|
| 0.1 mA | 298.41 | 262.16 |
| 0.5 mA | 245.82 | 209.49 |
| 2 mA | 189.32 | 152.08 |
| 5 mA | 135.46 | 104.96 |

### 4.4 Load step at each corner

load_step's other figures, 2 to 20 mA and back with 10 ns edges, run W13:

| Figure | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|
| undershoot | 134.13 | 115.09 | 169.89 | 162.81 | mV |
| overshoot on release | 141.83 | 132.60 | 158.07 | 163.53 | mV |
| VG dip | 44.88 | 38.64 | 59.94 | 55.89 | mV |
| settling to 0.5 %, step up | 0.091 | 0.097 | 0.169 | 0.138 | us |
| settling to 0.5 %, release | 0.236 | 0.233 | 0.286 | 0.246 | us |
| load regulation, 2 to 20 mA | 0.081 | 0.093 | 0.151 | 0.073 | mV |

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

VOUT at code 8 against 1.20 V, run W13, 40 mismatch samples at tt: from
-0.678 % to +0.645 %, mean +0.031 %, standard deviation 0.286 %; without
mismatch +0.012 %. Codes kept:

| Code | 7 | 8 | 9 |
|---|---|---|---|
| Samples | 3 | 33 | 4 |

After trim the worst error over the 40 samples, held over supply,
temperature and load, is 1.052 % (sample 26), against 1.5 % (section 4.1).
Since the pass device was split into ten rows (design failures, F25) the
samples draw other offsets than in W8 (0.746 % at sample 29 there).

## 7. Layout

The core is drawn by layout/core.tcl in Magic: 218.3 um x 198.4 um, 43,319
um2 (run W13, the sign-off's area). Devices stand in six rows, each device in
its own guard ring, the four MIM capacitors (Cc, TBC, CFT, CGB) in a column
on the right:

![core layout](core_layout.png)

Matching: the EA input pair is a cross-quad with a dummy at each end of
each row; M9/M10 and M1/M2 are single gates with alternating drains
(fingers ABBAABBA); M3/M4 are ABBA.

The two rules measured on the drawn core (layout/measure_rules.py, `make
rules` in run W13):

| Rule | Measured | Kit limit |
|---|---|---|
| LU.b: N+ area to its nearest substrate tie | at most 6.325 um, 29 of 29 areas | 20 um |
| wide-line spacing, Metal1 to Metal5 and TopMetal2 | no violation | |

## 8. Known limits

- Undershoot, stretch row (120 mV): 169.89 mV at ss_hot, 162.81 mV at
  ff_hot (run W13); the follower's own Vgs step is about 125 mV at ss_hot
  (design failures, F11).
- PSR at 1 MHz, stretch row (40 dB): 32.9 dB at ss_hot, 38.8 dB at ss_cold
  (run W13); at VIN 1.4 V and 20 mA the pass device is at the edge of
  saturation (corner crossings, 3.2).
- Overshoot on load release, 20 to 2 mA in 10 ns: 132.6 to 163.5 mV over
  the corners (run W13, section 4.4); no row of the specification bounds it.
  VOUT peaks near 1.364 V at ff_hot, above the 1.26 V that the sequencing
  rows hold, and settles to within 0.5 % in 0.25 us.
- The model's record (design review R11): 298.41 mV worst, from 0.1 mA in
  1 ns, against the project's 180 mV (run W13); the transistors give 250.94
  mV on that step on the schematic (run S-r11) and 246.3 mV with the core
  extracted (run S-pu; design failures, F17). The model is pessimistic
  there: its VG dips 93 mV against the transistors' 52 mV (runs S-m3 and
  S-pu). The row is out of reach within the quiescent limit and stays
  printed as unmet.
- IMON's gain over the 40 mismatch samples at tt: 10.67 % at sample 10
  against the project's 10 % (39 of 40 within; run W13). The kit draws one
  L offset per device, and with ten sense fingers (K = 100) the sigma at
  2 mA is about 4 %; twenty fingers would bring it near 3 % (design
  failures, F25).
- IMON at light load: its offset is 7 to 8.6 nA, so at 0.1 mA the reading
  is 7 to 8.6 % high (run D-all); the gain rows are held at 2, 10 and
  20 mA. The model does not carry IMON.
- Wake-up from a re-enable (5.4, B): VOUT falls by 312 to 500 mV after EN
  rises, the 2 mA load draining 200 pF until the pass device conducts again,
  and then rises from 0 V on the soft-start ramp (run W13; design failures,
  F20); the ramp does not start from VOUT's remaining value.
- The pass device (with its sense fingers), bias, fbtrim, clamp, imon and
  the level shifters are not drawn; the drawn pass device is the next
  issue.
