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

This is a first cut: every block is a transistor schematic, the whole
regulator regulates and is benched at all four corners of the specification,
and nothing is drawn yet (see "Not built yet" below).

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

RESULTS_TABLE

## Commands

The sign-off (the main job): the xschem netlists, then every bench at every
corner and the mismatch samples, judged against the specification's locked
limits and the project's own sequencing rows:

    make signoff

The test command, which CI (`.ci/run`) calls: the pytest tests of the trim
procedure, then the sign-off; it prints `signoff/pending` and fails on
SIGNOFF FAIL or ERROR:

    make check

While designing, one bench at one corner:

    make sim BENCH=loop CORNER=tt AT=iload=2e-2

The project needs these tools on the machine: the IHP SG13G2 kit under
`$PDK_ROOT`, xschem, ngspice, python3 (with NumPy), and `signoff`, the
project's sign-off command. The last line that `signoff run` prints is its
verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed stands in `signoff/pending`, the list of rows not yet met and parts
not yet built, with the reason for each.

The SPICE netlists of the leaf cells (`build/xschem/*.spice`) are generated
from the schematics by `make netlists`, and are not committed.

## Files

| path | what |
|---|---|
| `xschem/` | leaf cells, one block a file: bias, core (ea, varbias, buf), pass, fbtrim, clamp, lshift |
| `spice/scirail_ldo.spice` | the top level, hand-written, with the pass device's estimated wire loads |
| `benches/` | ngspice decks, one per row, and the trim bench (`trim_bench.py`); `benches/blocks/` holds block-level decks used while designing |
| `trim/` | the trim procedure; `tests/` its pytest tests |
| `signoff/` | the sign-off configuration, the locked limits (an equal copy) and the pending list |
| `docs/review.md` | the review table: each design-review finding with the bench that shows it handled |
| `docs/failures.md` | design failures met on the way, with cause and fix |
| `doc/design_review.rst` | cases of later reviews that held, and the change that answers each |

## Not built yet

The drawn and extracted core, the Verilog-A model, the SystemVerilog
controller, the datasheet and the load-current monitor (IMON). Each stands in
`signoff/pending` with its reason.
