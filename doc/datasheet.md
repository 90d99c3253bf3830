# Orthem differential temperature sensor, SKY130

Orthem is a hard macro for a SKY130 radio transceiver. It measures the temperature difference
between two nfet_01v8 transducers, one placed beside the power amplifier and one away from it,
and gives it as the voltage VOUT − VREF. The amplifier's own DC bias warms the near transducer
before any signal arrives. A trim of binary-weighted mirror legs on either side of the pair
cancels that offset temperature, and an on-macro search sets the trim code, so that the output
is back inside its window when end-of-line thermal testing starts. The structure follows the
self-calibrated differential sensor of *Design rules to implement self-calibrated differential
temperature sensors* (sections 4.2 and 5.3).

The transducers are a source-coupled pair in deep weak inversion on one 10 uA tail. Their
current difference is turned into VOUT by a two-stage Miller amplifier whose res_high_po
feedback string (Rf, about 460 kOhm) sets the transimpedance:

    VOUT − VREF = Rf·(g·I_T·tanh(a/2) + I_os + I_u·(n_N − w_R·n_R)),   a = α·ΔT + κ·ΔT²/2

with ΔT = T_N − T_R, α the transducers' relative temperature coefficient (2.4 to 3.2 %/K), κ its
curvature in the pair (about −1e-4 /K²), I_T the tail current, I_u one trim unit (about 66 nA),
n_N and n_R the units switched on each side, and g, I_os and w_R the small terms of the load
mirror and the source wires described under "Real-number model". One trim unit is worth about
0.47 K at typical.

## Block diagram

```
 VDD ─┬───────────────────────────────────┬───────────────────────────────┐
      │ ot_load (PMOS mirror, drawn)      │                               │ ot_ladder
      │   DR │                   │ DN     │                               │  VG, VREF = 0.55 VDD
      │ ot_trim R ┤             ├ ot_trim N   (both drawn)                │  VH, VL = VREF ± VW
      │ (EN_R[5:0])             (EN_N[5:0])                               │
 ─ ─ ─│─ ─ 500 um wires ─ ─ ─ ─ ─│─ ─ ─ (the chip places the transducers) ─ ─ ─ ─
      │ ot_transducer R     ot_transducer N (beside the PA)
      │      └────── TAIL ──────┘  gates on VG
 IREF ─► ot_bias ─► tail, amplifier, comparator and window currents, trim gate biases
                    DN ─► ot_tia (two-stage Miller, Rf ‖ Cf) ─► VOUT
                    VOUT ─► ot_cmp H ─► ABOVE      VOUT ─► ot_cmp L ─► BELOW
 CLK RST_N START LOAD CODE_IN ─► ot_search ─► EN_N, EN_R, CODE[6:0], DONE, SAT
```

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| IREF | input | 5 uA reference current into the macro, from a source of at least 100 MOhm |
| VOUT | output | sensor output, up to 10 pF of load |
| VREF | output | reference of VOUT, 0.55·VDD; load at least 10 MOhm and at most 10 pF |
| CLK | input | 1 MHz from the tester |
| RST_N | input | asynchronous reset, active low |
| START | input | starts a search from code 0 on its rising edge |
| LOAD | input | loads CODE_IN as the trim code on its rising edge |
| CODE_IN[6:0] | input | stored trim code, sign and magnitude (CODE_IN[6] is the sign) |
| CODE[6:0] | output | trim code, sign and magnitude |
| DONE | output | the search ended in the window, or a code was loaded |
| SAT | output | the code sits at ±63 and the window still reports the same side |

The analog part (`spice/orthem.spice`, with both transducers) also brings out ABOVE, BELOW,
EN_N[5:0] and EN_R[5:0], which connect it to the search logic ot_search (`rtl/ot_search.sv`).

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.71 | 1.80 | 1.89 | V |
| temperature | 0 | 27 | 85 | C |
| IREF | | 5 | | uA |
| CLK | | 1 | | MHz |
| VOUT load | | | 10 | pF |
| VREF load resistance | 10 | | | MOhm |
| VREF load capacitance | | | 10 | pF |
| START, LOAD, CODE_IN hold time | 3 | | | CLK periods |

## Electrical characteristics

The columns give the least and largest value over the three corners tt_27C_1v80, ss_0C_1v71
(slow, cold, low supply) and ff_85C_1v89 (fast, hot, high supply), and the typical corner's
value. Unless a row says otherwise, a figure comes from the whole sign-off run of
`signoff/orthem.toml`, in which the drawn blocks ot_load and ot_trim are simulated from their
extracted layouts (capacitance only) and every other block from its schematic with estimated
wire loads. The temperature difference is applied through the gate-referred equivalent of a
device temperature offset, fitted in each run at its own corner, which stays within 0.05 % in
drain current and 0.3 % in dId/dT of the kit device under a real temperature change.

| parameter | condition | min | typ | max | unit | bench |
|---|---|---|---|---|---|---|
| sensitivity | code 0, ±5 K | 49.0 | 63.4 | 75.0 | mV/K | `sens` |
| nonlinearity | code 0, ±5 K, best-fit line | 0.19 | 0.26 | 0.32 | % of span | `sens` |
| systematic offset | code 0 | −0.13 | 1.12 | 2.94 | K | `sens` |
| null range | no gap between codes | 27.5 | 29.3 | 33.7 | K | `trim` |
| least overlap of adjacent codes' windows | | 20.1 | 20.5 | 20.9 | mV | `trim` |
| residual after the search | toff −17.5 and +12.5 K | 0.043 | 0.273 | 0.437 | K | `main` |
| residual after the search, 20 mismatch samples | tt_27C_1v80, toff −17.5 K | | | 0.401 | K | `main` |
| search time, START to DONE | toff −17.5 K | 154 | 166 | 178 | us | `main` |
| shift of the trimmed reading | VDD from 1.71 to 1.89 V | | 0.33 | 0.66 | K | `sens` |
| input-referred noise, 10 Hz to 10 kHz | estimate from .noise | | 5.1 | | mK rms | `noise` |
| phase margin into 10 pF | least over code 0 and both ends of ±5 K | 66.6 | 75.4 | 86.0 | degrees | `stab` |
| supply power | idle after the search | 152 | 161 | 171 | uW | `main` |
| VREF | open | 0.549 | 0.550 | 0.550 | × VDD | `vref` (ot_ladder, schematic) |
| VREF source resistance | | 185 | 202 | 217 | kOhm | `vref` (ot_ladder, schematic) |
| window half-width VW | | 23.5 | 25.4 | 27.1 | mV | `model` (ot_ladder) |
| trim unit I_u | ot_trim extracted | 64.7 | 65.7 | 66.8 | nA | `model` (ot_trim) |

The trim code steps every four CLK periods and a search ends two in-window samples after the
null, so a search that ends at code c reaches DONE about 4·|c| + 10 us after START rises (166 us
for code −39 at typical). By the same rule the longest search, 63 steps, takes about 262 us; no
run of 63 steps has been made.

The supply shift is open. The near side's drain DN is held by the amplifier at 0.55·VDD, while
DR follows VDD through the load diode, so the two transducers see different drain voltages and
the trimmed reading moves by 0.33 K at typical for a 90 mV change in VDD. The same difference
gives the systematic offset at code 0, which the trim takes up. With IREF absent, DONE can rise
at a code near −4 because an unbiased comparator reads in window, so the tester must apply IREF
before START (`make main-noiref`, open).

## Using the search

After power-up, hold RST_N low for at least three CLK periods with IREF applied and release it.
Raise START for at least three CLK periods. START passes a two-flop synchronizer and the search
starts from code 0 on its synchronized rising edge. Every four CLK periods the code steps up
while ABOVE is asserted and down while BELOW is asserted. Two consecutive in-window samples set
DONE. DONE is sticky, so the code holds until the next START or reset, and a temperature change
after DONE shows at VOUT at the full sensitivity. If the code reaches ±63 and the window still
reports the same side, SAT is set and DONE stays low.

To restore a code measured earlier, drive it on CODE_IN and raise LOAD, both for at least three
CLK periods. LOAD passes the same synchronizer as START. On its synchronized rising edge the code
register takes CODE_IN (−0 reads as 0), DONE is set, SAT is cleared and any search in progress
stops. When START and LOAD rise together, LOAD is taken and START is ignored. A START after LOAD
begins a new search from code 0.

| output | after reset | during a search | after DONE | after SAT | after LOAD |
|---|---|---|---|---|---|
| CODE | 0 | steps by one | held | ±63 | CODE_IN |
| DONE | 0 | 0 | 1 | 0 | 1 |
| SAT | 0 | 0 | 0 | 1 | 0 |

Both sides of the trim are never enabled at once: the code passes through 0 between signs.

## Logic implementation

The search logic is synthesised and routed by the kit's stock OpenROAD flow on sky130_fd_sc_hd
(`flow/run.sh`, about a minute on two cores), on a die of 62 × 62 um. It is timed at the
library's slow (ss, 100 C, 1.60 V) and fast (ff, −40 C, 1.95 V) corners with a 5 % derate,
CLK at 1 MHz with 1 ns of setup uncertainty. ABOVE, BELOW, START, LOAD, CODE_IN and RST_N are
asynchronous to CLK and bounded to 10 ns of route. The `flow` bench of the whole sign-off run gave no routing
violation and a worst slack of 0.108 ns (hold, fast corner, a synchronizer stage). Setup slack
is above 8 ns at both corners.

## Real-number model

`model/orthem_model.sv` is the macro's view for chip simulation, in SystemVerilog with real
ports. It implements the transfer equation above, clips VOUT to the amplifier's swing, settles it
with the closed loop's time constant and switches ABOVE and BELOW at VREF ± VW. In the equation,
g = (1 + k)/2 · 1/(1 + gs·R_wire + gds·rd/2), where k is the load mirror's incremental ratio,
R_wire the 210 Ohm of each 500 um source wire, gs the transducer's source conductance and
gds·rd/2 the part of the pair's current that the load diode hands back through the R
transducer's output conductance. The same path makes an R-side trim unit worth w_R = k − g·gds·rd
of an N-side unit. The curvature κ = d²ln Id/dT² − α·(dα/dV)/(d ln Id/dV) holds the fall of α
as a device warms, less the part that the pair's common gate-source voltage takes back, because
the tail holds the sum of the two currents. It matters beyond a few kelvin: without it a reading
at 20 K is off by about 0.7 K.

| port | type | unit |
|---|---|---|
| t_n, t_r | input real | K |
| en_n[5:0], en_r[5:0] | input logic | |
| vout, vref | output real | V |
| above, below | output logic | |

Every parameter is a plusarg. The model stops with `$fatal` when one is missing, garbled or out
of range. The `model` bench measures them from block simulations at its corner and writes them to
`parameters.txt` in its run folder, one `name value unit` line each, and
`benches/lib/model_parameters.py` turns that file into plusargs. A chip testbench that holds the
model and the search logic runs, for example, as

    iverilog -g2012 -o chip.vvp model/orthem_model.sv rtl/ot_search.sv chip_tb.sv
    vvp chip.vvp +alpha=0.028954 +alpha_curvature=-9.30e-5 +i_t=10.021e-6 ...

with every parameter of the table below. At typical, from the `model` bench of the whole sign-off
run (ot_load and ot_trim extracted, the other blocks schematic), they are:

| plusarg | typical | unit | block simulation |
|---|---|---|---|
| alpha | 0.028954 | 1/K | the N transducer alone at its operating point, global temperature ±1 K |
| alpha_curvature | −9.30e-5 | 1/K² | the same device over ±5 K, and α at the gate ±5 mV |
| i_t | 10.021e-6 | A | ot_bias tail into the pair on its wires |
| rf | 458.84e3 | Ohm | ot_tia with its bias, DC sweep of ±0.75 uA into DN |
| k | 0.99931 | | ot_load alone, incremental ratio |
| degeneration | 0.9552 | | transducer gs and gds, ot_load's diode, the core's wire estimate |
| i_os | −154.4e-9 | A | transducers and ot_load at their drain voltages |
| i_u | 65.70e-9 | A | ot_trim (extracted) with ot_bias, (I63 − I0)/63 |
| trim_weight_r | 0.97415 | | from k, g, gds and rd |
| vref, vw | 0.96887, 25.43e-3 | V | ot_ladder |
| vout_min, vout_max | 0.006, 1.792 | V | ot_tia, ±8 uA sweep |
| tau | 0.334e-6 | s | ot_tia, 0.1 uA step |

| figure | tt_27C_1v80 | ss_0C_1v71 | ff_85C_1v89 | limit |
|---|---|---|---|---|
| model sensitivity (mV/K) | 63.49 | 75.06 | 49.11 | |
| transistor sensitivity, the bench's own sweep (mV/K) | 63.44 | 75.03 | 49.01 | |
| sensitivity error (%) | 0.084 | 0.039 | 0.197 | ≤ 5 |
| model / transistor systematic offset (K) | 1.131 / 1.130 | −0.120 / −0.119 | 2.946 / 2.946 | |
| model / transistor nonlinearity over ±5 K (%) | 0.28 / 0.25 | 0.31 / 0.30 | 0.24 / 0.18 | |
| trim step ±8 codes, error against transistors (%) | 0.080 | 0.042 | 0.112 | ≤ 1 (own row) |
| reading error over ±20 K (K) | 0.19 | 0.23 | 0.23 | ≤ 0.3 (stretch) |

These figures come from the `model` bench of the whole sign-off run at each corner, with ot_load and
ot_trim extracted. The reading is how a tester recovers the offset temperature from CODE and
VOUT − VREF: the model's transfer, inverted with the part's parameters. The bench runs the model's
search at 23 offsets from −20 to +20 K and at both carries of the code, then applies that reading
to the transistors' VOUT − VREF at the same code and offset. A straight line through S and the unit
step instead is off by about 1.1 to 1.3 K at 20 K.

The records `make model-transfer` and `make model-reading` use the model for sweeps too long for
CI, from the schematic netlists at typical: the transfer over ±20 K at every code, and the search
and reading over ±30 K in steps of 0.5 K, read against the transistors as above. That record
gives 0.19 K over ±20 K and 0.65 K at 30 K (`doc/runs/model-reading.txt`).

## Drawn blocks

The mirror load ot_load and both trim arrays ot_trim are drawn in Magic (one drawing of ot_trim
serves both sides), each signed off on its own extraction with DRC, LVS and its own row. The
transducers stay schematic because the chip places them, and ot_bias, ot_tia, ot_cmp and
ot_ladder are schematic with estimated wire loads.

| block | size (um) | own row | limit | worst over corners, extracted |
|---|---|---|---|---|
| ot_load | 61.9 × 8.2 | output-to-diode ratio error (%) | ≤ 0.5 | < 1e-8 |
| ot_trim | 392.1 × 82.9 | worst step of the 63 codes (units), 20 mismatch samples | ≤ 0.5 | 0.121 |

Both figures come from `signoff run signoff/ot_load.toml` and `signoff run signoff/ot_trim.toml`
in CI (the ot_trim figure from its 20 mismatch samples at typical).

## Curves

![transfer](transfer.png)

VOUT − VREF against ΔT at code 0 at the three corners (`sens`).

![trim intervals](trim_intervals.png)

The offset temperatures that each code brings into the window (`trim`). Adjacent intervals
overlap at every code, the carries between ±31 and ±32 included.

![search](search_tt.png)

A search of −17.5 K at typical, followed by the +1 K step after DONE (`main`). The three curves above are made by `make plots` from the run folders of the whole sign-off run.

![ot_load layout](ot_load_layout.png)

![ot_trim layout](ot_trim_layout.png)
