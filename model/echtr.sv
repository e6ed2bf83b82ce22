//------------------------------------------------------------------------------
// echtr.sv    ECHTR two-mode real-number model
//------------------------------------------------------------------------------

`timescale 1ps / 1fs

module echtr (
    input  real  rfin,
    input  logic en,
    input  logic lowgain,
    output real  mix_diff
);

    `include "echtr_high.svh"
    `include "echtr_low.svh"
    `include "echtr_settle.svh"

    //--------------------------------------------------------------------------
    // Derived constants
    //--------------------------------------------------------------------------

    localparam real PI        = 3.14159265358979323846;
    localparam real CARRIER   = 2.44e9;
    localparam real QUARTER   = 0.25 / CARRIER;
    localparam real MIN_SPACE = 0.4e-12;
    localparam int  HISTORY   = 512;

    // band scales to 0 dB at the carrier
    function automatic real band_scale(input real hp_freq, input real hp_q,
                                       input real lp_freq, input real lp_q);
        real x = (CARRIER / hp_freq) * (CARRIER / hp_freq);
        real y = (CARRIER / lp_freq) * (CARRIER / lp_freq);
        real high = x * x / ((1.0 - x) * (1.0 - x) + x / (hp_q * hp_q));
        real low = 1.0 / ((1.0 - y) * (1.0 - y) + y / (lp_q * lp_q));
        return 1.0 / $sqrt(high * low);
    endfunction

    localparam real HIGH_SCALE = band_scale(HIGH_HP_FREQ, HIGH_HP_Q, HIGH_LP_FREQ, HIGH_LP_Q);
    localparam real LOW_SCALE  = band_scale(LOW_HP_FREQ, LOW_HP_Q, LOW_LP_FREQ, LOW_LP_Q);

    // High-gain limiter, vsat * tanh(a1 u / vsat), whose cubic term is A3.
    localparam real HIGH_VSAT = $sqrt(HIGH_A1 * HIGH_A1 * HIGH_A1 / (3.0 * (-HIGH_A3)));

    // Low-gain envelope limiter. LOW_VLIM is the level of a compressive
    // limiter of the same |a3|, and LOW_STRETCH lifts the drive so that only
    // cos(angle) of the third-order term compresses.
    localparam real LOW_ANGLE   = LOW_A3_PHASE_DEG * PI / 180.0;
    localparam real LOW_TERM    = 0.75 * LOW_A3 / LOW_A1;
    localparam real LOW_VLIM    = $sqrt(4.0 * LOW_A1 * LOW_A1 * LOW_A1 / (9.0 * LOW_A3));
    localparam real LOW_STRETCH = LOW_TERM * (1.0 + $cos(LOW_ANGLE));
    localparam real LOW_SINE    = $sin(LOW_ANGLE);

    //--------------------------------------------------------------------------
    // Parameter checks
    //--------------------------------------------------------------------------

    // Icarus 12 skips elaboration tasks, so the same checks run again at
    // time zero.
    function automatic bit band_bad(input real hp_freq, input real hp_q,
                                    input real lp_freq, input real lp_q);
        return !(hp_freq >= 1e6 && hp_freq <= 1e12 && lp_freq >= 1e6 && lp_freq <= 1e12
                 && hp_q >= 0.01 && hp_q <= 100.0 && lp_q >= 0.01 && lp_q <= 100.0);
    endfunction

    function automatic bit tau_bad(input real tau);
        return !(tau > 0.0 && tau <= 1e-3);
    endfunction

    // Icarus 13 aborts on strings of unequal length compared in a constant
    // expression and misses some differences through a function, so the
    // names are compared once more as string variables at time zero.
    function automatic bit names_differ(input string first, input string second);
        return first != second;
    endfunction

    localparam bit CORNERS_DIFFER = names_differ(HIGH_CORNER, LOW_CORNER)
                                    || names_differ(HIGH_CORNER, SETTLE_CORNER);
    localparam bit HIGH_BAD       = !(HIGH_A1 > 0.0) || !(HIGH_A3 < 0.0);
    localparam bit LOW_BAD        = !(LOW_A1 > 0.0) || !(LOW_A3 > 0.0)
                                    || !(LOW_A3_PHASE_DEG >= -180.0 && LOW_A3_PHASE_DEG <= 180.0);
    localparam bit BANDS_BAD      = band_bad(HIGH_HP_FREQ, HIGH_HP_Q, HIGH_LP_FREQ, HIGH_LP_Q)
                                    || band_bad(LOW_HP_FREQ, LOW_HP_Q, LOW_LP_FREQ, LOW_LP_Q);
    localparam bit TAUS_BAD       = tau_bad(TAU_EN_RISE) || tau_bad(TAU_LOWGAIN_RISE)
                                    || tau_bad(TAU_LOWGAIN_FALL);

    if (CORNERS_DIFFER) begin : corner_check
        $fatal(1, "echtr: the parameter files name different corners");
    end
    if (HIGH_BAD) begin : high_check
        $fatal(1, "echtr: the high-gain a1 must be positive and a3 negative");
    end
    if (LOW_BAD) begin : low_check
        $fatal(1, "echtr: the low-gain a1 and a3 must be positive and the angle within 180 degrees");
    end
    if (BANDS_BAD) begin : band_check
        $fatal(1, "echtr: a band corner lies outside 1 MHz to 1 THz or a Q outside 0.01 to 100");
    end
    if (TAUS_BAD) begin : tau_check
        $fatal(1, "echtr: a settling time constant lies outside 0 to 1 ms");
    end

    string high_name;
    string low_name;
    string settle_name;

    initial begin
        high_name = HIGH_CORNER;
        low_name = LOW_CORNER;
        settle_name = SETTLE_CORNER;
        if (CORNERS_DIFFER || high_name != low_name || high_name != settle_name) begin
            $fatal(1, "echtr: the parameter files name different corners, %s, %s and %s",
                   HIGH_CORNER, LOW_CORNER, SETTLE_CORNER);
        end
        if (HIGH_BAD) begin
            $fatal(1, "echtr: corner %s has high-gain a1 = %g and a3 = %g, where a1 must be positive and a3 negative",
                   HIGH_CORNER, HIGH_A1, HIGH_A3);
        end
        if (LOW_BAD) begin
            $fatal(1, "echtr: corner %s has low-gain a1 = %g, a3 = %g and angle %g, where a1 and a3 must be positive and the angle within 180 degrees",
                   LOW_CORNER, LOW_A1, LOW_A3, LOW_A3_PHASE_DEG);
        end
        if (BANDS_BAD) begin
            $fatal(1, "echtr: corner %s has a band corner outside 1 MHz to 1 THz or a Q outside 0.01 to 100",
                   HIGH_CORNER);
        end
        if (TAUS_BAD) begin
            $fatal(1, "echtr: corner %s has a settling time constant outside 0 to 1 ms", SETTLE_CORNER);
        end
    end

    //--------------------------------------------------------------------------
    // Band-pass sections
    //--------------------------------------------------------------------------

    // Each section is stepped by the trapezoidal rule over the actual time
    // step, solved for the change of its two states. A settled state then
    // has a right-hand side of exactly zero, so DC in gives exactly 0.0 out.
    localparam bit [1:0] HIGH_LOW_PASS  = 2'd0;
    localparam bit [1:0] HIGH_HIGH_PASS = 2'd1;
    localparam bit [1:0] LOW_LOW_PASS   = 2'd2;
    localparam bit [1:0] LOW_HIGH_PASS  = 2'd3;

    real first_state  [4];
    real second_state [4];

    // Low-pass, states y (the output) and v (its derivative over omega).
    function automatic real low_pass(input bit [1:0] section, input real freq, input real q,
                                     input real h, input real previous, input real present);
        real hw = 2.0 * PI * freq * h;
        real y = first_state[section];
        real v = second_state[section];
        real first = 2.0 * hw * v;
        real second = hw * (2.0 * (previous - y - v / q) + (present - previous));
        real det = 1.0 + hw / q + hw * hw;
        first_state[section] = y + (first * (1.0 + hw / q) + hw * second) / det;
        second_state[section] = v + (second - hw * first) / det;
        return first_state[section];
    endfunction

    // High-pass, output = input - p / q - r, with p its integral times omega
    // and r the integral of p times omega.
    function automatic real high_pass(input bit [1:0] section, input real freq, input real q,
                                      input real h, input real previous, input real present);
        real hw = 2.0 * PI * freq * h;
        real p = first_state[section];
        real r = second_state[section];
        real first = hw * (2.0 * (previous - p / q - r) + (present - previous));
        real second = 2.0 * hw * p;
        real det = 1.0 + hw / q + hw * hw;
        first_state[section] = p + (first - hw * second) / det;
        second_state[section] = r + ((1.0 + hw / q) * second + hw * first) / det;
        return present - first_state[section] / q - second_state[section];
    endfunction

    //--------------------------------------------------------------------------
    // State
    //--------------------------------------------------------------------------

    // The history is a ring of HISTORY samples, indexed modulo its size.
    typedef bit [$clog2(HISTORY) - 1:0] slot;

    real    band_time;
    real    band_input;
    real    high_out;
    real    low_out;
    real    history_time  [HISTORY];
    real    history_value [HISTORY];
    slot    history_newest;
    slot    history_cursor;
    bit     band_started;

    real    weight;
    real    weight_target;
    real    weight_tau;
    real    weight_time;
    bit     weight_started;
    bit     en_was_high;
    bit     reported;

    function automatic real not_a_number();
        return $bitstoreal(64'h7ff8000000000000);
    endfunction

    function automatic real seconds();
        return $realtime * 1e-12;
    endfunction

    // Both bands settled for a constant input, with an empty past.
    function automatic void settle_band(input real input_now, input real now);
        first_state = '{input_now, 0.0, input_now, 0.0};
        second_state = '{0.0, input_now, 0.0, input_now};
        high_out = 0.0;
        low_out = 0.0;
        for (int index = 0; index < HISTORY; index++) begin
            history_time[index] = now - 2.0 * QUARTER;
            history_value[index] = 0.0;
        end
        history_newest = 0;
        history_cursor = slot'(HISTORY - 1);
        history_time[0] = now;
        band_time = now;
        band_input = input_now;
        band_started = 1'b1;
    endfunction

    function automatic void step_band(input real input_now, input real now);
        real h = 0.5 * (now - band_time);
        real high_previous = first_state[HIGH_LOW_PASS];
        real low_previous = first_state[LOW_LOW_PASS];
        real high_present = low_pass(HIGH_LOW_PASS, HIGH_LP_FREQ, HIGH_LP_Q, h, band_input, input_now);
        real low_present = low_pass(LOW_LOW_PASS, LOW_LP_FREQ, LOW_LP_Q, h, band_input, input_now);
        high_out = HIGH_SCALE * high_pass(HIGH_HIGH_PASS, HIGH_HP_FREQ, HIGH_HP_Q, h,
                                          high_previous, high_present);
        low_out = LOW_SCALE * high_pass(LOW_HIGH_PASS, LOW_HP_FREQ, LOW_HP_Q, h,
                                        low_previous, low_present);
        band_time = now;
        band_input = input_now;

        // A sample closer than MIN_SPACE to the last one replaces it, so the
        // history always spans a quarter period.
        if (now - history_time[history_newest] >= MIN_SPACE) begin
            history_newest = history_newest + 1'b1;
        end
        history_time[history_newest] = now;
        history_value[history_newest] = low_out;
    endfunction

    // Low-gain band output a quarter carrier period ago, linear between the
    // stored samples, which is its quadrature at the carrier. The cursor
    // follows the target forward and is searched for again only once the
    // ring has passed it.
    function automatic real quadrature(input real now);
        real target = now - QUARTER;
        slot older;
        slot newer;
        if (history_time[history_newest] <= target) begin
            return history_value[history_newest];
        end
        if (history_time[history_cursor] > target) begin
            history_cursor = history_newest;
            for (int count = 1; count < HISTORY && history_time[history_cursor] > target; count++) begin
                history_cursor = history_cursor - 1'b1;
            end
            if (history_time[history_cursor] > target) begin
                return history_value[history_cursor];
            end
        end
        while (history_time[history_cursor + 1'b1] <= target) begin
            history_cursor = history_cursor + 1'b1;
        end
        older = history_cursor;
        newer = history_cursor + 1'b1;
        return history_value[older] + (history_value[newer] - history_value[older])
               * (target - history_time[older]) / (history_time[newer] - history_time[older]);
    endfunction

    //--------------------------------------------------------------------------
    // Mode responses
    //--------------------------------------------------------------------------

    function automatic real high_response(input real u);
        return HIGH_VSAT * $tanh(HIGH_A1 * u / HIGH_VSAT);
    endfunction

    // Gain and phase follow the envelope of u and its quadrature q, so the
    // third-order term keeps its fitted angle and the amplitude saturates
    // at LOW_VLIM without folding over.
    function automatic real low_response(input real u, input real q);
        real square = u * u + q * q;
        real amplitude = $sqrt(square);
        real drive = LOW_A1 * amplitude / LOW_VLIM * (1.0 + LOW_STRETCH * square);
        real gain = (amplitude > 0.0) ? LOW_VLIM * $tanh(drive) / amplitude : LOW_A1;
        real phase = LOW_SINE * $atan(LOW_TERM * square);
        return gain * (u * $cos(phase) - q * $sin(phase));
    endfunction

    //--------------------------------------------------------------------------
    // Settling envelope
    //--------------------------------------------------------------------------

    // The weight of the high-gain response moves exponentially towards its
    // target. EN falling is the same circuit action as LOWGAIN rising, so it
    // takes TAU_LOWGAIN_RISE.
    function automatic void step_weight(input bit known, input real target, input real now);
        if (!weight_started || now == 0.0) begin
            if (known) begin
                weight = target;
                weight_target = target;
                weight_tau = TAU_LOWGAIN_RISE;
                weight_started = 1'b1;
                en_was_high = (en === 1'b1);
            end
            weight_time = now;
            return;
        end
        // The weight lands exactly on its target once within 1e-12, so a
        // settled state computes one response only.
        if (now > weight_time) begin
            weight = weight_target + (weight - weight_target) * $exp(-(now - weight_time) / weight_tau);
            if (weight - weight_target < 1e-12 && weight_target - weight < 1e-12) begin
                weight = weight_target;
            end
        end
        weight_time = now;
        if (known) begin
            if (target > weight_target) begin
                weight_tau = en_was_high ? TAU_LOWGAIN_FALL : TAU_EN_RISE;
            end else if (target < weight_target) begin
                weight_tau = TAU_LOWGAIN_RISE;
            end
            weight_target = target;
            en_was_high = (en === 1'b1);
        end
    endfunction

    //--------------------------------------------------------------------------
    // Evaluation
    //--------------------------------------------------------------------------

    // While EN is low the bypass is on, so the low-gain response stands
    // whatever LOWGAIN is. An unknown input during time zero is not an
    // error, because the top level may drive it later in that step.
    function automatic void evaluate();
        real now = seconds();
        bit  en_known = (en === 1'b0) || (en === 1'b1);
        bit  known = en_known && ((en === 1'b0) || (lowgain === 1'b0) || (lowgain === 1'b1));
        real target = (en === 1'b1 && lowgain === 1'b0) ? 1.0 : 0.0;

        if (!band_started || now == 0.0) begin
            settle_band(rfin, now);
        end else if (rfin != band_input) begin
            step_band(rfin, now);
        end
        step_weight(known, target, now);

        if (!known) begin
            if (now > 0.0 && !reported) begin
                if (!en_known) begin
                    $error("echtr: en is %b at %0t, so mix_diff is NaN", en, $realtime);
                end else begin
                    $error("echtr: lowgain is %b with en high at %0t, so mix_diff is NaN",
                           lowgain, $realtime);
                end
                reported = 1'b1;
            end
            mix_diff = not_a_number();
            return;
        end
        reported = 1'b0;
        if (weight == 1.0) begin
            mix_diff = high_response(high_out);
        end else if (weight == 0.0) begin
            mix_diff = low_response(low_out, quadrature(now));
        end else begin
            mix_diff = weight * high_response(high_out)
                       + (1.0 - weight) * low_response(low_out, quadrature(now));
        end
    endfunction

    initial evaluate();

    always @(rfin or en or lowgain) evaluate();

endmodule
