`timescale 1ns / 1ps

// Real-number model of the Orthem sensor for chip simulation. The output follows
// VOUT - VREF = Rf*(g*I_T*tanh(a/2) + I_os + I_u*(n_N - w_R*n_R)), with dT = T_N - T_R,
// a = alpha*dT + alpha_curvature*dT^2/2 the log ratio of the two transducers' currents, and
// n_N, n_R the trim units enabled on each side, so a positive code (EN_R) pulls VOUT down.
// The curvature term matters beyond a few kelvin: alpha itself falls as the device warms.
// The gain g = (1 + k)/2 * degeneration holds the load mirror's ratio and what the pair loses
// to its source wires and to the load diode on DR, and w_R is what an R-side unit is worth
// after that mirror and diode. VOUT is clipped to the amplifier's swing and settles with the
// closed loop's time constant, and the comparators switch at VREF + VW and VREF - VW.
// BIAS_OK is high while the reference current into IREF exceeds the bias cell's trip current.
// Below it the comparators are unbiased, and we let both read in window, which is what the
// transistors showed with IREF absent and the case in which a DONE without bias is likeliest.
module orthem_model (
    input  real        t_n,    // near transducer, K
    input  real        t_r,    // remote transducer, K
    input  logic [5:0] en_n,
    input  logic [5:0] en_r,
    input  real        iref,   // A
    output real        vout,   // V
    output real        vref,   // V
    output logic       above,
    output logic       below,
    output logic       bias_ok
);

    // plusargs, each from a block simulation at the corner
    real alpha;           // 1/K   transducer alone: d ln Id/dT at fixed bias, global temperature sweep at its operating point
    real alpha_curvature; // 1/K2  the same sweep: d2 ln Id/dT2 over +-5 K
    real i_t;             // A     ot_bias tail current into the pair, IREF through its source impedance
    real rf;              // Ohm   ot_tia transimpedance, DC sweep of its input current
    real k;               // 1     ot_load incremental output-to-diode ratio at the drain voltages of DR and DN
    real degeneration;    // 1     1/(1 + gs*Rwire + gds*rd/2): transducers' gs and gds, core wire estimate, ot_load diode rd
    real i_os;            // A     current into DN at dT = 0 and code 0: pair, load and bias with DN held at VREF
    real i_u;             // A     one N-side unit at DN, front end with DN held at VREF and VREF following the code
    real trim_weight_r;   // 1     an R-side unit at DN against an N-side one, from the same block
    real vref_level;      // V     ot_ladder VREF
    real vw;              // V     ot_ladder half window, (VH - VL)/2
    real vout_min;        // V     ot_tia lowest output, large input current
    real vout_max;        // V     ot_tia highest output, large input current
    real tau;             // s     ot_tia step response into 10 pF and both comparators
    real i_trip;          // A     ot_bias alone: IREF at which BIAS_OK rises, DC sweep of IREF

    localparam real STEP_NS = 10.0;

    // A value that does not read as exactly one number stops the run, because Icarus would
    // otherwise warn and carry on with zero.
    function automatic real required(input string name);
        string text, rest;
        real value;
        if (!$value$plusargs({name, "=%s"}, text))
            $fatal(1, "orthem_model: plusarg +%s=VALUE is missing", name);
        if ($sscanf(text, "%f%s", value, rest) != 1)
            $fatal(1, "orthem_model: plusarg +%s=%s is not a number", name, text);
        return value;
    endfunction

    real gain, blend, settled, exponent, target;

    initial begin
        alpha           = required("alpha");
        alpha_curvature = required("alpha_curvature");
        i_t           = required("i_t");
        rf            = required("rf");
        k             = required("k");
        degeneration  = required("degeneration");
        i_os          = required("i_os");
        i_u           = required("i_u");
        trim_weight_r = required("trim_weight_r");
        vref_level    = required("vref");
        vw            = required("vw");
        vout_min      = required("vout_min");
        vout_max      = required("vout_max");
        tau           = required("tau");
        i_trip        = required("i_trip");

        if (!(alpha > 0.0 && i_t > 0.0 && rf > 0.0 && k > 0.0 && degeneration > 0.0
              && degeneration <= 1.0 && i_u > 0.0 && trim_weight_r > 0.0 && vw > 0.0 && tau > 0.0
              && i_trip > 0.0 && vout_min < vref_level && vref_level < vout_max))
            $fatal(1, "orthem_model: a parameter lies outside its range");

        gain    = (1.0 + k) / 2.0 * degeneration;
        blend   = 1.0 - $exp(-STEP_NS * 1.0e-9 / tau);
        settled = vref_level;
        vref    = vref_level;

        forever begin
            bias_ok = iref > i_trip;

            // Unknown enables leave the trim current unknown, so the comparators read x. Each
            // vector is tested alone because Icarus 13 reports any concatenation as unknown.
            if ($isunknown(en_n) || $isunknown(en_r)) begin
                above = 1'bx;
                below = 1'bx;
            end else begin
                exponent = alpha * (t_n - t_r) + alpha_curvature * (t_n - t_r) * (t_n - t_r) / 2.0;
                target = vref_level + rf * (gain * i_t * $tanh(exponent / 2.0) + i_os
                                            + i_u * (real'(en_n) - trim_weight_r * real'(en_r)));
                if (target > vout_max) target = vout_max;
                if (target < vout_min) target = vout_min;
                settled = settled + (target - settled) * blend;
                above   = bias_ok && settled > vref_level + vw;
                below   = bias_ok && settled < vref_level - vw;
            end
            vout = settled;
            #(STEP_NS);
        end
    end

endmodule
