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
curvature in the pair (about −1e-4 /K²), I_T the tail current, I_u one trim unit at DN (about 52 nA at tt, following I_T·α),
n_N and n_R the units switched on each side, and g, I_os and w_R the small terms of the load
mirror and the source wires described under "Real-number model". One trim unit is worth about
0.39 K at every die temperature ("A stored code at another temperature").

## Block diagram

```
 VDD ─┬───────────────────────────────────┬───────────────────────────────┐
      │ ot_load (PMOS mirror, drawn)      │                               │ ot_ladder
      │   DR │                   │ DN     │                               │  VG = 23/40 VDD
      │                          (DN = DR)│                               │  VREF = replica of DR
      │ ot_trim R ┤             ├ ot_trim N   (both drawn)                │  VH, VL = VREF ± VW
      │ (EN_R[5:0])             (EN_N[5:0])                               │
 ─ ─ ─│─ ─ 500 um wires ─ ─ ─ ─ ─│─ ─ ─ (the chip places the transducers) ─ ─ ─ ─
      │ ot_transducer R     ot_transducer N (beside the PA)
      │      └────── TAIL ──────┘  gates on VG
 IREF ─► ot_bias ─► tail, amplifier, comparator and window currents, trim gate biases, BIAS_OK
                    DN ─► ot_tia (two-stage Miller, Rf ‖ Cf) ─► VOUT
                    VOUT ─► ot_cmp H ─► ABOVE      VOUT ─► ot_cmp L ─► BELOW
 CLK RST_N START LOAD CODE_IN BIAS_OK ─► ot_search ─► EN_N, EN_R, CODE[6:0], DONE, SAT
```

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| IREF | input | 5 uA ± 10 % reference current into the macro, from a source of at least 100 MOhm |
| VOUT | output | sensor output, up to 10 pF of load |
| VREF | output | reference of VOUT, a replica of the load diode at VDD − VSG; load at least 10 MOhm and at most 10 pF |
| CLK | input | 1 MHz from the tester |
| RST_N | input | asynchronous reset, active low |
| START | input | starts a search from code 0 on its rising edge |
| LOAD | input | loads CODE_IN as the trim code on its rising edge |
| CODE_IN[6:0] | input | stored trim code, sign and magnitude (CODE_IN[6] is the sign) |
| CODE[6:0] | output | trim code, sign and magnitude |
| DONE | output | the search ended in the window, or a code was loaded; low while BIAS_OK is low |
| SAT | output | the code sits at ±63 and the window still reports the same side |
| BIAS_OK | output | high when a copy of IREF exceeds ot_bias's own trip current |

The analog part (`spice/orthem.spice`, with both transducers) also brings out ABOVE, BELOW,
EN_N[5:0] and EN_R[5:0], which connect it to the search logic ot_search (`rtl/ot_search.sv`).

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.71 | 1.80 | 1.89 | V |
| temperature | 0 | 27 | 85 | C |
| IREF | 4.5 | 5 | 5.5 | uA |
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
| sensitivity | code 0, ±5 K | 48.8 | 63.3 | 75.0 | mV/K | `sens` |
| nonlinearity | code 0, ±5 K, best-fit line | 0.25 | 0.29 | 0.31 | % of span | `sens` |
| sensitivity after trim | ±5 K around −17.5 and +12.5 K at the searched codes, worse | 46.5 | 59.6 | 70.1 | mV/K | `trimmed` |
| nonlinearity after trim | as above, worse | 0.44 | 0.55 | 0.62 | % of span | `trimmed` |
| systematic offset | code 0 | −0.025 | 0.007 | 0.046 | K | `sens` |
| shift of the trimmed reading | VDD from 1.71 to 1.89 V, searched codes | 0.023 | 0.027 | 0.038 | K | `trimmed` |
| null range | no gap between codes | 23.8 | 23.9 | 24.1 | K | `trim` |
| least overlap of adjacent codes' windows | | 13.4 | 15.3 | 16.5 | mV | `trim` |
| trim unit worth | codes 8 to 24, 0 to 85 C, either side | 0.369 | 0.388 | 0.391 | K | `stored` |
| move of a stored code | found at 27 C, read at 0 or 85 C or IREF ±10 %, ±8 and ±15 K | 0.335 | 0.336 | 0.337 | K | `stored` |
| residual after the search | toff −17.5 and +12.5 K | 0.023 | 0.054 / 0.067 | 0.282 | K | `main` |
| residual after the search, 20 mismatch samples | tt_27C_1v80, toff −17.5 K | | | 0.323 | K | `main` |
| search time, START to DONE | toff −17.5 K | 194 | 198 | 198 | us | `main` |
| input-referred noise, 10 Hz to 10 kHz | estimate from .noise, worst of codes 0, the searched codes and ±63 | | 11.3 | | mK rms | `noise` |
| phase margin into 10 pF | least over code 0 and both ends of ±5 K, VREF loaded with 10 MOhm and 10 pF | 66.5 | 76.0 | 86.2 | degrees | `stab` |
| supply power | idle after the search | 178 | 192 | 208 | uW | `main` |
| VREF | open, 10 MOhm and 10 pF load | 0.905 | 1.104 | 1.345 | V | `vref` (schematic) |
| VREF less DR of an ot_load copy | codes 0, +63 and −63 | −5.5 | −1.2 | 3.3 | mV | `vref` (schematic) |
| VREF source resistance | | 22.8 | 24.8 | 28.3 | kOhm | `vref` (schematic) |
| BIAS_OK trip, IREF | | 1.48 | 1.94 | 2.57 | uA | `model` (ot_bias, schematic) |
| trim unit I_u at DN | front end with both arrays and ot_vtrim, 27 C at tt | 44.0 | 52.2 | 57.0 | nA | `model` |

A VREF load lighter than the phase-margin row's 10 pF leaves less margin, because the amplifier's
non-inverting input then sees VREF's source resistance near the loop's crossover.

The trim code steps every four CLK periods and a search ends two in-window samples after the
null, so a search that ends at code c reaches DONE about 4·|c| + 10 us after START rises. By the
same rule the longest search, 63 steps, takes about 262 us; no run of 63 steps has been made.

The amplifier holds DN at VREF, which is a replica of the load diode at the load's current, so
both transducer drains and both load halves sit at one voltage and move together with VDD. At a
code's null the load diode also carries half of the enabled trim current, and ot_vtrim sinks the
same from the replica, so VREF stays at DR at every code. The trimmed reading therefore holds
when the supply moves, and code 0 reads within a few hundredths of a kelvin of the null. The
shift is the largest of the moves from the corner's supply to either end and from end to end.
At the codes that a search leaves it is larger than at code 0, because the sensitivity itself
rises by 0.25 to 0.5 % across the supply range and moves the reading in proportion to the null's
distance from 0 K.

| shift of the trimmed reading, VDD from 1.71 to 1.89 V (K) | tt_27C_1v80 | ss_0C_1v71 | ff_85C_1v89 |
|---|---|---|---|
| at code 0's null | 0.010 | 0.011 | 0.010 |
| at the codes reached for −17.5 and +12.5 K, worse of the two | 0.027 | 0.023 | 0.038 |
| at codes +63 and −63, each at its null, worse of the two | 0.051 | 0.045 | 0.072 |

These come from `sens` and `trimmed` in the whole sign-off run (DC points at both supply ends).
The trim reference's current comes from ot_alpha, whose tail and dV0 source are fed from IREF
copies, so a trim unit itself moves little across the supply range.

## Using the search

After power-up, hold RST_N low for at least three CLK periods and release it. IREF may be applied
before or after START.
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

BIAS_OK is high when ot_bias's copy of IREF (a third of it) exceeds a trip current that the cell
makes from a PMOS diode and a res_high_po string, independent of IREF. With IREF absent the copy
is zero and BIAS_OK is a clean low. The logic takes BIAS_OK through the same two-flop
synchronizer as START and LOAD, and while it is low:

- the step timer sits at zero, so the code does not move, and the first step after BIAS_OK
  returns comes a whole step period (four CLK periods) after the synchronized rise;
- the DONE pin reads low, and returns high with the code kept when BIAS_OK returns;
- a START or LOAD edge waits and acts at BIAS_OK's rise, CODE_IN taken from the LOAD edge.

BIAS_OK never clears the search's state. A tester may therefore raise IREF together with START:
the search starts when BIAS_OK rises and ends as usual (`make main-iref-late`: at typical the
search ended at code −37, 161 us after START; that record predates ot_alpha). Without IREF,
DONE never rises and the code stays at 0 (`noref`, rows no_reference_done and no_reference_code).
The comparators are then unbiased, and their outputs rest where leakage leaves them (ABOVE high
and BELOW low at typical), so only the BIAS_OK gate keeps a START from stepping the code. The
sensor draws 10.8 uA without IREF at typical, most of it in the low comparator's output
inverter, whose input sits near mid-rail.

| figure | tt_27C_1v80 | ss_0C_1v71 | ff_85C_1v89 | bench |
|---|---|---|---|---|
| IREF at which BIAS_OK rises (uA) | 1.94 | 1.48 | 2.57 | `model` (ot_bias, schematic) |

IREF is stated as 5 uA ± 10 %. The tail current and so the sensitivity follow IREF, and at the
fast corner a reference 20 % low would take the sensitivity below 40 mV/K (about 39 mV/K by
scaling the typical runs at 4 and 6 uA), so the tolerance is not wider. The trip lies below
4.5 uA at every corner and at the crossings of the ranges, where `make bias-trip-crossings`
gave 1.74 uA (ss, 0 C, 1.89 V), 2.26 uA (ff, 85 C, 1.71 V), 1.92 uA (ss with res and cap low)
and 1.99 uA (ff with res and cap high) (`doc/runs/bias-trip-crossings.txt`, ot_bias schematic).

## A stored code at another temperature

One trim unit is worth 2·I_u/(I_T·α) in kelvin. α falls about as 1/T, so ot_alpha makes I_u
follow it: a replica of the transducer pair, at their L and current density, has its gates dV0
apart, and its difference current I_A·tanh(dV0·(gm/Id)/2) feeds the trim reference (28 units)
and, a third of it, the window. Then

    LSB = (1/28)·(I_A/I_T)·dV0/|dVGS/dT|·(tanh x/x),   x = dV0·(gm/Id)/2

and gm/Id cancels at every corner and temperature. dV0 is 2/56 of a res_high_po string under
VGS(M1) − VGS(M2) + VGS(M3) of three IREF-fed devices, about 30 mV, whose small negative slope
cancels the rise of tanh x/x and the drift of |dVGS/dT| with temperature.

The `stored` bench searches at 27 C with the offset held, then reads the found code at DC with
the die at 0 and 85 C, and at 27 C with IREF at 4.5 and 5.5 uA, the temperature equivalent
refitted at each die temperature. The reading error is (VOUT − VREF) over the local slope, and
the row holds its move against 27 C and 5 uA (whole sign-off run, schematic with ot_load and
ot_trim extracted):

| corner | trim step at 0 / 27 / 85 C, codes 8 to 24, positive side (K) | worst move, ±8 and ±15 K (K) | the same, ±20 K (K) |
|---|---|---|---|
| tt_27C_1v80 | 0.387 / 0.388 / 0.388 | 0.336 | 0.454 |
| ss_0C_1v71 | 0.390 / 0.391 / 0.391 | 0.337 | 0.456 |
| ff_85C_1v89 | 0.385 / 0.385 / 0.385 | 0.335 | 0.453 |

On the negative side the step is 0.369 to 0.377 K. The die temperature alone moves the reading
by at most about 0.09 K at ±15 K. The worst move comes from IREF: the trim step rises about 2.2 %
for 10 % more IREF, partly because α itself falls with the current density, so a tester's IREF
and the chip's should agree to better than 10 % for the stored code to hold within 0.35 K.
Before ot_alpha the same bench gave 2.73 K at tt (trim step 0.43, 0.47 and 0.56 K at 0, 27 and
85 C). `make stored-code-temperature`, the transient record with LOAD
(`doc/runs/stored-code-temperature.txt`), dates from before ot_alpha and was not run again.

## Logic implementation

The search logic is synthesised and routed by the kit's stock OpenROAD flow on sky130_fd_sc_hd
(`flow/run.sh`, under two minutes on two cores), on a die of 71.3 × 71.3 um. It is timed at the
library's slow (ss, 100 C, 1.60 V) and fast (ff, −40 C, 1.95 V) corners with a 5 % derate,
CLK at 1 MHz with 1 ns of setup uncertainty. ABOVE, BELOW, START, LOAD, CODE_IN and RST_N are
asynchronous to CLK and bounded to 10 ns of route. The `flow` bench
(`signoff sim signoff/orthem.toml flow`, on this tree on 2026-12-24) gave no routing violation
and a worst slack of 0.106 ns (hold, fast corner, from the first to the second flop of BIAS_OK's
synchronizer). Setup slack is 8.03 ns at the slow corner and 9.22 ns at the fast one. The same
bench runs the reset test on the routed netlist with the kit's cell models, and no output bit
was unknown in any of its 265 samples. In that test the inputs stay unknown after the release
of reset: an unknown ABOVE, BELOW, BIAS_OK or CODE_IN reaches no output while no command comes,
nor does an unknown START or LOAD while BIAS_OK is low, and CODE_IN may be unknown during a
search. A chip simulation that leaves START or LOAD unknown while BIAS_OK is high will see
unknown outputs, because such a command may have started a search or loaded a code.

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
| iref | input real | A |
| vout, vref | output real | V |
| above, below, bias_ok | output logic | |

Every parameter is a plusarg. The model stops with `$fatal` when one is missing, garbled or out
of range. The `model` bench measures them from block simulations at its corner and writes them to
`parameters.txt` in its run folder, one `name value unit` line each, and
`benches/lib/model_parameters.py` turns that file into plusargs. A chip testbench that holds the
model and the search logic runs, for example, as

    iverilog -g2012 -o chip.vvp model/orthem_model.sv rtl/ot_search.sv chip_tb.sv
    vvp chip.vvp +alpha=0.028918 +alpha_curvature=-9.29e-5 +i_t=10.022e-6 ...

with every parameter of the table below. At typical, from the `model` bench of the whole sign-off
run (ot_load and ot_trim extracted, the other blocks schematic), they are:

| plusarg | typical | unit | block simulation |
|---|---|---|---|
| alpha | 0.028918 | 1/K | the N transducer alone at its operating point, global temperature ±1 K |
| alpha_curvature | −9.29e-5 | 1/K² | the same device over ±5 K, and α at the gate ±5 mV |
| i_t | 10.022e-6 | A | ot_bias tail into the pair on its wires |
| rf | 458.83e3 | Ohm | ot_tia with its bias, DC sweep of ±0.75 uA into DN |
| k | 0.99711 | | ot_load alone, incremental ratio |
| degeneration | 0.9550 | | transducer gs and gds, ot_load's diode, the core's wire estimate |
| i_os | −0.84e-9 | A | transducers and ot_load at their drain voltages |
| i_u | 52.16e-9 | A | front end with both trim arrays (extracted), ot_vtrim and DN held at VREF: what one N-side unit moves at DN, from codes 0 and −8 |
| trim_weight_r | 1.00185 | | the same block, an R-side unit against an N-side one, from codes 0 and +8 |
| vref, vw | 1.10381, 20.05e-3 | V | ot_ladder, fed from ot_bias with ot_alpha's ITRIM |
| vout_min, vout_max | 0.006, 1.792 | V | ot_tia, ±8 uA sweep |
| tau | 0.332e-6 | s | ot_tia, 0.1 uA step |
| i_trip | 1.945e-6 | A | ot_bias alone, IREF at which BIAS_OK rises |

| figure | tt_27C_1v80 | ss_0C_1v71 | ff_85C_1v89 | limit |
|---|---|---|---|---|
| model sensitivity (mV/K) | 63.33 | 75.00 | 48.82 | |
| transistor sensitivity, the bench's own sweep (mV/K) | 63.33 | 75.00 | 48.81 | |
| sensitivity error (%) | 0.007 | 0.001 | 0.014 | ≤ 5 |
| trim step ±8 codes, error against transistors (%) | 0.014 | 0.016 | 0.011 | ≤ 1 (own row) |
| reading error over ±20 K (K) | 0.18 | 0.22 | 0.13 | ≤ 0.3 (stretch) |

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
| ot_load | 61.9 × 8.2 | output-to-diode ratio error, DN at DR and DR ± 50 mV (%) | ≤ 0.5 | 0.294 |
| ot_load | | the same, 20 mismatch samples at typical (%) | ≤ 5 | 3.13 |
| ot_trim | 392.1 × 82.9 | worst step of the 63 codes (units), 20 mismatch samples | ≤ 0.5 | 0.224 |

These figures come from `signoff run signoff/ot_load.toml` and `signoff run signoff/ot_trim.toml`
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
