Design review
=============

The plan was reviewed before any circuit existed, and the faults below were found by working
concrete cases through it by hand. Each fix is built into the first circuit. The status column
gives the outcome of the last run named in the last column. Unless a row says otherwise, a
figure comes from the whole run, ``signoff run signoff/orthem.toml``, made when the row was
closed, in which ot_load and ot_trim are simulated from their extracted layouts (capacitance
only) and every other block from its schematic. The circuits changed after most of these runs
(ot_alpha, ot_vtrim and the comparator of R28 came last), and the last section gives the figures
of the whole run on the present tree.

Faults in the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - D1
     - A +1 K step after DONE at tt with toff = +12.5 K: the counter kept stepping on ABOVE and
       trimmed the step away, so the step read a few mV instead of S.
     - high
     - DONE is sticky and freezes the code until START or reset.
     - ``main`` prints ``code_change_across_step`` (0 at every corner and offset run so far);
       the Icarus bench drives ABOVE and BELOW after DONE (passes).
   * - D2
     - At ss_0C_1v71 with toff = -17.5 K the null needs more steps than a 40-step budget, so
       DONE never rose and the step landed inside a running search.
     - high
     - Up to 63 steps at 4 us, DONE within 290 us of START, the step placed at 320 us, a run
       without DONE fails, SAT flags an offset out of reach.
     - ``main`` at ss_0C_1v71, toff = -17.5 K: 41 steps, DONE 174 us after START. Outside CI
       (``doc/runs/``): toff = -27 K at tt takes 59 steps and DONE at 242 us; toff = -40 K
       sets SAT at code -63 with DONE low, and that run exits non-zero, as a run without DONE
       must.
   * - D3
     - alpha at a moderate inversion level was estimated near 1.9 %/K at ff_85C_1v89, which put
       S below 40 mV/K.
     - high
     - Transducers at W/L = 1000 (600/0.6), alpha measured first at every corner, Rf set from
       the ff figure.
     - The transducer test prints alpha: 2.89 (tt), 3.16 (ss), 2.44 %/K (ff). ``sens`` at
       ff_85C_1v89 gives 49.0 mV/K.
   * - D4
     - At ss_0C_1v71 with all R legs on, a standard-VT PMOS diode left DR too low for the
       remote transducer to stay saturated.
     - high
     - pfet_01v8_lvt load (W/L = 20/5), VG = 0.55 VDD.
     - ``sens`` prints DR - VS and DN - VS less 0.2 V at codes 0, +63 and -63, each at the
       offset that its code nulls. The least is on DR at code +63 at every corner: +0.35 V
       (tt), +0.23 V (ss) and +0.47 V (ff) (``doc/runs/review-benches.txt``, 2026-12-24 and
       2026-12-25), and over the four crossings +0.23 V (ss with res and cap low, DR, code
       +63, ``doc/runs/crossings-ss_0C_1v71_rc_low.txt``, 2026-12-24).
   * - D5
     - The comparator and TIA tails sat in triode at ss_0C_1v71 behind a 0.25 V cascode
       compliance.
     - high
     - VREF = 0.55 VDD, simple wide tail sinks, wide or low-VT input pairs.
     - ``sens`` prints VDS - VDSAT of every tail and bias sink. The project row sink_margin
       (at least 0.1 V) gives 0.118 V (tt), 0.117 V (ss) and 0.109 V (ff)
       (``doc/runs/review-benches.txt``, 2026-12-24 and 2026-12-25), and 0.103 V at the
       least crossing (R4). ``trim`` sweeps each comparator's trip at VH and VL: within
       1.6 mV of the window edge at tt, ss and ff (``doc/runs/review-benches.txt``,
       2026-12-25), and within 2.0 mV at the two crossings that run trim (ff with res and cap
       high, ``doc/runs/crossings-ff_85C_1v89_rc_high.txt``).
   * - D6
     - The window scaled with VDD and the trim step with Rf, so near the 31/32 carry some
       offsets had no code.
     - high
     - VW = I_W R_W with I_W from IREF and R_W of the same res_high_po units as Rf; trim units
       in strong inversion.
     - ``trim`` prints the least overlap of adjacent intervals (19.0, 19.5 and 17.4 mV at tt,
       ss and ff) and the least window-over-step ratio (1.60, ss)
       (``doc/runs/review-benches.txt``, 2026-12-25). The 20-sample run at ss_0C_1v71 is case
       R10 below.
   * - D7
     - A comparator output resting mid-rail reached the counter as x and half-enabled both
       trim sides.
     - medium
     - Two-flop synchronizer, one step every four clocks, DONE after two in-window samples,
       x never enters the state, bridge thresholds at VDD/2.
     - The Icarus bench drives x, both inputs high and toggling at the sampling edge (passes).
       Outside CI, ``make main-d7`` sets toff = 14.446 K, which leaves VOUT 0.2 mV past VH at
       code 27 (from the trim intervals at tt): the search stepped on to code 28, DONE rose
       at 122 us and every code pin read a clean level (``doc/runs/main-d7.txt``).
   * - D8
     - Benches share no results, so a model bench would compare the model with itself.
     - medium
     - The model bench makes its own transistor sweep and takes parameters from block runs.
     - ``model`` at every corner: the model's sensitivity is within 0.007, 0.001 and 0.014 %
       of the bench's own transistor sweep at tt, ss and ff (limit 5 %;
       ``doc/runs/review-benches.txt``, 2026-12-24 and 2026-12-25), and within 0.015 % at
       the four crossings (``doc/runs/bias-trip-crossings.txt``). The planted fault
       ``model_alpha_half`` makes model_agreement fail (``signoff/orthem.toml``, faults).
   * - D9
     - The temperature equivalent was fitted at I_T/2 over +-10 K but used near 3.7 uA and
       +-36 K.
     - medium
     - Fit over 0.2 to 0.8 I_T and +-40 K in every run, at that run's corner.
     - The transducer test holds the wrapper to the kit device within 0.05 % in Id and 0.3 %
       in dId/dT at all three corners (limits 0.5 % and 2 %).

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - R1
     - VOUT was referred to VREF, which was no pin, so a supply change after trim read as a
       temperature change of about 1.5 K.
     - high
     - VREF is a pin of the macro, loaded by at most 10 MOhm and 10 pF. The output is
       VOUT - VREF.
     - Every sensor bench loads the VREF pin with 10 MOhm and 10 pF and measures VOUT - VREF;
       ``main`` takes null_error_k between the two pins.
   * - R2
     - A wrapper fitted with source and bulk tied would read the body effect as stronger
       inversion and overstate the trim reach.
     - high
     - The fit takes the source-bulk voltage as a variable (0.2 to 0.7 V) and the drain at
       0.55 VDD.
     - The transducer test checks the wrapper at VSB = 0.35, 0.45 and 0.55 V (passes).
   * - R3
     - A model gain fitted to the whole-circuit sweep would absorb an error such as alpha for
       alpha/2, so model agreement could not fail.
     - medium
     - Model parameters from block simulations only; the whole-circuit sweep serves only as
       the reference.
     - ``benches/lib/model_parameters.py`` simulates the transducer, ot_bias, ot_tia, ot_trim,
       ot_load and ot_ladder on their own; the whole-circuit sweep enters only
       sensitivity_error_pct. The fault that halves alpha on that path is caught.
   * - R4
     - The ITAIL mirror and the IB_W mirror sat 0.095 V and 0.097 V over VDSAT at
       ff_85C_1v89, under the 0.1 V of D5; raising VCN alone starved the ITAIL cascode at
       ss_0C_1v71 (0.102 V).
     - medium
     - VCN from a one-finger diode at 12 times the cascodes' current density over a 47 kOhm
       res_high_po, so the step between VCN and the mirror drains grows with temperature as
       the tail's headroom does.
     - sink_margin: 0.118 V (tt), 0.117 V (ss) and 0.109 V (ff)
       (``doc/runs/review-benches.txt``, 2026-12-24 and 2026-12-25), and 0.103 V at the
       least crossing (ss, res and cap low, ``doc/runs/crossings-ss_0C_1v71_rc_low.txt``,
       2026-12-24). Met.
   * - R5
     - stab opened the loop only at code 0 with VOUT near VREF, while the second stage and
       DN's impedance move with the output level and the legs on.
     - medium
     - stab finds code 0's null and the codes that put VOUT near either end of its +-5 K
       span, opens the loop at all three and prints the least margin.
     - phase_margin: 76.1 degrees (tt, code +11), 86.1 (ss, code 0), 66.4 (ff, code +9)
       (``doc/runs/review-benches.txt``, 2026-12-24); at least 66.2 at the crossings (ff,
       85 C, 1.71 V, ``doc/runs/crossings-ff_85C_1v71.txt``, 2026-12-24). Met.
   * - R6
     - After DONE the reading moved about 0.3 K for 90 mV of VDD at typical (review run), a
       large share of the residual limit.
     - medium
     - None yet. DR follows VDD while DN follows 0.55 VDD, so the transducers and the load
       halves see drain voltages that move apart; with DN forced equal to DR the shift is
       below 0.0005 K (diagnosis decks). Cascodes on the transducer drains or VREF from a
       replica of the load diode would serve, and each changes the plan.
     - sens prints supply_shift_k from DC points: 0.33 K (tt, each way), 0.66 K (ss and ff,
       across the range) before the fix. Fixed by D15 below, with VREF from a replica of the
       load diode.
   * - R7
     - Every DC point of the whole sensor needs gmin stepping, which makes DC sweeps slow and
       extracted netlists slower.
     - low
     - None found in the hour given. Bisection places it in the bias cell (the ITAIL cascode
       pair with many fingers in one window of source voltage), the TIA and the comparators;
       no ngspice option helps (``doc/failures.md``).
     - The trim bench keeps three points a code. A DC point still costs about 0.3 s.
   * - R8
     - The results did not say which blocks were drawn.
     - low
     - The README's results table names the extracted and the schematic blocks of each
       figure.
     - README, Results.
   * - R9
     - With no reference current, what does the tester see?
     - medium
     - None yet. An unbiased comparator reads in window, so the search sets DONE. A default
       out-of-window state or a bias-present gate on DONE would serve, and each changes a
       cell's ports.
     - ``make main-noiref`` (tt, outside CI): DONE rose 22 us after START at code -4 with SAT
       low; every pin read a clean level by the end, comparator L passed through mid-rail
       for 11 us; supply current 4.9 uA, before the fix. Fixed by D17 below (BIAS_OK).
   * - R10
     - The 20-sample mismatch run of the trim at ss_0C_1v71 (D6), where the window over the
       step is least, had not been made.
     - medium
     - None needed.
     - ``make trim-mismatch-ss`` (outside CI, ot_load and ot_trim extracted): worst null range
       26.8 K (sample 10), least overlap of adjacent codes 13.2 mV (sample 20), least window
       over step 1.36. Met in every sample.

Faults in the plan for the drawn blocks, the model and the logic
----------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - D10
     - LOAD passed a synchronizer while START was read as a level, so a START just after LOAD
       made a finished null of no search, and LOAD with START lost the stored code.
     - high
     - START and LOAD through the same synchronizer, acting on their synchronized edges in
       the same cycle, LOAD first; both held three CLK periods.
     - ``selfcheck`` runs the three sequences around the model at typical (START one and
       two clocks after LOAD, LOAD and START rising together, CODE_IN held only three
       periods), and ``tests/rtl`` the same with LOAD rising at four phases of CLK: all
       pass (selfcheck 59 of 59 at tt_27C_1v80, ``doc/runs/review-benches.txt``,
       2026-12-24).
   * - D11
     - The model's gain lacked the load ratio and the source wires' degeneration, so no
       planted fault could make model agreement fail.
     - medium
     - Both terms in the model's gain, and a fault on the parameter path (alpha taken as
       alpha/2).
     - Both terms are in the model's gain, with the load diode's feedback through the R
       transducer's gds as well (``doc/failures.md``). model_agreement holds within 0.2 % at
       every corner. The circuit fault ``load_ratio_slip`` (about 5 %) moves the model's
       offset from 1.13 to 2.80 K and its sensitivity by 2.3 %, the transistors alike, and
       ot_load's own row catches it. ``model_alpha_half`` makes model_agreement fail.
   * - D12
     - The drawn blocks' rows are DC figures on a capacitance-only extraction and the kit's
       mismatch draws ignore position, so a drawing without common centroid passed them.
     - medium
     - ot_trim on an odd 7 x 9 grid with leg 0 at the centre and leg 5 on the even cells of a
       checkerboard inside a ring of dummies; ot_load as A B B A A B B A between two dummies.
       ``tests/test_layout_centroids.py`` reads the GDS with KLayout's Python module.
     - Every trim leg and both load halves sit 0.000 um from their array's centre (limit
       0.1 um). The planted fault that swaps a leg-4 and a leg-5 unit passes LVS and puts leg
       4 2.6 um off the centre, and the test catches it (``signoff/ot_trim.toml``, faults).
   * - D13
     - "DONE clears on the next ABOVE" written inside the search branch never runs, so that
       logic fault could not be caught.
     - medium
     - Plant D1's slip instead, and check code, DONE and SAT across the step.
     - The planted fault ``done_keeps_searching`` (D1's slip in ``rtl/ot_search.sv``) is
       caught by selfcheck, which checks code, DONE and SAT across a +1 K step after DONE at
       +12.5 and −17.5 K (the slip moved the code from 24 to 26 and from −38 to −37).
   * - D14
     - Crossing corners added to the main configuration rerun every row and break the CI
       budget.
     - medium
     - The crossings live in ``benches/crossings.toml`` outside ``signoff/``; a crossing that
       fails would get a small configuration of its own; supply shift from DC points.
     - No crossing missed a row (``make crossings``, ``doc/runs/``), so none was added to
       ``signoff/``. CI time: see the README.

Faults in the plan for the supply and the reference
---------------------------------------------------

A third reading, held on the plan for step 4 after the specification was built, found the two
faults D15 and D17 and the cases R11 to R17. Each is built into the circuit, the benches or the
logic as the table says. Unless a row says otherwise, a status figure comes from the whole run
made when step 4 closed, before ot_alpha, ot_vtrim and the comparator of R28
(``signoff run signoff/orthem.toml``, ot_load and ot_trim extracted, every other block
schematic), given as tt / ss / ff.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - D15
     - The trimmed reading moved 0.33 K for 90 mV of VDD at tt_27C_1v80 and 0.66 K across 1.71
       to 1.89 V at ss_0C_1v71 and ff_85C_1v89, and code 0 read 1.12, −0.13 and 2.94 K. DR
       follows VDD through the load diode while the TIA held DN at 0.55 VDD, so the R
       transducer's VDS and the load output's VSD moved with 0.45 ΔVDD and the N side's did
       not. Cascodes with a gate from ot_bias cannot place the drains at both ss and ff.
     - high
     - DN = DR (way a). VREF is the drain of a replica of the load diode in ot_ladder (M6, the
       diode's own size, lvt, 4 × 5 um by 5 um) at half the tail current from eight copies of
       the window sink, so the TIA holds DN at VDD − VSG, where DR sits at code 0. No device
       enters the signal path and no port changes. VG moves up one ladder unit to 23/40 VDD,
       which gives the tail cascode 0.1 V at code −63 at ss_0C_1v71, and the comparators'
       inverter gets a high threshold for inputs at up to 1.37 V. The trim reference in
       ot_bias gets a cascoded PMOS feed of its own, because its current followed VDD (0.45 to
       0.59 % across the range) and moved the reading at the trimmed codes.

       By hand, a transducer's VDS is 0.45 VDD − VSG(load) + VGS(transducer) in (a), about
       0.5 V at ss and 0.75 V at ff. In (b), two nfet_01v8 cascodes (W = 600 um, L = 0.6 um)
       with VC at VG + 0.1 VDD, it is 0.1 VDD less the cascode's extra body effect, 0.14 to
       0.17 V, against 6 kT/q of 0.141 V at 0 C and 0.185 V at 85 C, and the load's VSD still
       moves with 0.45 ΔVDD.

       One whole-sensor DC run of each at each code's null (own deck outside signoff, every
       block schematic, ot_load too), supply shift at code 0 / +63 / −63 in K, (a) first:
       ss_0C_1v71 0.011 / 0.129 / 0.049 against 0.071 / 0.168 / 0.014; ff_85C_1v89
       0.011 / 0.187 / 0.088 against 0.070 / 0.097 / 0.019; ff, 85 C, 1.71 V
       0.011 / 0.182 / 0.086 against 0.070 / 0.094 / 0.022. Least transducer VDS, (a):
       0.49 V (ss, code 0); (b): 0.145, 0.160 and 0.144 V at code 0 and 0.119, 0.126 and
       0.110 V on the N side at +63, below 6 kT/q at every one of the three corners. In (a)
       DN − DR is +2.7, −4.7 and −3.3 mV at code 0 and about +45 mV at ±63, where the diode
       carries half as much again. We chose (a): a seventh of the shift at code 0, and
       transducer drains that (b) cannot give. The shift at ±63 comes from ot_bias: VBN moves
       0.6 mV across the supply at ff_85C_1v89 and every trim unit 0.46 % with it, while the
       trim array's output conductance adds 0.001 %; (b) is lower at +63 only because its
       load's own shift there has the opposite sign.
     - sens: supply_shift 0.005 / 0.011 / 0.010 K at code 0 (own row, at most 0.1 K, met);
       supply_shift_trimmed, at the codes the search reaches for −17.5 and +12.5 K,
       0.032 / 0.075 / 0.037 K (own row, at most 0.1 K, met); at codes ±63 the worst is
       0.049 / 0.106 / 0.062 K (printed, no row). code0_offset 0.007 / −0.026 / 0.047 K.
       stack_margin 0.118 / 0.127 / 0.109 V and sink_margin 0.118 / 0.117 / 0.109 V (at least
       0.1 V, met). stab 76.1 / 86.1 / 66.4 degrees. Before the choice, one whole-sensor DC
       run of each way (own deck, every block schematic) gave the shift at code 0 / +63 / −63:
       (a) 0.011 / 0.129 / 0.049 K against (b) 0.071 / 0.168 / 0.014 K at ss_0C_1v71, and
       (a) 0.011 / 0.187 / 0.088 K against (b) 0.070 / 0.097 / 0.019 K at ff_85C_1v89; (b)
       left the transducers 0.11 to 0.16 V of VDS, below 6 kT/q. ``make crossings`` on this
       tree: every row held at all four crossings, trim included at the two with res and cap
       against the transistors (``doc/runs/``); supply_shift_trimmed 0.074 K at ss, 0 C,
       1.89 V and 0.038 K at ff, 85 C, 1.71 V. Met.
   * - D17
     - BIAS_OK as first written dropped a START raised with IREF, forbade the DONE that LOAD
       sets, and could clear a finished null on a bias dip.
     - high
     - ot_bias compares a third of IREF with a trip current from a PMOS diode and 400 um of
       res_high_po, which does not depend on IREF and needs no start-up; an inverter gives
       BIAS_OK, a clean low at zero IREF. BIAS_OK gates only the step tick and the DONE pin; a
       START or LOAD waits for its rise; the search state is never cleared by it. IREF is
       stated as 5 uA ± 10 %.
     - noref (whole sensor, logic in d_cosim, IREF absent, 60 us from START, tt): DONE never
       rose, the code stayed at 0 and BIAS_OK stayed below 6 nV (rows no_reference_done and
       no_reference_code, met). bias_trip (ot_bias
       alone, model bench): 1.94 / 1.48 / 2.57 uA, within 1 to 4.5 uA (met), and 1.74, 2.26,
       1.92 and 1.99 uA at the four crossings (``make bias-trip-crossings``, R31). selfcheck runs
       IREF late with START, LOAD before bias and a bias dip after DONE: 0 failures.
       ``make main-iref-late``: IREF raised with START at tt, the search waited for BIAS_OK
       and ended at code −37, DONE 161 us after START, 0.26 K (before ot_alpha). Faults
       ``bias_ok_ignored`` (caught by no_reference_code; since R28 an ungated search walks
       instead of raising DONE) and ``done_pin_ungated`` (caught by selfcheck). Met.
   * - R11
     - The VREF bench drove the window string with 4 uA, 6.6 times the 0.61 uA that ot_bias
       gives, so its row described another circuit.
     - medium
     - ``vref`` feeds the ladder from ot_bias at IREF = 5 uA through a source impedance and
       loads VH and VL with the comparators. With VREF now a replica of the load diode the row
       vref_level is redefined as VREF less DR of an ot_load copy at the tail current (within
       ±10 mV), beside a new row on its source resistance (at most 50 kOhm).
     - vref: VREF − DR −0.6 / +3.4 / −5.2 mV, source 24.8 / 22.8 / 28.3 kOhm, VREF 1.104 /
       0.905 / 1.344 V. Met.
   * - R12
     - noise ran at code 0 only, where every leg is off; at code −39 the same deck gave 6.28 mK
       against 5.10.
     - low
     - ``noise`` finds the codes that the search reaches for −17.5 and +12.5 K by a DC walk of
       the comparators' own outputs, and runs .noise there, at code 0 and at ±63 (each at its
       null), printing the worst as noise_mk with its code.
     - noise at tt: 5.11 mK at code 0, 6.20 at −39 (−17.5 K), 6.08 at +24, 8.36 at −63 and
       10.04 mK at +63, the worst (locked row at most 20 mK, met).
   * - R13
     - ot_load's row held DN at DR, a condition the sensor never had, and drew no mismatch.
     - medium
     - The ratio is taken at DN = DR and 50 mV either side (the sensor puts DN about 45 mV off
       DR at codes ±63), and a 20-sample row at typical holds the mismatch to 5 %, the 2 K of
       trim range given to it. The stale I_u figure in the row's reason is replaced by 65.7 nA.
     - ``signoff run signoff/ot_load.toml``: ratio error 0.152 / 0.143 / 0.294 % (at most 0.5 %)
       and 3.13 % worst of 20 samples (at most 5 %). Met.
   * - R14
     - The user reads after a search, where main's +1 K step gave 59.8 mV/K at +12.5 K against
       63.4 at code 0, and no row looked there.
     - medium
     - ``sens`` sweeps ±5 K around −17.5 and +12.5 K at the codes that the search reaches, in
       0.25 K steps, and own rows carry the specification's 40 mV/K and 1 % to them.
     - sensitivity_trimmed 59.6 / 70.1 / 46.5 mV/K (at least 40) and linearity_trimmed 0.55 /
       0.63 / 0.44 % (at most 1). 0.25 K steps against 0.1 K: within 0.01 % of span
       (``doc/runs/sens-trimmed-step.txt``). Met.
   * - R15
     - A code stored at one die temperature and loaded at another misses, since one unit is
       worth 2 I_u/(I_T α) and α falls about as 1/T.
     - medium
     - None in the circuit yet. The datasheet states the error and that a fresh search at the
       operating temperature reaches the null; a trim unit that tracks α is the later fix.
     - ``make stored-code-temperature`` (outside CI): codes −32 and +31 found at 27 C miss by
       1.34 and 1.53 K at 0 C and 2.64 and 2.42 K at 85 C. Open, in ``signoff/pending``.
   * - R16
     - The reset test ran on the RTL, where Icarus reads an x in ``if`` as false, so it passed
       whatever the design did with an unknown input.
     - medium
     - The ``flow`` bench runs the same reset testbench on its own routed netlist with the
       kit's cell models (own row reset_gates, at most 0).
     - flow (``doc/runs/review-benches.txt``, 2026-12-24): 0 unknown
       outputs on the routed gates (row reset_gates), 0 route violations, worst slack
       0.106 ns. The inputs now stay unknown after release too (R32). Met.
   * - R17
     - Break-before-make was checked only in ``tests/rtl``; with it removed, selfcheck still
       passed 50 of 50.
     - medium
     - selfcheck checks the registered enables edge by edge through every sequence it runs,
       and the missing break-before-make is planted as a fault.
     - selfcheck 0 failures; the fault ``no_break_before_make`` is caught by selfcheck. Met.

Cases in the logic and the records
----------------------------------

A later reading of the logic, its tests and this table found three more cases. Each row names
the runs behind its figures.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - R30
     - The step timer kept counting while BIAS_OK was low, so a search paused by a dip could
       step on the first clock after the synchronized BIAS_OK returned, on a comparator
       sample taken before the bias had settled the window.
     - medium
     - The timer is held at zero while the synchronized BIAS_OK is low, so the first step
       after its return comes a whole step period (four CLK periods) later, as after a
       command. The outputs stay registered, break-before-make and LOAD first are kept, and
       BIAS_OK still never clears the search's state.
     - selfcheck drops IREF four times in a search at +15 K, each dip a clock longer than the
       last, and checks that the first step after each return comes at least six clocks after
       the BIAS_OK pin (two in the synchronizer, four of the timer) and that the search then
       nulls. selfcheck at tt_27C_1v80 on this tree (``doc/runs/review-benches.txt``,
       2026-12-24): 59 of 59 checks, each step six clocks after the return. The planted
       fault ``step_timer_free_running`` restores the old timer: the first steps came 4 to 6
       clocks after the return and selfcheck failed one check. Met.
   * - R31
     - Figures in this table did not come from the runs they named. D4, D5, D6, D8, D10, R4
       and R5 carried figures of earlier runs, the datasheet's worst slack of 0.108 ns came
       from a test case of the flow bench rather than a flow run, and the README and the
       datasheet said that BIAS_OK's trip held at the crossings, where no run had looked.
     - low
     - Each of those figures now names its run: single bench runs on this tree
       (``doc/runs/review-benches.txt``: stab, model, sens and trim at tt, ss and ff,
       selfcheck, reset and flow) or the crossing records in ``doc/runs/``. A new record,
       ``make bias-trip-crossings``, runs the model bench with its bias_trip row at the four
       crossings.
     - bias-trip-crossings (``doc/runs/bias-trip-crossings.txt``, 2026-12-25): BIAS_OK rose
       at 1.74 uA (ss, 0 C, 1.89 V), 2.26 uA (ff, 85 C, 1.71 V), 1.92 uA (ss, res and cap low)
       and 1.99 uA (ff, res and cap high), within 1 to 4.5 uA, and every other row of the model
       bench held there too. flow (``doc/runs/review-benches.txt``, 2026-12-24):
       0 route violations, worst slack 0.106 ns (hold, fast corner, BIAS_OK's synchronizer),
       now in the README and the datasheet. Met.
   * - R32
     - The reset test took its unknown inputs to 0 at the release of reset, so it could not
       show what an unknown input does after it.
     - medium
     - The inputs stay unknown through the release to the end of each phase, on the RTL and
       on the routed gates. Phase x holds ABOVE, BELOW, BIAS_OK and CODE_IN at x with START
       and LOAD low, phase x_bias_low holds START, LOAD, CODE_IN, ABOVE and BELOW at x with
       BIAS_OK low, and phase x_code_in runs a search to DONE with CODE_IN at x. An unknown
       START or LOAD while BIAS_OK may be high is not among them, because it may start a
       search or load an unknown code: with every input held at x, the routed gates read x on
       every output from the third clock after release. The logic needed no change.
     - reset on the RTL and flow on the routed gates with the kit's cell models
       (``doc/runs/review-benches.txt``, 2026-12-24 and 2026-12-25): 0 unknown output bits in
       265 samples each. ``tests/test_reset.py`` checks that an output which follows
       ABOVE is counted in every sample after release of phases x and x_bias_low. Met.

Faults in the plan for the trim unit that follows alpha
-------------------------------------------------------

A fourth reading, held on plan step 4b before any circuit of it existed, found D20 to D24, and a
review of what had landed found R27 to R29, R33 and R34 (R30 to R32 are above). Unless a row says
otherwise, a figure comes from the whole run that CI made on 2026-12-25
(``signoff run signoff/orthem.toml``, ot_load and ot_trim extracted, every other block
schematic), given as tt / ss / ff.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - D20
     - A replica of the pair at a tenth of the transducers' area would carry four to five times
       their relative flicker noise into every trim unit, about 22 to 25 mK at code +63.
     - high
     - ot_alpha's replica pair is two nfet_01v8 of W = 240 um, L = 0.6 um (twelve 20 um
       fingers) at about 2 uA each, the transducers' length and current density, with a tail
       of 26 of the tail mirror's 33 fingers (I_A = 3.94 uA).
     - noise at tt, worst of code 0, the searched codes and ±63: 11.3 mK rms at the worst code (locked row at most 20 mK). Met.
   * - D21
     - An RC filter on VBN slow enough to cut the replica's noise would hold each step's
       switching charge for about 160 us and drift the null after DONE.
     - high
     - No filter on VBN. The noise is cut at its source (D20).
     - noise as in D20; the ``stored`` bench at DC and ``main``'s code change across the +1 K
       step after DONE (0 at every corner and both offsets). Met.
   * - D22
     - IB_W also biased VREF's load-diode replica, so a window current that follows alpha would
       have moved VREF about 25 mV off DR at ff_85C_1v89.
     - high
     - Only the window copies follow ot_alpha's ITRIM (IB_W = ITRIM/3). VREF's eight sinks in
       ot_ladder hang on a separate IREF copy, IB_R.
     - vref_level, at codes 0, +63 and −63 (R27): −1.2 / 3.3 / −5.5 mV. Met.
   * - D23
     - A dV0 taken as IREF through a resistor makes the trim step follow IREF, so a code found
       with the tester's IREF and used with the chip's misses; the plan's LSB formula was also
       twice too large.
     - high
     - dV0 is 2/56 of a res_high_po string across a VGS − VGS + VGS stack of three devices
       on IREF copies (no loop, no start-up), so IREF enters only through logarithms and no
       resistor value enters at all: 29.6 mV. LSB = κ (I_A/I_T) dV0 / \|dVGS/dT\|
       (tanh x / x), x = dV0 (gm/Id)/2, κ = 1/28, about 0.38 K, written in the cell.
     - ``stored`` with IREF at 4.5 and 5.5 uA: the trim step moves about 2.2 % for 10 % of IREF
       (the plan's budget is 1 %; the transducers' own alpha moves about 1 % of it), which
       still meets stored_code_shift. ot_alpha alone, 20 mismatch samples at tt (own deck
       outside signoff): dV0 σ 0.61 % (budget 2 %), ITRIM σ 2.19 %. ``make
       trim-mismatch-rc-low`` (whole sensor at ss_0C_1v71_rc_low with IREF 4.5 uA, 20
       fixed-seed samples, every block's mismatch on, ot_load and ot_trim extracted): null
       range 23.54 K without mismatch, 21.78 to 25.08 K over the samples, mean less 3σ
       21.11 K against 20 K, and the least overlap of adjacent codes stays positive in every
       sample (7.4 mV at its lowest). The IREF budget stays open in ``signoff/pending``.
   * - D24
     - An LSB row from all the trim intervals reads −1.9 to −3.0 % for a perfect replica, a
       0.75 K limit on the total stored error passes by luck of where ±15 K lands, and six more
       transient searches would not fit CI.
     - medium
     - A DC bench, ``stored``: the codes that the search reaches for ±8, ±15 and ±20 K at 27 C,
       then DC points at those codes at 0 and 85 C and with IREF at 4.5 and 5.5 uA, the
       temperature equivalent refitted at each die temperature (a second ``.temp`` after the
       header wins in this ngspice). Own row stored_code_shift, the worst move over ±8 and
       ±15 K, at most 0.35 K (0.13 K of the pair's own curvature and 0.22 K of step drift).
     - stored_code_shift 0.336 / 0.337 / 0.335 K (aim 0.2 K, missed); over ±20 K 0.454 / 0.456 / 0.453 K (printed).
       Trim step at 0 / 27 / 85 C, positive side: 0.387 / 0.388 / 0.388 at tt, 0.390 / 0.391 / 0.391 at ss and 0.385 / 0.385 / 0.385 at ff (0.371 to 0.377 K on the negative side) K. Before ot_alpha the same bench gave
       2.73 K at tt and steps of 0.43 / 0.47 / 0.56 K. The planted fault
       ``alpha_replica_length`` (the replica at the kit's minimum length) fails the row. Met.
   * - R27
     - The VREF replica tracked DR only at code 0. At a code's null the load diode carries
       (I_T + \|c\| I_u)/2 on either side, half as much again at ±63, while the replica carried
       a fixed half of the tail, so DN − DR read about +44 mV at ss and +49 mV at ff at codes
       ±63.
     - medium
     - A new leaf cell, ot_vtrim, sinks \|c\| I_u/2 more from the replica: six legs of VBN
       mirrors like ot_trim's units, each with one switch on EN_N and one on EN_R in parallel
       (only one side is ever on). A single W = 0.5 um, L = 20 um device carries about 2.1
       units and four in series 0.48, so the legs mix singles and stacks to 31.8 units' worth
       at code 63 against 31.5. The ``vref`` deck adds a trim array at the code to its ot_load
       copy and reads VREF − DR at codes 0, +63 and −63; vref_level judges the one farthest
       from DR. A unit then moves DN with VREF, which makes the two sides' units worth the same
       at DN (before, an R-side unit was worth 2.8 % less), so the model takes its trim unit and
       its R-side weight from the front end with both arrays, ot_vtrim and DN held at VREF, at
       codes −8, 0 and +8.
     - vref: VREF − DR at code 0 / +63 / −63 is −0.6 / −1.2 / −1.2 mV at tt, 3.3 / 2.5 / 2.5 mV at ss and −5.1 / −5.5 / −5.5 mV at ff. Without ot_vtrim the same deck read +48.8 mV at ±63 at ff. With the model's
       weights still from the old block, model_trim_weight read 1.55 / 1.57 / 1.66 % (at most
       1 %); from the new block, ``signoff sim ... model`` at each corner gives 0.014 / 0.016 /
       0.011 % and model_reading 0.18 / 0.22 / 0.13 K. Met.
   * - R28
     - xcmp_h's pair device on VH had 0.056 V of VDS against 0.061 V of VDSAT at ff_85C_1v71,
       because a standard-VT mirror with a VSG near 1.04 V faced inputs one lvt VSG below VDD.
       The high comparator tripped 6.6 mV early and the least overlap fell to 10.6 mV there.
     - medium
     - The mirror M3/M4 is pfet_01v8_lvt, and the inverter's pull-up is lvt (W = 4 um,
       L = 0.5 um) so that its threshold sits at the mirror's level. Both comparators' pairs and
       mirror diodes are in the stack_margin row.
     - stack_margin 0.119 / 0.127 / 0.110 V. ``make trim-ff_85C_1v71`` (``doc/runs/trim-ff_85C_1v71.txt``,
       before ot_alpha): trips −0.02 / +0.02 mV, least overlap 19.5 mV. The comparator alone
       (own deck): offset σ 1.0 mV over 40 samples, decision within 0.23 us at 5 mV, tail
       0.195 V over VDSAT at ss_0C_1v71. Met.
   * - R29
     - The trim feed's cascode M28 sat at VDSAT at ff 85 C, and M11 had 0.097 V at ss but was
       missing from the sink-margin row.
     - medium
     - The trim feed is now ot_alpha's ITRIM through the diode M27; M28 and its resistor are
       gone, M29's gate sits two VSG below VDD, and M19 has 24 fingers so that M11 keeps its
       margin. Every sink, cascode and source of the new feeds is in the sink_margin row.
     - sink_margin 0.119 / 0.107 / 0.108 V (at least 0.1 V). Met.
   * - R33
     - supply_shift judged only the move from nominal to either end, so a reading that moves
       +0.06 K at one end and −0.05 K at the other passed at 0.06 K.
     - medium
     - ``orthem.supply_shift`` takes the largest of \|s(low)\|, \|s(high)\| and
       \|s(high) − s(low)\|, and prints each part, for supply_shift and supply_shift_trimmed.
     - ``tests/test_measures.py`` and ``tests/test_trimmed.py`` hold a known answer that the
       old definition misses. supply_shift 0.010 / 0.011 / 0.010 K, supply_shift_trimmed 0.027 / 0.023 / 0.038 K. Met.
   * - R34
     - CI took 31.8 minutes, and sens 15 to 22 minutes a corner, because every DC point of the
       whole sensor falls back from direct Newton to gmin stepping.
     - medium
     - sens brackets each code's null with a short sweep and reads its margins on the fine grid
       around it, and the trimmed codes' figures moved to a bench of their own, ``trimmed``,
       with no figure lost and no row eased. The fallbacks came from ngspice's HSPICE mode,
       which the kit's models need when they are read and which solves every point of a dc
       sweep cold; a cold direct Newton never converges on this sensor. The DC benches clear
       the mode once the netlist is read and run with ``reltol=1e-5 noopiter``, so a sweep
       starts each point from the one before; trim runs every code in one ngspice session and
       takes each code's three points from one sweep, as stored does. The whole-sensor
       transients run with KLU and a 100 uV vntol, since off legs leave nodes within
       microvolts of VSS that Newton could not settle to 1 uV.
     - The CI run on commit 7bb5709 (2026-12-25, fresh clone, 8 cores) took 26.3 minutes and
       ended SIGNOFF PASS: the sensor's rows took 15.5 minutes and the planted faults 10.1
       minutes (before, 56 minutes and about 16). Minutes of one core: main 63 over 27 runs,
       trim 18, stored 11, trimmed 6, sens 3.3, noref 0.4. Every figure of the README's table
       came out as before to the digits printed there. With the five drawn blocks added since,
       whose own runs go beside the sensor's, the last CI run took 40.6 minutes (rows 22.8,
       faults 16.9), so the case is open again (``signoff/pending``, ci-time).

Cases in the drawn blocks
-------------------------

A reading of the two blocks drawn first (ot_load and ot_trim), held before the rest of the core
was drawn, found R18 to R22. ot_tia, ot_cmp, ot_ladder, ot_alpha and ot_vtrim were drawn after
it and carry the repairs from the start; ot_bias is not drawn yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test and status
   * - R18
     - ``layout/centroids.py`` takes the boxes of wrapper cells. With only the wiring loop of
       ``layout/ot_load.tcl`` changed so that two fingers swap roles, the test still reads
       0.000 um and LVS still matches, while the real pattern is B A B A A B B A.
     - medium
     - Read gate centres from KLayout's device extraction, grouped by drain net, hold first
       moments within 0.1 um and second moments equal, draw ot_load as A B B A B A A B, and
       plant the wiring swap as a fault.
     - ``layout/centroids.gates`` reads gate fingers from KLayout's extraction, and
       ``tests/test_tia_layout.py`` holds ot_tia's pair, mirror and sinks to one centroid with
       it (it fails when the pair is redrawn A A B B). The other blocks' tests still read cell
       boxes, ot_load keeps its pattern, and the fault is not planted. Open
       (``signoff/pending``, centroid-extraction).
   * - R19
     - ot_load's pins are point labels with no shape, and ot_trim's EN, VBN, VCN and OUT pins
       sit inside its VSS ring, reachable only from above.
     - medium
     - Pin rectangles with area at the block's edge, outside any ring, in the schematic's
       order.
     - ot_tia, ot_cmp, ot_ladder, ot_alpha and ot_vtrim have them. ot_load and ot_trim do
       not yet. Open (drawn-pins-lef).
   * - R20
     - No drawn block had a LEF.
     - medium
     - Each script ends with Magic's ``lef write``, each block's configuration lists its LEF
       (signoff's lef check), and ``tests/test_lef.py`` holds each LEF's pins to the
       schematic's ports.
     - Done for the five blocks drawn last; ot_load and ot_trim write none yet. Open
       (drawn-pins-lef).
   * - R21
     - Each EN gate is 0.5 um2 behind a metal-1 pad with no diode, while about 285 um of
       metal 2 from the logic already breaks the kit's antenna ratio.
     - medium
     - The kit's antenna diode on every gate input that a chip router reaches.
     - ot_vtrim has a sky130_fd_pr__diode_pw2nd_05v5 of 0.2025 um2 on each of its twelve EN
       gates, in the schematic too; its LEF gives 0.7025 um2 of gate and 0.2025 um2 of diode on
       each EN pin. ot_trim's EN gates have none yet. Open (trim-antenna).
   * - R22
     - ot_trim is 392 x 83 um (32,481 um2) for 1,260 um2 of gate, 3.9 %.
     - low
     - Private middle nodes, leg tracks over the units, short dummy stubs and a filled
       cascode band, to at most two thirds of the area.
     - Not done. Open (trim-area).
