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
      │   DR │                   │ DN     │                               │  VG, VREF = 0.55 VDD
      │ ot_trim R ┤             ├ ot_trim N                               │  VH, VL = VREF ± I_W·R_W
      │ (EN_R[5:0])             (EN_N[5:0])                               │
 ─ ─ ─│─ ─ 500 um wires ─ ─ ─ ─ ─│─ ─ ─ (the chip places the transducers) ─ ─ ─ ─
      │ ot_transducer R     ot_transducer N (beside the PA)
      │      └────── TAIL ──────┘  gates on VG
 IREF ─► ot_bias ─► ITAIL, TIA, comparator and window currents, trim gate biases
                    DN ─► ot_tia (two-stage Miller, Rf ‖ Cf) ─► VOUT (pin, 10 pF)
                    VOUT ─► ot_cmp H ─► ABOVE      VOUT ─► ot_cmp L ─► BELOW
 CLK RST_N START ─► ot_search ─► EN_N[5:0] EN_R[5:0] CODE[6:0] DONE SAT
```

VOUT − VREF = Rf·(I_N − I_R) + Rf·I_u·(units on side N − units on side R), with
I_N − I_R = I_T·tanh(α·ΔT/2). A positive code enables side R and cancels a positive offset
temperature. One trim unit is worth 2·I_u/(I_T·α), about 0.47 K at typical.

## Pins

| pin | direction | what it is |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| IREF | input | 5 uA reference current into the macro |
| VOUT | output | sensor output, drives up to 10 pF |
| VREF | output | reference of VOUT; the reading is VOUT − VREF; load at least 10 MOhm and at most 10 pF |
| CLK, RST_N, START | input | 1 MHz clock, reset (low), start of a search |
| LOAD, CODE_IN[6:0] | input | load of a stored trim code (sign and magnitude) in place of a search |
| CODE[6:0] | output | trim code, CODE[6] is the sign |
| DONE, SAT | output | search ended in the window; code at ±63 with the window still outside |

## Results

The datasheet, `doc/datasheet.md`, gives the electrical characteristics with their minimum,
typical and maximum over the corners, the search and stored-code sequences, the real-number
model and the curves. Every figure below comes from the whole sign-off run, `signoff run signoff/orthem.toml`, made on
this tree; the last column names the bench. In that run the two drawn blocks, the mirror load
ot_load and both trim arrays ot_trim, are simulated from their extracted layouts (capacitance
only), and every other block (ot_bias, ot_transducer, ot_tia, ot_cmp, ot_ladder) from its
schematic with estimated wire loads, so each figure is a schematic figure with extracted ot_load
and ot_trim. The transducers stay schematic because the chip places them. The temperature
difference is applied through the gate-referred equivalent of a device temperature offset,
fitted in each run at its own corner. Against the kit device under a real temperature change it
is within 0.05 % in drain current and 0.3 % in dId/dT (`tests/test_transducer.py`).

| figure | limit | tt_27C_1v80 | ss_0C_1v71 | ff_85C_1v89 | bench |
|---|---|---|---|---|---|
| sensitivity at mid code (mV/K) | ≥ 40 | 63.4 | 75.0 | 49.0 | `sens` |
| nonlinearity over ±5 K (% of span) | ≤ 1 | 0.26 | 0.32 | 0.19 | `sens` |
| shift of the trimmed reading across the supply range (K) | (no limit, open) | 0.33 | 0.66 | 0.65 | `sens` |
| null range (K) | ≥ 20 | 29.3 | 27.5 | 33.7 | `trim` |
| least overlap of adjacent codes (mV) | > 0 | 20.5 | 20.1 | 20.9 | `trim` |
| residual after search, toff −17.5 / +12.5 K (K) | ≤ 0.75 | 0.273 / 0.043 | 0.048 / 0.133 | 0.064 / 0.437 | `main` |
| residual, 20 mismatch samples, worst (K) | ≤ 0.75 | 0.401 | | | `main` |
| code, steps and DONE time, toff −17.5 K | ≤ 63 steps, ≤ 290 us | −39, 39, 166 us | −41, 41, 178 us | −36, 36, 154 us | `main` |
| code change across the +1 K step after DONE | 0 | 0 | 0 | 0 | `main` |
| noise 10 Hz to 10 kHz, estimate from .noise (mK rms) | ≤ 20 | 5.1 | | | `noise` |
| least phase margin into 10 pF over code 0 and the ends of ±5 K (degrees) | ≥ 55 | 75.4 | 86.0 | 66.6 | `stab` |
| supply power, idle after the search (uW) | ≤ 360 | 161 | 152 | 171 | `main` |
| least sink margin VDS − VDSAT (V) | ≥ 0.1 (own row) | 0.118 | 0.110 | 0.109 | `sens` |
| VREF open level (× VDD); source resistance (kOhm) | 0.54 to 0.56 (own row) | 0.550; 202 | 0.550; 217 | 0.549; 185 | `vref` |
| model sensitivity against the transistors (%) | ≤ 5 | 0.084 | 0.039 | 0.197 | `model` |
| model trim step ±8 against the transistors (%) | ≤ 1 (own row) | 0.080 | 0.042 | 0.112 | `model` |
| reading from code and output, ±20 K (K) | ≤ 0.3 (stretch) | 0.19 | 0.23 | 0.23 | `model` |
| self-checking bench, checks failed (of 50) | 0 | 0 | | | `selfcheck` |
| outputs unknown after reset | 0 | 0 | | | `reset` |
| routing violations; worst slack, slow and fast (ns) | 0; ≥ 0 | 0; 0.108 | | | `flow` |

The ss and ff power figures are printed by the `main` runs of the search_corners row; the
specification's power row holds at typical. The sensor has a systematic offset of about 1.1 K
at code 0 at typical, which the trim absorbs. It and the supply shift have one cause, the
different drain voltages of the two sides (`doc/failures.md`), and the supply shift is open.

The drawn blocks are signed off on their own, extracted, by `signoff run signoff/ot_load.toml`
and `signoff/ot_trim.toml` (DRC in the kit's KLayout deck and Magic's rules, LVS, extraction and
their rows):

| block | size (um) | own row | limit | tt | ss | ff | 20 samples at tt, worst |
|---|---|---|---|---|---|---|---|
| ot_load | 61.9 × 8.2 | output-to-diode ratio error at equal drains (%) | ≤ 0.5 | < 1e-8 | < 1e-8 | < 1e-8 | |
| ot_trim | 392.1 × 82.9 | worst step of the 63 codes (units) | ≤ 0.5 | 0.0006 | 0.0007 | 0.0003 | 0.121 |

`tests/test_layout_centroids.py` reads both GDS files with KLayout's Python module and holds
each trim leg's and each load half's centroid to its array's centre within 0.1 um: every one
sits exactly on it. The plots `doc/transfer.png`, `doc/trim_intervals.png`, `doc/search_tt.png`,
`doc/ot_load_layout.png` and `doc/ot_trim_layout.png` are made by `make plots` (`benches/plots.py`
from the last whole run, `layout/plot.py` from the GDS).

Runs outside CI are recorded in `doc/runs/` by make targets: the long searches of D2 and D7
(`main-ss`, `main-many`, `main-sat`, `main-d7`), the crossings of the ranges (`crossings`: sens,
stab and main at ss, 0 C, 1.89 V; ff, 85 C, 1.71 V; ss with res and cap low; ff with res and cap
high, and trim at the last two), the 20-sample trim run at ss_0C_1v71 (`trim-mismatch-ss`) and
main without a reference current (`main-noiref`, whose failure is open), and two records of the
real-number model at typical (`model-transfer`, `model-reading`). Every row holds at every
crossing. `doc/design_review.rst` lists the review cases with their runs.

## Model and logic views

`model/orthem_model.sv` is the macro's real-number model for chip simulation in Icarus. Its
parameters are plusargs that the `model` bench measures at each corner from block simulations
alone (the transducer, ot_bias, ot_tia, ot_trim, ot_load and ot_ladder), and the bench judges the
model against its own whole-circuit sweep. The search logic `rtl/ot_search.sv` has a
self-checking bench around that model (`selfcheck`), a reset test (`reset`) and the kit's stock
OpenROAD flow on sky130_fd_sc_hd (`flow/run.sh`, run by the `flow` bench or `make flow`, with its
output in `build/flow`). The datasheet describes their use.

Five planted faults, each a patch in `tests/faults/` applied to a copy, show that the checks can
fail: a Miller capacitor cut to a tenth (phase_margin), a leg-4 and a leg-5 trim unit swapped in
the drawing (the layout centroid test), the load's output half drawn and entered with a shorter
channel, about 5 % of ratio (ot_load's own row), alpha halved on the model's parameter path
(model_agreement) and DONE set without ending the search (selfcheck).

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

`make layout` runs the two Magic scripts in batch and writes the GDS files to `build/layout/`
(part of `make build`). `bash .ci/run` is the CI job: it installs what it uses, builds from
source, runs `signoff run` whole on every configuration in `signoff/` (`orthem.toml`,
`ot_load.toml`, `ot_trim.toml`), prints the open list and runs `make test`. On
this tree it took 1390 s (23 minutes) in a fresh clone on 8 cores with an empty HOME, of which
the sensor's rows took 1274 s, its three planted faults 57 s and the two drawn blocks under a
minute; every configuration ended SIGNOFF PASS and the 207 tests passed. The crossings, the
mismatch run at ss and the model's long records stay outside CI as make targets.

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
