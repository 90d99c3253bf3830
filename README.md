# Orthem

Orthem is a hard macro for a SKY130 radio transceiver. It is a differential temperature sensor
that watches the heat of the on-chip power amplifier, with a production offset trim and the
search logic that sets it. Two nfet_01v8 transducers in deep weak inversion share one tail: the
near one sits beside the amplifier and the remote one away from it. Their current difference is
turned into VOUT by a transimpedance amplifier. The amplifier's own DC bias warms the near
transducer before any signal arrives, and that offset temperature would drive the high-gain
output out of range. Binary-weighted nfet_01v8 mirror legs on either side of the pair shift the
transfer curve back, and a sign-magnitude search in SystemVerilog picks the code, so that
end-of-line thermal testing can start. The technique follows the self-calibrated differential
structure of *Design rules to implement self-calibrated differential temperature sensors*
(sections 4.2 and 5.3).

The macro runs from 1.71 to 1.89 V and from 0 to 85 C.

## Block diagram

```
 VDD ─┬───────────────────────────────────┬───────────────────────────────┐
      │ ot_load (PMOS mirror, lvt)        │                               │ ot_ladder
      │   DR │                   │ DN     │                               │  VG = 23/40 VDD
      │                          (DN = DR)│                               │  VREF = replica of DR
      │ ot_trim R ┤             ├ ot_trim N                               │  VH, VL = VREF ± I_W·R_W
      │ (EN_R[5:0])             (EN_N[5:0])                               │  ot_vtrim: VREF's replica sinks
      │                                                                   │    half a unit for each unit on
      │                                                                   │    (EN_N, EN_R)
 ─ ─ ─│─ ─ 500 um wires ─ ─ ─ ─ ─│─ ─ ─ (the chip places the transducers) ─ ─ ─ ─
      │ ot_transducer R     ot_transducer N (beside the PA)
      │      └────── TAIL ──────┘  gates on VG
 IREF ─► ot_bias ─► ITAIL, TIA, comparator and VREF sink currents, trim gate biases, BIAS_OK
          ot_alpha (replica pair, dV0 source) ─► ITRIM ─► trim reference and window current
                    DN ─► ot_tia (two-stage Miller, Rf ‖ Cf) ─► VOUT (pin, 10 pF)
                    VOUT ─► ot_cmp H ─► ABOVE      VOUT ─► ot_cmp L ─► BELOW
 CLK RST_N START LOAD BIAS_OK ─► ot_search ─► EN_N[5:0] EN_R[5:0] CODE[6:0] DONE SAT
```

VOUT − VREF = Rf·(I_N − I_R) + Rf·I_u·(units on side N − units on side R), with
I_N − I_R = I_T·tanh(α·ΔT/2). A positive code enables side R and cancels a positive offset
temperature. One trim unit is worth 2·I_u/(I_T·α). ot_alpha, a replica of the transducer pair
at their L and current density with its gates a fixed dV0 apart, makes I_u follow I_T·α, so a
unit is worth about 0.39 K at every die temperature from 0 to 85 C, and a code stored at one
temperature holds at another (`doc/design_review.rst`, D20 to D24).

The TIA holds DN at VREF, and ot_ladder takes VREF from a replica of the load diode at the
load's current, so both transducer drains and both load halves sit at one voltage and move
together with VDD. At a code's null the load diode carries half of the trim current besides half
of the tail, so ot_vtrim sinks half a unit from the replica for every unit enabled on either
side, and VREF stays at DR at every code (R27). The trimmed reading therefore holds when the supply moves, and code 0 reads
within 0.05 K of the null (`doc/design_review.rst`, D15). ot_bias compares a copy of IREF with a
trip current of its own and gives BIAS_OK. While BIAS_OK is low the search takes no step, a START
or LOAD waits for it, and DONE reads low, so a tester without IREF never sees a finished null
(D17).

## Pins

| pin | direction | what it is |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| IREF | input | 5 uA ± 10 % reference current into the macro |
| VOUT | output | sensor output, drives up to 10 pF |
| VREF | output | reference of VOUT, a replica of the load diode (VDD − VSG, 0.9 to 1.35 V); the reading is VOUT − VREF; load at least 10 MOhm and at most 10 pF |
| CLK, RST_N, START | input | 1 MHz clock, reset (low), start of a search |
| LOAD, CODE_IN[6:0] | input | load of a stored trim code (sign and magnitude) in place of a search |
| CODE[6:0] | output | trim code, CODE[6] is the sign |
| DONE, SAT | output | search ended in the window (low while BIAS_OK is low); code at ±63 with the window still outside |
| BIAS_OK | output | IREF is present: high when a copy of IREF exceeds a trip current of its own |

## Results

The datasheet, `doc/datasheet.md`, gives the electrical characteristics with their minimum,
typical and maximum over the corners, the search and stored-code sequences, the real-number
model and the curves. Every figure below comes from the whole sign-off run that `.ci/run` made on
this tree (`signoff run signoff/orthem.toml`, 2026-12-25); the last column names the bench. In
that run the mirror load ot_load and both trim arrays ot_trim are simulated from their extracted
layouts (capacitance only), and every other block from its schematic with estimated wire loads,
so each figure is a schematic figure with extracted ot_load and ot_trim. ot_tia, ot_cmp,
ot_ladder, ot_alpha and ot_vtrim are drawn too and signed off on their own, but the whole run
with them extracted does not yet fit CI's 30 minutes (`signoff/pending`, extracted-core); in the
one run made that way every row held at every corner. ot_bias is not drawn yet, and the
transducers stay schematic because the chip places them. The temperature difference is applied
through the gate-referred equivalent of a device temperature offset, fitted in each run at its
own corner. Against the kit device under a real temperature change it is within 0.05 % in drain
current and 0.3 % in dId/dT (`tests/test_transducer.py`).

| figure | limit | tt_27C_1v80 | ss_0C_1v71 | ff_85C_1v89 | bench |
|---|---|---|---|---|---|
| sensitivity at mid code (mV/K) | ≥ 40 | 63.3 | 75.0 | 48.8 | `sens` |
| nonlinearity over ±5 K (% of span) | ≤ 1 | 0.29 | 0.31 | 0.25 | `sens` |
| sensitivity after trim, ±5 K around −17.5 and +12.5 K, worse (mV/K) | ≥ 40 (own row) | 59.6 | 70.1 | 46.5 | `trimmed` |
| nonlinearity after trim, the same, worse (% of span) | ≤ 1 (own row) | 0.55 | 0.62 | 0.44 | `trimmed` |
| code-0 offset (K) | | 0.007 | −0.025 | 0.046 | `sens` |
| shift of the reading over 1.71 to 1.89 V at code 0's null, largest of either end and end to end (K) | ≤ 0.1 (own row) | 0.010 | 0.011 | 0.010 | `sens` |
| the same at the codes reached for −17.5 and +12.5 K, worse (K) | ≤ 0.1 (own row) | 0.027 | 0.023 | 0.038 | `trimmed` |
| the same at codes ±63, worse (K) | (printed) | 0.051 | 0.045 | 0.072 | `trimmed` |
| null range (K) | ≥ 20 | 23.9 | 24.1 | 23.8 | `trim` |
| least overlap of adjacent codes (mV) | > 0 | 15.3 | 16.5 | 13.4 | `trim` |
| trim step, mean over the codes (K) | | 0.390 | 0.394 | 0.386 | `trim` |
| trim step at 0 / 27 / 85 C, codes 8 to 24 (K) | (printed) | 0.387 / 0.388 / 0.388 | 0.390 / 0.391 / 0.391 | 0.385 / 0.385 / 0.385 | `stored` |
| move of a code found at 27 C, read at 0 or 85 C or with IREF 4.5 or 5.5 uA, at ±8 and ±15 K (K) | ≤ 0.35 (own row) | 0.336 | 0.337 | 0.335 | `stored` |
| the same at ±20 K (K) | (printed) | 0.454 | 0.456 | 0.453 | `stored` |
| residual after search, toff −17.5 / +12.5 K (K) | ≤ 0.75 | 0.054 / 0.067 | 0.227 / 0.023 | 0.031 / 0.282 | `main` |
| residual, 20 mismatch samples, worst (K) | ≤ 0.75 | 0.323 | | | `main` |
| code, steps and DONE time, toff −17.5 K | ≤ 63 steps, ≤ 290 us | -47, 47, 198 us | -46, 46, 194 us | -47, 47, 198 us | `main` |
| code change across the +1 K step after DONE | 0 | 0 | 0 | 0 | `main` |
| noise 10 Hz to 10 kHz, estimate from .noise, worst of code 0, the searched codes and ±63 (mK rms) | ≤ 20 | 11.3 (code +63) | | | `noise` |
| least phase margin into 10 pF, VREF loaded with 10 MOhm and 10 pF, over code 0 and the ends of ±5 K (degrees) | ≥ 55 | 76.0 | 86.2 | 66.5 | `stab` |
| supply power, idle after the search (uW) | ≤ 360 | 192 | 180 | 207 | `main` |
| least sink margin VDS − VDSAT, ot_alpha's feeds included (V) | ≥ 0.1 (own row) | 0.119 | 0.107 | 0.108 | `sens` |
| least VDS − VDSAT of the front-end stack and the comparator pairs, codes 0 and ±63 (V) | ≥ 0.1 (own row) | 0.119 | 0.127 | 0.110 | `sens` |
| VREF less DR of an ot_load copy at codes 0 / +63 / −63 (mV) | ±10 (own row) | −0.6 / −1.2 / −1.2 | 3.3 / 2.5 / 2.5 | −5.1 / −5.5 / −5.5 | `vref` |
| VREF source resistance (kOhm) | ≤ 50 (own row) | 24.8 | 22.8 | 28.3 | `vref` |
| IREF at which BIAS_OK rises (uA) | 1 to 4.5 (own row) | 1.94 | 1.48 | 2.57 | `model` |
| DONE without IREF, 60 us after START | 0 (own row) | 0 | | | `noref` |
| trim code moved without IREF, 60 us after START | 0 (own row) | 0 | | | `noref` |
| model sensitivity against the transistors (%) | ≤ 5 | 0.007 | 0.001 | 0.014 | `model` |
| model trim step ±8 against the transistors (%) | ≤ 1 (own row) | 0.014 | 0.016 | 0.011 | `model` |
| reading from code and output, ±20 K (K) | ≤ 0.3 (stretch) | 0.18 | 0.22 | 0.13 | `model` |
| self-checking bench, checks failed (of 59) | 0 | 0 | | | `selfcheck` |
| outputs unknown after reset, RTL; routed gates | 0; 0 (own row) | 0; 0 | | | `reset`; `flow` |
| routing violations; worst slack, slow and fast (ns) | 0; ≥ 0 | 0; 0.106 | | | `flow` |

The ss and ff power figures are printed by the `main` runs of the search_corners row; the
specification's power row holds at typical. ot_alpha, its feeds and ot_vtrim add about 12 uW at
typical (180 uW before, within the 20 uW that the plan allows). The noise estimate is worst at the
end codes, where the trim legs carry most current. The supply shift at the searched codes is
larger than at code 0 because the sensitivity itself rises by 0.25 to 0.5 % across the supply
range, which moves the reading in proportion to the null's distance from 0 K
(`doc/failures.md`).

One trim unit now follows the transducers' α, so its worth in kelvin holds from 0 to 85 C within
0.3 % at every corner, against 0.444, 0.494 and 0.597 K at 0, 27 and 85 C before. Before ot_alpha
the `stored` bench gave 2.73 K at tt_27C_1v80 (`doc/design_review.rst`, D24). The worst move of a
stored code now comes from IREF at 4.5 uA, not from the die temperature, which alone moves the
reading by at most about 0.09 K. The trim step rises about 2.2 % for 10 % more IREF, against the
plan's 1 %, which is open in `signoff/pending`. A unit is worth about 0.39 K, so the null range is
24 K (≥ 20 K) and the search for −17.5 K takes about 47 steps.

Each drawn block is signed off on its own, extracted, by `signoff run signoff/BLOCK.toml` (DRC in
the kit's KLayout deck and Magic's rules, LVS, extraction, the LEF where the block writes one,
and its rows). The figures come from the CI run of 2026-12-25:

| block | size (um) | own row | limit | tt | ss | ff | 20 samples at tt, worst |
|---|---|---|---|---|---|---|---|
| ot_load | 61.9 × 8.2 | output-to-diode ratio error, DN at DR and DR ± 50 mV (%) | ≤ 0.5; ≤ 5 over 20 samples | 0.152 | 0.143 | 0.294 | 3.13 |
| ot_trim (two) | 392.1 × 82.9 | worst step of the 63 codes (units), OUT at VREF | ≤ 0.5 | < 0.001 | < 0.001 | < 0.001 | 0.224 |
| ot_tia | 101.8 × 66.0 | loop phase margin alone into 10 pF, INP over VREF's range (degrees) | ≥ 55 | 78.6 | 88.6 | 67.7 | |
| ot_cmp (two) | 55.4 × 41.6 | trip offset, INN at 1.1 V (mV) | ≤ 1; ≤ 4.5 over 20 samples | 0.065 | 0.424 | 0.417 | 2.55 |
| ot_ladder | 154.0 × 67.1 | window over the string's I·R, error (%) | ≤ 2 | 0.47 | 0.15 | 0.74 | |
| ot_alpha | 122.3 × 95.6 | dV0 over 2/56 of the string's drop, error (%) | ≤ 0.2 | < 1e-9 | < 1e-9 | < 1e-9 | |
| ot_vtrim | 165.8 × 55.1 | worst code's sink against its binary weight (half units) | ≤ 3 | 1.44 | 1.20 | 2.02 | |

The drawn blocks take 107,966 um² as placed in the core (ot_trim and ot_cmp twice); ot_bias, the
transducers and the core's wiring are not drawn yet. ot_alpha's row is a structure check: with
identical segments and capacitance-only extraction the ratio is exact, so it catches a string
one segment short or a tap in the wrong place, not process effects. ot_vtrim's EN gates each
carry the kit's antenna diode. `tests/test_layout_centroids.py` reads the GDS files with
KLayout's Python module and holds each matched group's centroid (trim legs, load halves, the
comparator's pair and mirror, ot_vtrim's legs, ot_alpha's pair and mirror) to its array's
centre within 0.1 um, and `tests/test_tia_layout.py` does the same for ot_tia from the gate
fingers that KLayout extracts. `tests/test_lef.py` holds each LEF's pins to the schematic's
ports. The plots `doc/transfer.png`, `doc/trim_intervals.png`, `doc/search_tt.png` and
`doc/BLOCK_layout.png` of each drawn block are made by `make plots` (`benches/plots.py` from the
last whole run, `layout/plot.py` from the GDS).

Runs outside CI are recorded in `doc/runs/` by make targets: the long searches of D2 and D7
(`main-ss`, `main-many`, `main-sat`, `main-d7`), the crossings of the ranges (`crossings`: sens,
trimmed, stab and main at ss, 0 C, 1.89 V; ff, 85 C, 1.71 V; ss with res and cap low; ff with res
and cap high, and trim at the last two), trim at ff, 85 C, 1.71 V (`trim-ff_85C_1v71`), BIAS_OK's
trip at the four crossings (`bias-trip-crossings`, the `model` bench there), the 20-sample trim
run at ss_0C_1v71 (`trim-mismatch-ss`), the 20-sample trim run at ss, 0 C, 1.71 V with res and
cap low and IREF 4.5 uA (`trim-mismatch-rc-low`, D23: the null range's mean less 3σ is 21.1 K),
the sensor without a reference current (`main-noiref`)
and with IREF raised together with START (`main-iref-late`), a code found at 27 C and loaded
with LOAD at 0 and 85 C (`stored-code-temperature`), and two records of the real-number model
at typical (`model-transfer`, `model-reading`). Apart from `trim-mismatch-rc-low`, none of them
was run again after ot_alpha and ot_vtrim: the crossings, the no-reference, late-reference and stored-code records come from the
front end of D15 (every row held at every crossing then, and the stored code missed by 1.3 to
2.6 K), trim at ff, 85 C, 1.71 V and the bias trip at the crossings from the comparator of R28
before ot_alpha, and the mismatch run at ss, the records of D2 and D7 and the model records from
before D15. The `stored` bench now holds the stored code's move at DC at every corner in CI.
`doc/design_review.rst` lists the review cases with their runs.

## Model and logic views

`model/orthem_model.sv` is the macro's real-number model for chip simulation in Icarus. Its
parameters are plusargs that the `model` bench measures at each corner from block simulations
alone (the transducer, ot_bias with ot_alpha, ot_tia, ot_trim, ot_load, ot_ladder, and the front
end with both trim arrays and ot_vtrim for the trim unit's worth at DN), and the bench judges the
model against its own whole-circuit sweep. The search logic `rtl/ot_search.sv` has a
self-checking bench around that model (`selfcheck`), a reset test (`reset`) and the kit's stock
OpenROAD flow on sky130_fd_sc_hd (`flow/run.sh`, run by the `flow` bench or `make flow`, with its
output in `build/flow`). The datasheet describes their use.

Ten planted faults, each a patch in `tests/faults/` applied to a copy, show that the checks
can fail: a Miller capacitor cut to a tenth (phase_margin), the alpha replica drawn at the kit's
minimum length (stored_code_shift, 0.49 K at tt_27C_1v80 against 0.35 K), a leg-4 and a leg-5 trim unit swapped
in the drawing (the layout centroid test), the load's output half drawn and entered with a
shorter channel, about 5 % of ratio (ot_load's own row), alpha halved on the model's parameter
path (model_agreement), DONE set without ending the search (selfcheck), the synchronized BIAS_OK
tied high (no_reference_code), the DONE pin without its BIAS_OK gate (selfcheck), the trim
switches without break-before-make (selfcheck) and a step timer that keeps counting while BIAS_OK
is low (selfcheck).

## Set-up and use

The project needs `signoff`, the sign-off command installed on this machine, together with
ngspice 45, xschem, Icarus Verilog, Magic, Netgen, Yosys, OpenROAD with OpenROAD-flow-scripts
under `$FLOW_HOME`, KLayout and the sky130A kit under `$PDK_ROOT`; the
build's Python environment installs KLayout's Python module from PyPI for the layout test and
plots. Only a run whose last
line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the
open list, `signoff/pending`.

On a fresh machine these two commands do all the set-up:

```
make search    # builds everything and runs the whole sensor's trim search at typical
make test      # the project's own tests
```

`make layout` runs the Magic scripts in batch and writes the GDS and LEF files to `build/layout/`
(part of `make build`). `bash .ci/run` is the CI job: it installs what it uses, builds from
source, runs `signoff run` whole on every configuration in `signoff/` (`orthem.toml` and one for
each drawn block, side by side), prints the open list and runs `make test`. The run that CI made
on this tree in a fresh clone on 8 cores with an empty HOME (2026-12-25) took 40.6 minutes and
ended SIGNOFF PASS on all eight configurations: the sensor's rows took 22.8 minutes and its eight
planted faults 16.9 minutes after them. That is over CI's 30-minute aim (`signoff/pending`,
ci-time): the seven drawn blocks' own runs now go beside the sensor's, and the `stored` bench
starts last. The run before the five new blocks' configurations (commit 7bb5709) took 26.3
minutes, 15.5 for the rows and 10.1 for the faults. Each job runs on one core, and the largest,
in minutes of one core each in the last run, were:

| bench | runs | minutes of one core, all runs | longest run |
|---|---|---|---|
| `main` | 27 (20 mismatch samples and 7 runs at the corners) | 99 | 4.0 |
| `trim` | 3 | 22 | 10.6 |
| `stored` | 3 | 16 | 6.1 |
| `trimmed` | 3 | 9 | 3.5 |
| `sens` | 3 | 2.4 | 1.0 |

The whole-sensor transients run with KLU and a 100 uV vntol, and the DC sweeps start each point
from the one before (`doc/failures.md`). A DC operating point solved from scratch still needs
gmin stepping, about a second each, which is most of what trim and stored cost. The crossings,
the mismatch runs and the model's long records stay outside CI as make targets.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one xschem schematic for each leaf cell |
| `spice/` | `orthem_core.spice` wires the cells with the transducer wire loads; `orthem.spice` adds the two transducers |
| `rtl/` | `ot_search.sv`, the trim search with its stored-code load |
| `model/` | `orthem_model.sv`, the real-number model |
| `flow/` | the OpenROAD flow of the search logic: `config.mk`, `constraint.sdc`, `run.sh` |
| `layout/` | Magic Tcl scripts of the drawn blocks, the GDS placement reader and the layout plotter |
| `benches/` | the benches; `benches/lib/` holds the temperature wrapper, the d_cosim shell and the shared bench code |
| `signoff/` | the sign-off configurations (the sensor, and each drawn block), the locked limits and the open list |
| `tests/` | measurement, wrapper, netlist, layout-centroid and logic tests; `tests/faults/` holds the planted faults |
| `doc/` | datasheet, design review, failures, plots and recorded runs |
