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
| CODE[6:0] | output | trim code, CODE[6] is the sign |
| DONE, SAT | output | search ended in the window; code at ±63 with the window still outside |

## Results

Every figure below comes from the schematic (no block is drawn yet) and from the whole sign-off
run, `signoff run signoff/orthem.toml`, made on this tree; the last column names the bench. The
temperature difference is applied through the gate-referred equivalent of a device temperature
offset, fitted in each run at its own corner. Against the kit device under a real temperature
change it is within 0.05 % in drain current and 0.3 % in dId/dT (`tests/test_transducer.py`).

| figure | limit | tt_27C_1v80 | ss_0C_1v71 | ff_85C_1v89 | bench |
|---|---|---|---|---|---|
| sensitivity at mid code (mV/K) | ≥ 40 | 63.4 | 75.0 | 49.0 | `sens` |
| nonlinearity over ±5 K (% of span) | ≤ 1 | 0.26 | 0.32 | 0.19 | `sens` |
| null range (K) | ≥ 20 | 29.2 | 27.5 | 33.8 | `trim` |
| least overlap of adjacent codes (mV) | > 0 | 20.5 | 20.1 | 20.8 | `trim` |
| residual after search, toff −17.5 / +12.5 K (K) | ≤ 0.75 | 0.279 / 0.038 | 0.015 / 0.150 | 0.007 / 0.421 | `main` |
| residual, 20 mismatch samples, worst (K) | ≤ 0.75 | 0.368 | | | `main` |
| code, steps and DONE time, toff −17.5 K | ≤ 63 steps, ≤ 290 us | −39, 39, 162 us | −41, 41, 170 us | −36, 36, 151 us | `main` |
| code change across the +1 K step after DONE | 0 | 0 | 0 | 0 | `main` |
| noise 10 Hz to 10 kHz, estimate from .noise (mK rms) | ≤ 20 | 5.1 | | | `noise` |
| phase margin into 10 pF (degrees) | ≥ 55 | 76.5 | 86.2 | 66.9 | `stab` |
| supply power, idle after the search (uW) | ≤ 360 | 161 | 152 | 172 | `main` |

The ss and ff power figures are printed by the `main` runs of the search_corners row; the
specification's power row holds at typical. The sensor has a systematic offset of about 1.1 K
at code 0 at typical (`doc/failures.md`), which the trim absorbs. The plots `doc/sens_tt.png`
and `doc/search_tt.png` are made by `make plots` (`benches/plots.py`) from the same run.
Runs outside CI (D2 and D7 cases) are recorded in `doc/runs/`.

## Set-up and use

The project needs `signoff`, the sign-off command installed on this machine, together with
ngspice 45, xschem, Icarus Verilog and the sky130A kit under `$PDK_ROOT`. Only a run whose last
line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the
open list, `signoff/pending`.

On a fresh machine these two commands do all the set-up:

```
make search    # builds everything and runs the whole sensor's trim search at typical
make test      # the project's own tests
```

`bash .ci/run` is the CI job: it installs what it uses, builds from source, runs
`signoff run signoff/orthem.toml` whole, prints the open list and runs `make test`.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one xschem schematic for each leaf cell |
| `spice/` | `orthem_core.spice` wires the cells with the transducer wire loads; `orthem.spice` adds the two transducers |
| `rtl/` | `ot_search.sv`, the trim search |
| `benches/` | the benches; `benches/lib/` holds the temperature wrapper, the d_cosim shell and the shared bench code |
| `signoff/` | the sign-off configuration, the locked limits and the open list |
| `tests/` | measurement, wrapper, netlist and logic tests |
| `doc/` | design review, failures, datasheet notes and recorded runs |
