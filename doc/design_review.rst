Design review
=============

The plan was reviewed before any circuit existed, and the faults below were found by working
concrete cases through it by hand. Each fix is built into the first circuit. The status column
gives the outcome of the last run named in the last column; every figure there comes from the
schematic (no block is drawn yet).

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
     - ``main`` at ss_0C_1v71, toff = -17.5 K: 41 steps, DONE 170 us after START. Outside CI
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
       offset that its code nulls; the least is +0.23 V (ff, DN, code +63).
   * - D5
     - The comparator and TIA tails sat in triode at ss_0C_1v71 behind a 0.25 V cascode
       compliance.
     - high
     - VREF = 0.55 VDD, simple wide tail sinks, wide or low-VT input pairs.
     - ``sens`` prints VDS - VDSAT of every tail and bias sink; the project row sink_margin
       (at least 0.1 V) gives 0.118 V (tt), 0.102 V (ss) and 0.095 V (ff, the lower device of
       the ITAIL cascode), so it is open at ff. ``trim`` sweeps each comparator's trip at VH
       and VL: within 1.1 mV of the window edge at every corner.
   * - D6
     - The window scaled with VDD and the trim step with Rf, so near the 31/32 carry some
       offsets had no code.
     - high
     - VW = I_W R_W with I_W from IREF and R_W of the same res_high_po units as Rf; trim units
       in strong inversion.
     - ``trim`` prints the least overlap of adjacent intervals (+20 mV at tt, at code -23) and
       the least window-over-step ratio (1.67). The 20-sample run at ss is not made yet.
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
     - The model is not built yet; listed in ``signoff/pending``.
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
     - The model is not built yet; the rule is written into its pending row.
