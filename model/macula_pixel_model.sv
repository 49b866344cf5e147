`timescale 1ns / 1ps

module macula_pixel_model (
    input  logic       sel,
    input  logic       ref_en,
    input  logic [4:0] code,
    input  logic       ack,
    output logic       req_n
);

    // parameters, set by the testbench at time zero or later before reset release
    real gain[32];               // membrane current over pd current at each code
    real q_fc          = 49.0;   // charge of a period at code 16
    real q_code_fc     = 0.0;    // change of the charge with each code, from the joined units
    real t_dead_ns     = 550.0;  // threshold crossing to the end of the reset at i_fire_na, acknowledge included
    real t_fire_ns     = 0.0;    // part of t_dead_ns that grows as 1/sqrt of the ramp's current
    real i_fire_na     = 13.0;   // membrane current at which t_dead_ns was taken
    real i_photo_na    = 0.0;
    real i_dark_na     = 0.003;  // mirrored with the photocurrent
    real i_leak_na     = 0.0;    // out of the membrane, whatever the code
    real i_ref_na      = 6.0;    // into pd while selected
    real q_pd_fc       = 80.0;   // pd capacitance times n UT
    real i_pd_start_na = 0.003;  // diode current at time zero, read at 1 ns
    bit  dead          = 1'b0;   // never fires
    bit  stuck_low     = 1'b0;   // request held low

    // the receiver's delay, which t_dead contains
    localparam real ACK_NS = 20.0;
    localparam real WAKE_NS = 100000.0;
    localparam real TIME_NS = 0.002;

    typedef enum logic [1:0] {RAMP, FIRED, RESET} phase_t;

    phase_t phase = RAMP;
    real    i_pd_na;             // current of the input diode, the state of pd
    real    charge_fc = 0.0;     // on the membrane since the last reset
    real    then_ns = 0.0;       // time of the state above
    real    i_in_na = 1e-6;      // pd current over the span since then_ns
    real    gain_now = 1.0;      // code's gain over the same span
    real    fire_ns = -1.0;      // planned firing time, negative when none
    real    fired_ns = 0.0;
    real    dead_ns = 0.0;       // dead time of the last spike
    real    ramp_from_ns = 0.0;  // end of the dead time
    bit     started = 1'b0;
    bit     wake = 1'b0;

    initial begin
        for (int c = 0; c < 32; c++)
            gain[c] = (28.0 + c) / 19.0;
        req_n = 1'b1;
        #1;
        i_pd_na = (i_pd_start_na > 0.0) ? i_pd_start_na : 1e-6;
        then_ns = $realtime;
        started = 1'b1;
    end

    function automatic real pd_input_na();
        real current;
        current = i_photo_na + i_dark_na + ((sel && ref_en) ? i_ref_na : 0.0);
        return (current > 1e-6) ? current : 1e-6;
    endfunction

    // pd in weak inversion: q_pd di/dt = i (i_in - i), exact for a constant input
    function automatic real pd_after(real i_start_na, real i_final_na, real span_ns);
        real spread;
        spread = i_final_na / i_start_na - 1.0;
        return i_final_na / (1.0 + spread * $exp(-span_ns * i_final_na / (1e3 * q_pd_fc)));
    endfunction

    // integral of the diode current over the span, in nA ns
    function automatic real pd_charge(real i_start_na, real i_final_na, real span_ns);
        real spread;
        spread = i_final_na / i_start_na - 1.0;
        return i_final_na * span_ns + 1e3 * q_pd_fc
            * $ln((1.0 + spread * $exp(-span_ns * i_final_na / (1e3 * q_pd_fc))) / (1.0 + spread));
    endfunction

    function automatic real charge_fc_at(int at_code);
        return q_fc + q_code_fc * (at_code - 16);
    endfunction

    // the firing delay of a starved stage grows as 1/sqrt of the ramp
    function automatic real dead_ns_at(real membrane_na);
        if (membrane_na <= 0.0)
            return t_dead_ns;
        return t_dead_ns + t_fire_ns * ($sqrt(i_fire_na / membrane_na) - 1.0);
    endfunction

    function automatic real charge_after(real span_ns);
        return charge_fc + 1e-3 * (gain_now * pd_charge(i_pd_na, i_in_na, span_ns) - i_leak_na * span_ns);
    endfunction

    // first time within the span at which the membrane holds its charge of a period, or a negative value
    function automatic real fire_within(real span_ns, real q_now);
        real low, high, middle;
        if (charge_after(span_ns) < q_now)
            return -1.0;
        low = 0.0;
        high = span_ns;
        for (int i = 0; i < 44; i++) begin
            middle = 0.5 * (low + high);
            if (charge_after(middle) < q_now)
                low = middle;
            else
                high = middle;
        end
        return high;
    endfunction

    // settled steady period at a pd current and a code
    function automatic real period_ns(real i_input_na, int at_code);
        real current;
        current = gain[at_code] * i_input_na - i_leak_na;
        if (current <= 0.0)
            return 1e12;
        return 1e3 * charge_fc_at(at_code) / current + dead_ns_at(current);
    endfunction

    // The pixel wakes on every input change and at its own next event, which a delayed toggle of
    // wake schedules. A wake that is no longer due only brings the state up to date.
    always @(sel, ref_en, code, ack, wake, started) begin
        if (started) begin
            real span, due;

            // state to the present time, over the span with the old input and code
            span = $realtime - then_ns;
            if (span > 0.0) begin
                if (phase == RAMP)
                    charge_fc = charge_after(span);
                if (charge_fc < 0.0)
                    charge_fc = 0.0;
                i_pd_na = pd_after(i_pd_na, i_in_na, span);
                then_ns = $realtime;
            end

            // firing, acknowledge and reset
            if (phase == RAMP && fire_ns >= 0.0 && $realtime >= fire_ns - TIME_NS) begin
                charge_fc = 0.0;
                phase = FIRED;
                fired_ns = $realtime;
                dead_ns = dead_ns_at(gain_now * i_pd_na - i_leak_na);
                req_n = 1'b0;
            end else if (phase == FIRED && ack && !stuck_low) begin
                // a late acknowledge lengthens the dead time
                req_n = 1'b1;
                phase = RESET;
                ramp_from_ns = fired_ns + dead_ns;
                if ($realtime + dead_ns - ACK_NS > ramp_from_ns)
                    ramp_from_ns = $realtime + dead_ns - ACK_NS;
            end else if (phase == RESET && $realtime >= ramp_from_ns - TIME_NS) begin
                phase = RAMP;
            end
            if (stuck_low)
                req_n = 1'b0;

            // next event
            i_in_na = pd_input_na();
            gain_now = gain[code];
            fire_ns = -1.0;
            due = WAKE_NS;
            if (phase == RAMP && !dead) begin
                real to_fire;
                to_fire = fire_within(WAKE_NS, charge_fc_at(code));
                if (to_fire >= 0.0) begin
                    fire_ns = $realtime + to_fire;
                    due = to_fire;
                end
            end else if (phase == RESET && ramp_from_ns - $realtime < WAKE_NS) begin
                due = ramp_from_ns - $realtime;
            end
            wake <= #(due) ~wake;
        end
    end

endmodule
