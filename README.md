# scirail

scirail is a hard-macro low-dropout regulator for IHP SG13G2. It holds VOUT at
1.20 V within 1.5% after a one-time trim, for 0.1 to 20 mA into a 200 pF
cap_cmim load, from VIN 1.4 to 1.6 V with an AUX rail of 3.0 to 3.6 V, over
-40 to 105 C. It feeds the clock and CDR supply of one optical-link lane,
which is powered down between bursts, so it must regulate within 2 us of EN.

The pass device is an sg13_hv NMOS source follower from VIN; everything else
runs on AUX. A folded-cascode error amplifier drives the pass gate through a
unity-gain buffer; a replica of the pass device raises the amplifier and
buffer bias with load, and a transient-boost capacitor couples the amplifier
output onto the gate of the NMOS bias stage.

Every block is a transistor schematic. The core (error amplifier, variable
bias with its replica and boost capacitor, and the VG buffer) is also drawn
in Magic by a Tcl script, clean in the kit's DRC and equal to its schematic
in LVS, and every row of the whole regulator simulates it extracted. The
pass device stays schematic with estimated wire loads (see "Not built yet"
below).

## Block diagram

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
```

Pins of `scirail_ldo`, in order: VIN AUX DVDD VSS VOUT VREF IBIAS EN TRIM3
TRIM2 TRIM1 TRIM0. `scirail_ldo_open` has FBT and FBE apart, for the loop
bench.

## Results

From the whole sign-off run at commit d248482 on 2026-12-24
(`signoff run signoff/scirail.toml -j 8`, its spec/table.md as written; the
run is W1 of the review table, section 1). All rows are on the schematic: the
core is not drawn yet, so nothing is extracted. The stretch rows are printed
and gate nothing; the model row has no bench yet (see signoff/pending). That run
ended SIGNOFF FAIL on the model row alone: signoff/pending did not exist
when it started. CI (`.ci/run`, empty HOME) on a clean clone at commit
79479fa wrote the same table to the digit and ended SIGNOFF OPEN, the model
row standing in signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VOUT error from 1.20 V after trim, code held from 27 C over supply, temperature and 0.1 to 20 mA | at most 1.5 | 0.057431 | % | ff_hot | 0.035817 | 0.057431 | met on the schematic |
| VOUT error after trim, 40 mismatch samples at the typical corner | at most 1.5 | 0.848 | % | tt sample 7 | 0.14002 | 0.848 | met on the schematic |
| VOUT at code 0 below VOUT at mid-code (8) | at least 6 | 6.348 | % | ff_hot | 6.348 | 6.3485 | met on the schematic |
| VOUT at code 15 above VOUT at mid-code (8) | at least 6 | 6.305 | % | ff_hot | 6.305 | 6.3055 | met on the schematic |
| largest VOUT step between neighbouring codes, in percent of VOUT at mid-code | at most 1 | 0.94911 | % | ss_cold | 0.94895 | 0.94911 | met on the schematic |
| VOUT undershoot, 2 to 20 mA load step with 10 ns edges | at most 180 | 169.01 | mV | ss_hot | 116.03 | 169.01 | met on the schematic |
| stretch: VOUT undershoot, 2 to 20 mA with 10 ns edges | at most 120 | 169.01 | mV | ss_hot | 116.03 | 169.01 | missed on the schematic (stretch) |
| rejection of VIN ripple at 1 MHz, 20 mA load | at least 30 | 32.641 | dB | ss_hot | 32.641 | 42.181 | met on the schematic |
| stretch: rejection of VIN ripple at 1 MHz, 20 mA load | at least 40 | 32.641 | dB | ss_hot | 32.641 | 42.181 | missed on the schematic (stretch) |
| loop phase margin by Middlebrook injection at the feedback node, 0.1 and 20 mA | at least 45 | 57.779 | deg | ss_hot iload=0.02 | 57.779 | 65.843 | met on the schematic |
| EN rising to VOUT within 1% of its final value, 2 mA load | at most 2 | 1.1712 | us | ss_cold | 1.0697 | 1.1712 | met on the schematic |
| current from VIN and AUX together at 0.1 mA load, less the load current | at most 120 | 107.39 | uA | tt | 107.39 | 107.39 | met on the schematic |
| current from VIN and AUX with EN low, bench bias current excluded, 105 C | at most 2 | 1.0433 | uA | ff_hot temp=105 | 0.69213 | 1.0433 | met on the schematic |
| Verilog-A model undershoot against the transistors, as \|model / transistors - 1\| | at most 20 |  | % |  |  |  | not measured |
| peak VOUT with EN high and DVDD absent, 0.1 mA load | at most 1.26 | 0.41848 | V | ff_hot | 0.21217 | 0.41848 | met on the schematic |
| peak VOUT with EN high and IBIAS open, 0.1 mA load | at most 1.26 | 0.53588 | V | ff_hot | 0.098522 | 0.53588 | met on the schematic |
| peak VOUT with EN high and IBIAS arriving 5 us after the supplies, 0.1 mA load | at most 1.26 | 1.2053 | V | ff_hot | 1.2047 | 1.2053 | met on the schematic |
| peak VOUT with EN high and VIN arriving last, ramped in 1 us, 0.1 mA load | at most 1.26 | 1.2053 | V | ff_hot | 1.2047 | 1.2053 | met on the schematic |
| peak VOUT with EN high and VIN arriving last, ramped in 100 us, 0.1 mA load | at most 1.26 | 1.2267 | V | ff_hot | 1.2152 | 1.2267 | met on the schematic |
| peak VOUT with EN high and AUX arriving last, ramped in 1 us, 0.1 mA load | at most 1.26 | 1.2052 | V | ss_hot | 1.2047 | 1.2052 | met on the schematic |

Pre-trim spread (the same run, the trim bench's pretrim_error_pct, VOUT at
mid-code against 1.20 V at 27 C, VIN 1.5 V, AUX 3.3 V, 2 mA): over the 40
mismatch samples at tt from -0.652 % to +0.533 %, mean -0.041 %, standard
deviation 0.274 %; the procedure kept code 8 in 34 samples, 9 in 5 and 7 in
one. Without mismatch the part reads +0.012 % at tt.

## Commands

The sign-off (the main job): the xschem netlists and the drawn core, then
the core's own sign-off (DRC, LVS, extraction, its buffer-loop row and its
planted layout fault) and the whole regulator's: every bench at every corner
and the mismatch samples, judged against the specification's locked limits
and the project's own rows:

    make signoff

The test command, which CI (`.ci/run`) calls: the pytest tests (trim
procedure, the layout's rule measure, RT drawn as in its schematic), the
layout's measured rules (`make rules`), then both sign-offs; it prints
`signoff/pending` and fails on SIGNOFF FAIL or ERROR:

    make check

The drawn core alone: `make layout` (build/layout/core.gds, from
layout/core.tcl, EXTBlock added over RT by layout/extblock.py), `make
extract` (build/extracted/core.spice, the netlist the sign-off simulates)
and `make rules` (LU.b and the wide-line spacing, measured by
layout/measure_rules.py). GDS, .mag and extraction output are never
committed.

While designing, one bench at one corner:

    make sim BENCH=loop CORNER=tt AT=iload=2e-2

The project needs these tools on the machine: the IHP SG13G2 kit under
`$PDK_ROOT`, xschem, ngspice, python3 (with NumPy), and `signoff`, the
project's sign-off command. The last line that `signoff run` prints is its
verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed stands in `signoff/pending`, the list of rows not yet met and parts
not yet built, with the reason for each.

The SPICE netlists of the leaf cells (`build/xschem/*.spice`) are generated
from the schematics by `make netlists`, and are not committed. The
operating-point hints of the small-signal decks (`benches/op_hints*.inc`) are
generated too, by `make op-hints` (benches/op_hints.py), and committed with
their generator; run it after a circuit change.

`signoff/pending` holds a row for each item of the sign-off not yet met or
not yet built (`scirail:spec:ROW`), and, under keys with no colon, each part and
planted fault case not built yet and each stretch row not met, with the
figure and the run that made it.

## Files

| path | what |
|---|---|
| `xschem/` | leaf cells, one block a file: bias, core (ea, varbias, buf), pass, fbtrim, clamp, lshift |
| `layout/` | core.tcl (the drawn core), extblock.py (EXTBlock over RT), measure_rules.py (LU.b and wide-line spacing) |
| `faults/` | planted faults, each a patch that the sign-off applies to a copy |
| `spice/scirail_ldo.spice` | the top level, hand-written, with the pass device's estimated wire loads |
| `benches/` | ngspice decks, one per row, and the trim bench (`trim_bench.py`); `op_state.sp` and `op_hints.py` make the small-signal decks' nodesets; `benches/blocks/` holds block-level decks used while designing |
| `trim/` | the trim procedure; `tests/` its pytest tests |
| `signoff/` | scirail.toml (the whole regulator) and core.toml (the drawn core), the locked limits of each (equal copies), crossings.toml (corner crossings, run once outside CI) and the pending list |
| `doc/design_review.rst` | the review table: each design-review finding (R1 to R13) and the second review's case 1, with its failing case, severity, fix, and the test, figure and run that show it |
| `doc/failures.md` | design failures met on the way, with cause and fix |
| `doc/corners.md` | the corner crossings, run once outside CI, with their figures |

## Not built yet

The Verilog-A model, two of the three planted faults, the datasheet and the
load-current monitor (IMON); the pass device, bias, fbtrim, clamp and lshift
are not drawn. The macro holds no logic: EN
and TRIM[3:0] come from the lane's own registers on DVDD. Each stands in
`signoff/pending` with its reason.
