`timescale 1ns / 1ps

module macula_pixel_model (
    input  logic       sel,
    input  logic       ref_en,
    input  logic [4:0] code,
    input  logic       ack,
    output logic       req_n
);

    // parameters, set before reset release
    real gain[32];              // membrane current over pd current at each code
    real q_fc         = 49.0;   // charge of a period
    real t_dead_ns    = 550.0;  // threshold crossing to the end of the reset, acknowledge included
    real i_photo_na   = 0.0;
    real i_dark_na    = 0.003;  // mirrored with the photocurrent
    real i_leak_na    = 0.0;    // out of the membrane, whatever the code
    real i_ref_na     = 6.0;    // into pd while selected
    real q_pd_fc      = 80.0;   // pd capacitance times n UT
    real i_pd_start_na = 0.003; // diode current at time zero
    bit  dead         = 1'b0;   // never fires
    bit  stuck_low    = 1'b0;   // request held low

    // the receiver's delay, which t_dead contains
    localparam real ACK_NS = 20.0;
    localparam real WAKE_NS = 1000.0;

    typedef enum logic [1:0] {RAMP, FIRED, RESET} phase_t;

    phase_t phase;
    real    i_pd_na;            // current of the input diode, the state of pd
    real    charge_fc;          // on the membrane since the last reset
    real    then_ns;            // time of the state above
    real    fired_ns;
    real    ramp_from_ns;       // end of the dead time
    real    i_in_na;            // held over the span being waited
    real    gain_now;
    real    due_ns;
    bit     fire_due;

    initial begin
        for (int c = 0; c < 32; c++)
            gain[c] = 2.2 * (28.0 + c) / 44.0;
        req_n = 1'b1;
    end

    function automatic real pd_input_na();
        return i_photo_na + i_dark_na + ((sel && ref_en) ? i_ref_na : 0.0);
    endfunction

    function automatic real membrane_na(real code_gain, real i_diode_na);
        return code_gain * i_diode_na - i_leak_na;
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

    function automatic real charge_after(real span_ns);
        return charge_fc + 1e-3 * (gain_now * pd_charge(i_pd_na, i_in_na, span_ns) - i_leak_na * span_ns);
    endfunction

    // first time within the span at which the membrane holds q_fc, or a negative value
    function automatic real fire_within(real span_ns);
        real low, high, middle;
        if (charge_after(span_ns) < q_fc)
            return -1.0;
        low = 0.0;
        high = span_ns;
        for (int i = 0; i < 60; i++) begin
            middle = 0.5 * (low + high);
            if (charge_after(middle) < q_fc)
                low = middle;
            else
                high = middle;
        end
        return high;
    endfunction

    // steady period at a given pd current and code, settled pd
    function automatic real period_ns(real i_input_na, int at_code);
        real current;
        current = membrane_na(gain[at_code], i_input_na);
        if (current <= 0.0)
            return 1e12;
        return 1e3 * q_fc / current + t_dead_ns;
    endfunction

    // state to the present time
    task automatic advance();
        real span;
        span = $realtime - then_ns;
        if (span > 0.0) begin
            if (phase == RAMP)
                charge_fc = charge_after(span);
            if (charge_fc < 0.0)
                charge_fc = 0.0;
            i_pd_na = pd_after(i_pd_na, i_in_na, span);
        end
        then_ns = $realtime;
    endtask

    initial begin
        phase = RAMP;
        charge_fc = 0.0;
        then_ns = 0.0;
        ramp_from_ns = 0.0;
        #0;
        i_pd_na = (i_pd_start_na > 0.0) ? i_pd_start_na : 1e-6;

        forever begin
            if (stuck_low)
                req_n = 1'b0;
            i_in_na = pd_input_na();
            if (i_in_na < 1e-6)
                i_in_na = 1e-6;
            gain_now = gain[code];

            // next event of this pixel
            fire_due = 1'b0;
            due_ns = WAKE_NS;
            if (phase == RAMP && !dead) begin
                real to_fire;
                to_fire = fire_within(WAKE_NS);
                if (to_fire >= 0.0) begin
                    due_ns = to_fire;
                    fire_due = 1'b1;
                end
            end else if (phase == RESET && ramp_from_ns - $realtime < WAKE_NS) begin
                due_ns = ramp_from_ns - $realtime;
            end
            if (due_ns < 0.0)
                due_ns = 0.0;

            fork : waiting
                #(due_ns);
                @(sel or ref_en or code or ack);
            join_any
            disable waiting;

            // delays round to the picosecond
            if (fire_due && $realtime < then_ns + due_ns - 0.002)
                fire_due = 1'b0;
            advance();

            // firing, acknowledge and reset
            if (fire_due) begin
                charge_fc = 0.0;
                phase = FIRED;
                fired_ns = $realtime;
                req_n = 1'b0;
            end else if (phase == FIRED && ack && !stuck_low) begin
                // a late acknowledge lengthens the dead time
                req_n = 1'b1;
                phase = RESET;
                ramp_from_ns = fired_ns + t_dead_ns;
                if ($realtime + t_dead_ns - ACK_NS > ramp_from_ns)
                    ramp_from_ns = $realtime + t_dead_ns - ACK_NS;
            end else if (phase == RESET && $realtime >= ramp_from_ns - 0.002) begin
                phase = RAMP;
            end
        end
    end

endmodule
