# Design failures

Each failure met while building the first whole sensor, with its cause and fix. Figures are from
the schematic.

## Trim bits floated inside ot_trim
The first sens run took over two minutes and showed singular-matrix warnings on
`xtrim_r.en[2]`. xschem, asked for a commented top subcircuit (`top_subckt`), wrote the bus port
as one word, `EN[5],EN[4],...,EN[0]`, and ngspice took it as a single port, so four enable bits
were left unconnected without an error. The Makefile now netlists with `top_is_subckt`, which
writes the six ports apart, and `tests/test_netlists.py` holds every cell's port line to the
plan.

## Power-up transient stopped with a time step too small
The first main run stopped at 4 us, during the supply ramp, on a node of the bias cell. The
bench's reference current was a full 5 uA from time zero while VDD was still near zero, which
no tester source does. The reference now ramps with the supply, the ramp is 10 us long, the clock
starts after it, and the transient uses Gear integration.

## Every DC point of the whole sensor needs gmin stepping
A DC point of the whole sensor costs about half a second, because ngspice fails its direct
Newton iteration at every point, even one step away from a converged solution, and falls back to
gmin stepping. Every cell converges on its own with ideal sources around it; the bias cell did
not at first, because of its standard-VT PMOS mirror (W = 2 um fingers, L = 4 um). Moving that
mirror to pfet_01v8_lvt cured the cell but not the whole sensor, and the options tried (itl2,
rshunt, abstol, vntol, gmin, pivrel, KLU) changed nothing. The cause is not found. The trim bench
therefore sweeps only the comparator edges finely, at code 0, and solves every code from three
points around its null (six minutes at typical).

## Headroom at codes ±63 read negative
The first sens run printed DN − VS − 0.2 V = −0.14 V at code −63. It was taken at ΔT = 0, where
code −63 drives VOUT to the rail and the TIA no longer holds DN. The margins are now taken at the
offset that each code nulls, the operating point the plan meant.

## Phase margin printed as 436 degrees
ngspice's cph unwrapped the loop-gain phase upwards through the second-stage poles, so the
phase at unity gain came out as +256 degrees rather than −104. The stab bench now takes the
phase into (−360, 0] before adding 180 degrees, which gives 76 degrees at typical, the figure of
the TIA cell bench.

## Null range read zero
The first trim run printed null_range_k = 0 although every adjacent pair of codes overlapped by
at least 20 mV. The interval of code 0 sits at +0.72 to +1.51 K, because the sensor has a
systematic offset of about −70 mV (1.1 K) at code 0, and the measurement walked out only from
code 0. It now walks out from the code whose interval holds zero offset, and a test covers an
offset on either side. The systematic offset itself is open: it comes from the different drain
voltages of the two sides (DR sits about 0.13 V above DN at typical) and uses about 2 K of the
trim range at ff_85C_1v89.

## A crossing exactly on a sample was missed
A test of the null-point reader found that `crossings` missed a crossing that fell exactly on a
sample, where the product of neighbouring signs is zero. A sample on the level now counts as
above it.

## Comparator edges not found at ff_85C_1v89
The first whole sign-off run lost the trim figures at ff_85C_1v89: the fine sweep for each
comparator's trip point was centred on an edge predicted at 60 mV/K, while the sensitivity there
is 49 mV/K, so the high comparator never switched inside the ±0.25 K sweep. The edges are now
predicted from VOUT's own line through three points at code 0, and the sweep is ±0.2 K.

## Sink margin of the ITAIL mirror at ff_85C_1v89
The sink_margin row read 0.095 V at ff_85C_1v89 against 0.1 V, at the lower device of the ITAIL
cascode and, nearly as low, the IB_W mirror. Raising VCN with the old bias (a 12-finger diode
over a 110 kOhm res_high_po) could not serve both corners, because the ITAIL cascode at
ss_0C_1v71 sat at 0.102 V and lost what the mirror gained. The resistor's drop is largest at ss
(cold, res high) while the tail's headroom is largest at ff. The VCN diode M18 is now one W = 1 um
finger at 12 times the cascodes' current density, so part of the step between VCN and the mirror
drains is a weak-inversion VGS difference that grows with temperature, and R1 is shortened to
about 47 kOhm. The least sink margin is now 0.109 V (ff, ITAIL mirror), 0.110 V (ss, ITAIL
cascode) and 0.118 V (tt), from operating points of the whole sensor at code 0.

## DC convergence of the whole sensor
Every DC point of the whole sensor still falls back to gmin stepping. A bisection in diagnosis
decks (ideal sources around one block at a time, 1 mV steps) found it in three blocks alone: the
bias cell, the TIA and the comparators, while the transducer pair with its load, the ladder and
simple kit-device stages converge directly. In the bias cell it reduces to the ITAIL cascode pair
with ideal gate voltages: Newton fails at every point when the upper device has 32 or more
fingers (W = 66 um) and its source sits between about 0.17 and 0.27 V, and converges with 16
fingers or with the source outside that window. A point 50 mV from the last converges where one
1 mV away does not, every `op` fails the same way, a transient through the same points is
unaffected, and the model's drain conductance agrees with a finite difference. Options tried
without effect: itl2 up to 1000, abstol, reltol, vntol (loosened a hundredfold), gmin, rshunt,
bypass, KLU against Sparse, pivtol and pivrel. The root cause inside the model (BSIM4 with
rbodymod = 1 and many fingers is suspected) is not found, and the hour given to it is spent. The
bench plan stays: trim solves each code from three points, and DC sweeps are kept short.

## Port label moved onto a contact layer (ot_load)
The first drawing of ot_load put the VDD label in the middle of the n-tap ring, on top of the
contact strip, and Magic attached it to the local-interconnect contact layer rather than to
metal 1. The label now sits on plain metal 1 beside the contacts, where sign-off finds the port.

## Via rule at the trim array's gate bars and pads
Magic's full rules flagged every via 1 on the trim units' gate bars and on the cascode and switch
pads: the 0.26 um via was taller than the 0.23 um metal 1 that the device generator draws there,
so metal 1 did not enclose it. Each such via now gets its own metal 1 square around it.

## Every device cell of ot_trim came out empty
A helper procedure of the layout script was named `snap`, which replaced Magic's own command of
that name. The kit's device generators call it, so every device cell was written empty, without
an error. Comparing the new GDS with the previous one showed it. The script's procedures now use
names that Magic does not define (`on_grid`, `stub`; `drop` is a Magic command too).

## Trim currents printed with two digits
The trim block bench first wrote its currents with ngspice's `echo $&vector`, which prints two
significant digits, too few for steps of a few per cent of a unit. It now writes them with
`print ... >> steps.txt` under numdgt = 10.

## Loop-gain bench lost its trim-current probe
Once ot_trim was simulated from its extraction, stab stopped with "no such device" at every
corner: it read the unit current from a switch inside ot_trim by instance name, and the flat
extraction renames every device. The unit current now comes from the change of the DC current
through the loop-break probe between codes 0 and +8, since with DN held by the loop all of the
legs' current returns through Rf.

## The reading moves with the supply after trim (fixed)
sens now prints the shift of VOUT - VREF, in kelvin, when VDD moves from its value at the corner
to either end of 1.71 to 1.89 V at the offset that code 0 nulls: 0.33 K at typical each way and
0.66 K over the whole range at ss_0C_1v71 and ff_85C_1v89 (schematic, with ot_load and ot_trim
extracted). DR follows VDD one for one while DN and the pair's common source follow about 0.55 of
it, so the two transducers and the two load halves see drain voltages that move apart. Diagnosis
decks showed that with DN forced equal to DR the shift falls below 0.0005 K and the systematic
offset of about 1.1 K falls to 0.01 K. About nine tenths of it is the transducers' output
conductance at L = 0.6 um. Cascodes on both transducer drains cut it to 0.03 K in a trial deck,
and a VREF taken from a replica of the load diode would remove it too. Either changes the plan. The
replica was chosen (design review, D15), and the notes below on the VREF replica, the tail
cascode, the comparators and the trim reference record what it took.

## A tester without IREF reads a finished null (fixed)
With IREF absent, main at typical (outside CI) showed DONE rising 22 us after START at code -4
with SAT low, every pin resting at a clean level by the end, and 4.9 uA of supply current. An
unbiased comparator's OTA output is held only by leakage: comparator H stays low (in window)
throughout, and comparator L drifts through mid-rail for 11 us, long enough for two in-window
samples. The search logic cannot tell that from a true null. A fix must make an unbiased
comparator read out of window (both ABOVE and BELOW high, which holds the search) or gate DONE
with a bias-present signal. Both change a cell's ports or the plan, so it is listed open. The
supply current, a twentieth of its biased value, tells a tester that the part is unbiased.
ot_bias now has an output BIAS_OK that gates the search's step and the DONE pin (design review,
D17), and the notes below on BIAS_OK record what it took.

## Model sensitivity 1.6 % high
The first model gave 64.5 mV/K against the transistors' 63.5 at typical, with the gain taken as
(1 + k)/2 times the source wires' degeneration alone. The load diode (about 25 kOhm at DR) and
the R transducer's output conductance (about 1 uS) take gds·rd/2 (1.3 %) off the pair's
differential current, and the mirror's large-signal ratio (1.0028) sits 0.35 % above its
incremental ratio (0.9993). The degeneration is now 1/(1 + gs·R_wire + gds·rd/2), measured from
block simulations, and the gain takes the incremental ratio. The error is 0.08 %.

## R-side trim units 2.5 % weak in the model
Code +8 moved the transistors' output by −235.1 mV and code −8 by +241.2 mV at typical, while
the model gave equal steps. The same diode and drain-conductance path hands part of every R-side
unit back through the pair. The model now weighs R-side units by k − g·gds·rd (0.974 at
typical), and the project row model_trim_weight holds the ±8 steps to the transistors within 1 %
(0.08 % at typical).

## Model comparators read x
With every enable known, the model's ABOVE and BELOW were x and VOUT stuck at VREF. Icarus 13's
`$isunknown` on a concatenation of the two enable vectors returned 1. Each vector is now tested on
its own.

## Load ratio read 0.4997
A two-point DC sweep of the load's input current gave fewer points than asked for, and an index
past the end silently returned the last point. The probe points are now set by `alter` and `op`
one at a time, and the temperature sweep checks its length.

## Model parameters garbled without an error
Icarus reads `$value$plusargs("alpha=%f")` of a garbled value as 0 with only a warning. The model
reads each plusarg as a string and converts it with `$sscanf`, and stops with `$fatal` on a
missing, garbled or out-of-range value.

## Flow slack read −2.2 ns for a path of +8 ns
The first per-corner slack report of the OpenROAD flow took `[[$path_end path] slack]`, as the
flow's own metrics script does, and got a wrong number. It now takes `[$path_end slack]`, and the
flow bench checks the worst setup and hold slacks against the flow's final metrics within 1 ps.

## Flow exit status hides routing violations
A flow cut short after one detailed-route iteration left 51 violations and still exited 0. The
flow bench counts the violations in the route report and checks them against the route metrics.

## Flow read the clock period as text
The flow's scan of the SDC for the clock period takes the word after `-period` literally, so a
period given through a Tcl variable reached ABC as `$period`. `flow/config.mk` gives
`ABC_CLOCK_PERIOD_IN_PS` itself.

## Model reading off by 0.5 to 1.1 K at 20 K
The stretch row model_reading reads the offset from the code and VOUT − VREF with the model's
parameters and compares it with the offset applied. Three readings were tried at typical. A
straight line through S and the unit step was off by 0.54 K at 20 K, because tanh compresses the
transfer by about 2.8 % there. Inverting the model's own tanh transfer and applying it to the
transistors' output at the model's code was off by 0.76 K at −20 K, with an error even in ΔT:
alpha itself falls as a transducer warms. Adding the device's own d²ln Id/dT² (−2.1e-4 /K² at
fixed bias) overcorrected to 1.15 K, since in the pair the tail holds the sum of the currents and
the shared gate-source voltage falls as one side warms. The model now takes the curvature of the
log ratio as d²ln Id/dT² − α·(dα/dV)/(d ln Id/dV), all from the transducer alone at its operating
point (−9.3e-5 /K² at typical), and the reading is within 0.19, 0.23 and 0.23 K at tt, ss and ff.
The model's nonlinearity over ±5 K moved from 0.03 % to 0.28 % against the transistors' 0.25 %.

## The search never ran after the stored-code ports
After LOAD and CODE_IN were added, the shell's input vector had 13 bits but the main bench's
d_cosim instance still listed 5. ngspice only warned ("mismatched XSPICE/co-simulator input
counts") and ran on: at +12.5 K DONE rose before START with code 0. The instance list is now built
from the same list as the bridges, and the main bench fails on that warning.

## Unknown outputs reported for known ones
The logic's testbench counted about 170 unknown outputs that were not there: Icarus 13 returned
true from `$isunknown` of a concatenation whose bits were all known. Both testbenches now test
with the reduction XOR (`(^value) === 1'bx`).

## A halved alpha crashed the model bench
With the planted fault that halves alpha, the model's searches ended at codes whose transistor
output the model's transfer cannot invert, and the bench stopped, so model_agreement gave no value
and the fault counted as not caught. The reading now leaves its own figure unprinted when a
search or an inversion fails, and the agreement figures stand.

## First load-ratio fault broke DRC
The planted circuit fault was first drawn as output fingers 5.25 um wide. The wider fingers put
their source and drain strips 0.08 um from the gate bars, which Magic and KLayout both flagged
(met1 spacing), so the fault would have been caught by DRC rather than by the ratio row. The
fault now shortens the output fingers to L = 4.8 um, which keeps the layout DRC-clean and LVS
matched and gives a ratio error of 4.9 % at ss_0C_1v71.

## The DC search read its own command
The search for the trimmed code runs one ngspice session in pipe mode and asks for ABOVE and
BELOW after each operating point. It first asked with a quoted echo, as the batch decks do. In
pipe mode ngspice echoes every command after its prompt and leaves `$&` unexpanded inside
quotes, so the first answer read back was the echoed command and held no levels. The answer is
now an unquoted echo, taken only from a line that starts with its mark.

## BIAS_OK tripped above the low end of IREF at ff
The first BIAS_OK copied IREF with 7 of the main mirror's 33 fingers against a quarter of the
trip branch's current (a PMOS diode from VDD into 400 um of res_high_po). On the cell's own DC
sweep of IREF it rose at 2.37 uA at ss_0C_1v71 but at 4.09 uA at ff_85C_1v89, within 10 % of the
4.5 uA low end of a 5 uA ± 10 % reference: low resistance, a lower VSG and a hotter diode all
raise the trip current there. The copy now has 11 fingers, a third of IREF, and BIAS_OK rises at 1.48, 1.95 and
2.57 uA at ss, tt and ff (1.74 and 2.27 uA at the two crossings).

## A START held over BIAS_OK low was expected at code 0
The self-checking bench first checked that a START raised while BIAS_OK is low leaves the code at
0. It leaves the previous search's code instead, since the START has not acted yet; that is the
intended behaviour. The check now holds the code that was there before the START.

## An ungated DONE pin is not seen without IREF
The planted fault for D17 was first the DONE pin's gate removed, then the step tick's gate as
well. Neither changed the run without IREF at typical (DONE low, code 0): a START that arrives
while BIAS_OK is low waits for it, so without IREF no search ever begins. The whole-circuit run
can only see a slip that lets the search start, so its fault now ties the synchronized BIAS_OK
high. With that patch DONE rose 22.4 us after START at code −3, as it did before BIAS_OK
existed. The DONE pin's gate alone is planted too, and the self-checking bench catches it with
its BIAS_OK dip after DONE (4 checks fail).

## The reset test on the routed gates counted 987 unknown outputs
The first run of the reset testbench on the flow's final netlist, with the kit's cell models,
counted 21 unknown bits in reset and 966 after release. The 21 were the first sample of the
first phase, taken 1 ns after RST_N fell, before the reset had passed the netlist's buffer tree
(one unit delay a cell). The 966 were every sample of the x phase after release: there the
inputs stayed at x, and on gates an x at a synchronizer's first flop reaches the state whatever
the design does, which the RTL hid because Icarus reads `if (x)` as false. The first sample now
waits 20 ns, and in the x phase the inputs are unknown through reset and go to 0 at its
release, so the test shows that nothing unknown from the reset period stays in the state. Both
the RTL and the gates now give 0.

## A ± 20 % reference would cost the sensitivity at ff
IREF was first to be stated as 5 uA ± 20 %. The sensitivity goes with the tail current, which is
a copy of IREF: main at tt_27C_1v80 with toff = −17.5 K measured 52.7 mV/K at 4 uA and 74.4 mV/K
at 6 uA against 63.8 mV/K at 5 uA. Scaled the same way, the 49.0 mV/K of ff_85C_1v89 would fall
to about 39 mV/K at 4 uA, below the specification's 40 mV/K. The stated tolerance is now ± 10 %
(about 44 mV/K at ff at 4.5 uA, by the same scaling; not simulated), and BIAS_OK's trip is held
below 4.5 uA.

## The VREF replica's sink carried a fifth too much
The first replica of the load diode took its current from one nfet_01v8 of W = 8.25 um beside
the ladder's W = 2 um mirror, meant to carry 4.125 times the window current (2.5 uA). It carried
3.0 uA, because the narrow and the wide device sit in different width bins of the kit's model,
and VREF sat 29 mV below DR at tt_27C_1v80. The sink is now built of copies of the mirror's own
W = 2 um device, and VREF came within 4 mV of DR at typical.

## The VREF pin's load pulled VREF off DR at ff
That replica was two of the load diode's four fingers at a quarter of the tail current, with a
source resistance of 55 kOhm at ff_85C_1v89. The pin's stated 10 MOhm load drew 0.13 uA from
it, and VREF sat 9.1 mV below DR (vref bench). The replica is now the whole diode, four fingers
of 5 um, at half the tail current from eight copies of the mirror device: 28 kOhm, and VREF
sits 5.2 mV below DR at ff_85C_1v89 and 3.4 mV above it at ss_0C_1v71.

## The tail cascode lost its margin at code -63
With DN and DR both at VDD less the load's VSG, the new stack margin row looked at the tail at
codes +63 and -63 for the first time. At ss_0C_1v71 and code -63 the tail cascode kept 0.0998 V
over VDSAT, below the 0.1 V of D5, because VS falls about 10 mV as the N side takes the trim
current. VG now comes from 23 of 40 ladder units instead of 22, which lifts VS by about 43 mV
at 1.71 V. The transducers keep about 0.5 V of drain-source voltage at ss_0C_1v71.

## The window comparators stopped switching at ff_85C_1v89
With VREF at VDD less the load's VSG, the comparators' inputs sit at 1.34 V at ff_85C_1v89
instead of 1.04 V. The OTA's output then falls only to its tail node, about 0.78 V, which was
above the threshold of the small symmetric inverter, so ABOVE rose to 0.09 V and the trim bench
found no high edge. The inverter now has a strong pfet (W = 1 um, L = 0.5 um) and a long nfet
(W = 0.42 um, L = 2 um), which lifts its threshold. On the comparator alone it trips within
1.5 mV of its other input at tt_27C_1v80, ss_0C_1v71, ff_85C_1v89 and ss_0C_1v89, and 6.4 mV
early at ff_85C_1v71.

## The trim reference's current followed VDD
With both drains held at one level, the trimmed reading at code 0 moved only 0.005 to 0.011 K
across 1.71 to 1.89 V, but the sens bench's new figure at the codes a search leaves showed more:
at ff_85C_1v89 0.189 K at code +63 and 0.091 K at code -63 (schematic, before the change). The
trim reference took its 1.82 uA from M13, a copy of the diode M10 whose drain sat at VBN, so its
VSD followed VDD while the diode's did not. On the cell's own DC deck that current rose 0.59 %
(ss_0C_1v71) and 0.45 % (ff_85C_1v89) from 1.71 to 1.89 V, and every trim unit with it. M13 now
copies a diode of its own (M27), fed by a cascoded copy of M11, and both sit behind cascodes
(M28, M29) whose gate lies I·R plus one VSG below VDD, so both VSDs are I·R (about 0.36 V). The
rise is now 0.05 % at ss and 0.06 % at ff. The trim unit is 0.5 % (ss) to 1.8 % (ff) smaller than
before, closer to IREF/77, because M13 no longer gains from the longer VSD.

The shift at the trimmed codes did not fall as far, because the sensitivity itself rises with
VDD (0.47 % at ss_0C_1v71 and 0.25 % at ff_85C_1v89 between the two supply ends at code 0), which
moves the reading in proportion to the null's distance from 0 K. After the change the sens bench
gives at ss_0C_1v71 0.073 K at code -41 (-17.5 K), 0.016 K at code +29 (+12.5 K), 0.050 K at
code +63 and 0.103 K at code -63. At tt_27C_1v80 the trimmed points give 0.031 K and the end
codes 0.047 K at most (0.073 K before), and at ff_85C_1v89 0.036 K and 0.059 K (0.189 K before).

The feed's mirror M25 first sat behind a copy of M19's cascode and kept only 0.097 V over VDSAT
at ss_0C_1v71, as M11 does. Its cascode M26 now has twice the width, which gives 0.117 V.

## The first dV0 source followed IREF times a resistor
The dV0 source stacks a diode (M1), an lvt follower (M2) and a second diode (M3), and the string
that sets dV0 hangs from M3's gate. In the first sizing M2's sink drew less than M3's feed (1 uA
against 1.2 uA). The follower then carries nothing, M3's surplus has only the string to go to,
and the top of the string settles at R times the difference of two IREF copies: on the cell
with ideal currents the trim step moved 9 % with IREF ±10 % and 14 % from 0 to 85 C. The sink
now draws 1.97 uA against 0.91 uA, so M2 keeps about 1.25 uA and the stack sets the level.

## A VREF sink copy with 2 um fingers carried 16 % more
M8 and M9 fed VREF's sinks with 0.606 uA, four 1 um fingers of the main mirror's 33. Taking
both to two 2 um fingers, which cures the DC fallback of the cascode M8, raised M9's current to
0.705 uA by the narrow-width effect, and VREF fell 19 mV below DR at tt_27C_1v80 (vref bench,
schematic). Only the cascode M8 has 2 um fingers now, and M9 keeps M2's 1 um fingers: -0.6 mV
at tt, 3.3 mV at ss_0C_1v71 and -5.1 mV at ff_85C_1v89.

## The trim step still follows IREF by about 2 % in 10 %
With IREF 4.5 or 5.5 uA the trim step moves 2.2 % at the sensor (stored bench, 0.34 K at the
code found for -15 K, every corner), against a plan of 1 %. Two parts add up. The transducers'
alpha itself falls about 1 % for 10 % more IREF, because |dVGS/dT| shrinks as the current
density rises, and today's IREF-ratio trim unit already moves the stored reading 0.24 K for it.
The dV0 source adds about 1 %: VGS(M1) - VGS(M2) + VGS(M3) rises with IREF by about three
logarithm terms (M1 and M3 sit in moderate inversion, and the string's current raises M3's
share), 8 mV on 0.82 V. A source made of weak-inversion VGS terms and a PTAT difference can only
rise with IREF, and the sizings that cut its logarithm terms lost the follower's headroom or the
PTAT share. The row (0.35 K) holds at tt, ss and ff by 10 to 16 mK; the aim of 0.2 K is not met.

## DC points still fall back to gmin stepping in ot_bias
With `.option gminsteps=0 srcsteps=0`, ot_bias alone with ideal sources falls back at 3 of 19
points (op and a temperature sweep 0 to 85 C at tt), and with ot_alpha and ot_ladder attached
at 16 of 19. The same deck with the cell before this change and M8 at two fingers also falls
back at 3 points, so the cause predates ot_alpha. Removing the 28-unit trim reference (M15 and
its 56 stacked segments) leaves no fallback; its middle node trim_m sits at 57 mV, with the
lower segments deep in triode. The finger count of the cascode M15 moves the count (nf = 14 or
56 gives 1) but does not clear it. The unit must stay ot_trim's drawn unit, so this is open.
Most of the fallbacks of the three cells together come from the two cascoded sinks that feed
the ladder's PMOS diodes, M8 (IB_R) and M37 (IB_W), each a VCN-gated cascode on an L = 4 copy.
With both cascodes taken out the three cells fall back at 6 points instead of 15, whatever the
cascodes' finger count (one, two or four) and whatever the ladder's diodes (lvt, two fingers,
twice the width). Without them, though, the copies see the diode's 0.46 to 0.77 V instead of
0.2 V and rise 2.5 to 4.6 % (IB_R) and 2.6 to 5.2 % (IB_W), which moves VREF toward its 10 mV
limit at ff_85C_1v89, so they stay. Of the 6 left, about 4 come from the ITRIM node (the trim
diode M27 against the replica's MP2 and MA): cut there, 2 remain. This is open.

## A DC search stopped inside a comparator's gain band
With the trim step at 0.38 K, the sens bench at ff_85C_1v89 walked to code 32 for +12.5 K and
found ABOVE at 0.64 V: VOUT sat 1.45 mV below VH, 0.1 mV from the comparator's trip, where its
DC gain leaves the output between logic levels (a full swing takes about 0.7 mV of VOUT, 15 mK).
Such a point is a coincidence of the step and the offset, and on the chip noise decides it.
`orthem.search_code` now reads such a point again 20 mK higher, and fails as before if the
output is still between levels. A first try at 2 mK stopped again at ABOVE = 0.91 V.

## The high comparator's pair left saturation at ff_85C_1v71
The comparators' inputs sit at VREF ± VW, and VREF is one lvt VSG below VDD. The OTA's mirror
was a standard-VT pfet_01v8 whose VSG is about 1.04 V at ff_85C_1v71, so the mirror node sat
at 0.67 V while the high comparator's tail sat at 0.62 V. Its INN device (on VH) had 0.056 V of
VDS against a VDSAT of 0.061 V, the stage lost its gain, and the comparator tripped 6.6 mV
early (trim bench at the crossing, schematic). That narrowed the window and took the least
overlap of adjacent trim intervals down to 10.6 mV. The mirror is now pfet_01v8_lvt at the same
size (VSG 0.42 V there), which gives the pair 0.6 V of VDS. The mirror node then sat far above
the inverter's threshold and the trip moved to +4.5 to +5.8 mV the other way, so the inverter's
pull-up is now an lvt device four times wider (W = 4 um, L = 0.5 um), which puts its threshold
near the mirror's level. On the comparator alone (ideal VREF from an ot_load diode copy, the
kit's tail mirror), the trip is within 0.55 mV of the window edge at tt, ss, ff, the four
crossings of process and supply and with inputs up to 1.37 V, every pair and mirror device keeps
at least 0.18 V over VDSAT, the tail sink keeps 0.195 V at ss_0C_1v71, a 5 mV overdrive decides
in at most 0.23 us, and 40 mismatch samples give an offset sigma of 1.0 mV at tt_27C_1v80 and
ff_85C_1v71.
In the whole sensor at the crossing (`make trim-ff_85C_1v71`, schematic with ot_load and ot_trim
extracted) the trips are now -0.02 mV (high) and +0.02 mV (low), against -6.64 and +2.32 mV
before, and the least overlap of adjacent codes is 19.5 mV instead of 10.6 mV.

## Every DC point of the whole sensor fell back from direct Newton
The sens bench took 21.6 minutes at tt_27C_1v80 because each of its DC points needed about 780
Newton iterations (1.3 s), against 5 for the TIA alone. We counted the points that direct Newton
cannot solve with `.option gminsteps=0 srcsteps=0` on copies of the decks, and bisected with
ideal sources in place of one block at a time and a dummy sweep in which every point is the same
circuit. Three causes were found, each enough on its own:

- ot_bias: the window current's cascode pair M8 and M9 (four 1 um fingers). With two fingers
  each they solve directly, but at 2 um a finger they no longer match the reference's 1 um
  fingers: IB_W rose 16 %, the window with it, and VREF fell 19 mV below DR at tt_27C_1v80
  (code-0 offset 0.16 K instead of 0.007 K). The change was taken back, and the finger width
  must change together with the reference's.
- ot_bias: the reference cascode M1, 33 fingers of 1 um with its source near 0.15 V. With 11
  fingers of 3 um every point of the sensor with an ideal TIA solves directly (17 iterations a
  point). Not changed here, because ot_bias is being redesigned.
- ot_trim: leg 5 switched off. With all six switches off, the TIA and a copy of ot_load fail at
  every point (477 iterations a point); with leg 5 alone off they fail, with any other leg alone
  off they do not, and with every leg on they solve (45 iterations a point). ot_trim alone, its
  OUT held by a source, solves directly in either state, so the trouble is the off leg's floating
  cascode drain on the TIA's virtual ground. Fewer cascode fingers did not help. A fix needs a
  change to the drawn cell (for example a second switch that holds the off leg's cascode drain),
  so it is left open.

The comparators and ot_ladder alone solve directly, and the TIA with a copy of ot_load and no trim array takes 65 iterations a point. Since the causes that remain lie in
ot_bias and the drawn ot_trim, the sens bench was made cheaper instead: each code's margins are
read from a fine sweep around its null, which a 2.5 K sweep over the whole range brackets, and
the trimmed codes' figures moved to a bench of their own (`trimmed`).
At tt_27C_1v80 the two benches took 259 s and 298 s on this machine, where sens alone took
1296 s before, and every figure and row they print is unchanged in meaning (schematic, ot_load
and ot_trim extracted).

## Every point of a DC sweep was solved cold
The bisections above looked for a device that direct Newton could not solve from the previous
point, but no point ever started from the previous one. The kit's models must be read with
ngspice's HSPICE compatibility (`set ngbehavior=hsa` in the start-up file), and in that mode
ngspice 45 solves every point of a `dc` sweep as a new operating point from the junction
guess. A cold direct Newton never converges on this sensor (a three-device chain on IB_W, the
sink M36, the cascode M37 and the ladder's diode XM1, traps it, and so do other loops), so every
point fell back to about 700 iterations of gmin stepping. The mode is read again only when a
script is sourced, so the DC benches now clear it once the netlist is read
(`set ngbehavior=a`, then `source` of an empty control script) and run with
`.option reltol=1e-5 noopiter`. A sweep then solves its first point cold and the rest from the
point before. A warm start stopped a few microvolts short at the default reltol (15 uV over 20
points at one code), hence the tighter one. An `op` after `alter` still starts cold in either
mode, so the search walks keep their cost, and at codes with legs on, the trim bench's three-point
sweeps still fall back at each point. In the whole CI run the longest sens run went from 9.4 to
1.5 minutes, trimmed from 6.8 to 2.2, stored from 6.2 to 4.1 and trim, which also runs all its
codes in one ngspice session now, from 19.8 to 8.4. Every figure of the README's table came
out as before to the digits printed there (sens 63.3 mV/K at tt, trim 23.9 K, stored 0.336 K).

## The step timer ran on while BIAS_OK was low
The step timer was cleared only by START and LOAD, so it kept counting through a dip of BIAS_OK
and the tick was merely masked. When BIAS_OK returned, the next step could come on the first
clock after the synchronizer, on a comparator sample taken before the bias had settled the
window. In the self-checking bench, four dips of 12 to 15 clocks in a search at +15 K gave the
first step 4 to 6 clocks after the BIAS_OK pin rose. The timer is now held at zero while the
synchronized BIAS_OK is low, and the first step comes 6 clocks after the pin (two in the
synchronizer, then a whole step period of four).

## The reset test could not show an unknown input after release
The reset testbench took its unknown inputs to 0 at the release of reset, so nothing after the
release was ever unknown. With every input held at x to the end of the phase, the routed gates
read x on every output from the third sample after release on (964 bits in 48 samples), while
the RTL read none. That is the right answer, not a fault of the logic: an unknown START or LOAD
while BIAS_OK may be high may start a search or load an unknown code. The x phases now hold
their inputs at x through and after the release wherever no command can act (ABOVE, BELOW,
BIAS_OK and CODE_IN with START and LOAD low, the commands with BIAS_OK low, and CODE_IN during
a search), and the RTL and the gates both read no unknown output. The logic needed no change.

## The model's trim step missed by 1.6 % once VREF followed the code
With ot_vtrim in the core, the whole run gave model_trim_weight 1.55, 1.57 and 1.66 % at tt, ss
and ff against 1 %, and model_reading 0.41 to 0.49 K. The transistors' shift at codes +8 and −8
had become equal (−191.8 and +191.4 mV at tt, against −188.9 and +194.3 mV without ot_vtrim),
because VREF, and DN with it, now moves with the code as DR does. The model still took the bare
ot_trim unit and an R-side weight worked out for a DN that stays put. The model bench now takes
both from a front-end block with both trim arrays, ot_vtrim and DN held at VREF, at codes −8, 0
and +8: the R-side weight comes out at 1.002, and the rows read 0.014, 0.016 and 0.011 % and
0.18, 0.22 and 0.13 K.

## The run without IREF became twenty times slower
noref, 85 us of the whole sensor with IREF absent, took about 40 s before ot_alpha and 13 minutes
in the whole run after it, with 12,291 time points and about 24 Newton iterations at each. Off
trim legs and unbiased blocks leave many nodes within microvolts of VSS, and Newton could not
settle them to the default vntol of 1 uV. The main bench's transients now run with
`.option klu vntol=1e-4`: at tt_27C_1v80 noref takes 46 s with 2.4 iterations a point, and a
full main run 167 s against 437 s for the same deck without them, run side by side, with every
figure the same to five digits (schematic with ot_load and ot_trim extracted). 100 uV is below
reltol's share of every node above 0.1 V.

## Without IREF an ungated search now walks
The planted fault bias_ok_ignored was caught by no_reference_done until R28 made the
comparator's mirror and inverter pull-up lvt. Without a tail current both comparators now rest
where leakage leaves them, ABOVE high and BELOW low, so a search that ignores BIAS_OK steps the
code up by one every 4 us instead of ending at once with DONE, and DONE stays low through the
60 us run. A code stepped without a reference is still a wrong code, so the noref bench also
prints whether any CODE pin rose after reset, and the own row no_reference_code holds it at 0.
The fault is caught there (code_moved 1, noref at tt_27C_1v80 with the patch applied). With no
tail current, cmp_l's inverter also sits near mid-rail and draws 4.8 uA, which is most of the
10.8 uA that the sensor draws without IREF (5.1 uA before R28).

## A three-point sweep lost its last point
The stored bench's first CI run with one sweep per reading crashed under the planted fault
alpha_replica_length: at code −24 the sweep from the lowest to the highest offset printed two
points, not three. ngspice drops a last point that lands a rounding error past the stop value,
and the stop was the last offset itself, printed to nine digits. The stored and trim benches
now end each short sweep half a step past its last point and check the count, and both tests
hold the half step.

## The whole run with five more blocks extracted ran over CI's time
With ot_tia, ot_cmp, ot_ladder, ot_alpha and ot_vtrim simulated from their extractions, every
row of the sensor held at every corner, but its rows took 24.6 minutes instead of 15.5 (main
90 minutes of one core instead of 63, trim 33 instead of 18), which puts CI well over 30 minutes
once the faults follow. Those five blocks stay schematic in the whole run for now
(`signoff/pending`, extracted-core). Their own sign-off runs alone, beside the sensor's, still
took CI from 26.3 to 40.6 minutes, mostly because the stored bench starts last and its planted
fault reruns it (`signoff/pending`, ci-time).
