`timescale 1ns / 1ps

`define PIXELS(action) \
    `action(0, row.pixel0) `action(1, row.pixel1) `action(2, row.pixel2) `action(3, row.pixel3) \
    `action(4, row.pixel4) `action(5, row.pixel5) `action(6, row.pixel6) `action(7, row.pixel7)

`define READ_NOMINAL(n, pixel) \
    if (n == 0) begin \
        for (int c = 0; c < 32; c++) nominal_gain[c] = pixel.gain[c]; \
        nominal_q = pixel.q_fc; \
        nominal_dead = pixel.t_dead_ns; \
        nominal_leak = pixel.i_leak_na; \
        nominal_dark = pixel.i_dark_na; \
        nominal_ref = pixel.i_ref_na; \
    end

`define APPLY(n, pixel) \
    begin \
        for (int c = 0; c < 32; c++) pixel.gain[c] = gain[n][c]; \
        pixel.q_fc = q_fc[n]; \
        pixel.t_dead_ns = t_dead[n]; \
        pixel.i_leak_na = i_leak[n]; \
        pixel.i_photo_na = i_photo[n]; \
        pixel.dead = dead[n]; \
        pixel.stuck_low = stuck[n]; \
        if (power_up) pixel.i_pd_na = pixel.i_pd_start_na; \
    end

`define LIGHT(n, pixel) pixel.i_photo_na = i_photo[n];

`define PERIOD(n, pixel) \
    if (p == n) return pixel.period_ns(current, code);

`define PULSE(n, pixel) \
    if (p == n) begin \
        force pixel.req_n = 1'b0; \
        #(PULSE); \
        force pixel.req_n = 1'b1; \
        release pixel.req_n; \
    end

module macula_row_tb;

    localparam real CLOCK_PERIOD = 100.0;
    localparam real PULSE        = 40.0;
    localparam real CAL_LIMIT_NS = 1.5e6;
    localparam real ERROR_LIMIT  = 0.045;
    localparam int  DONE_CYCLES  = 40_000;

    // spreads of one pixel against another, one sigma
    localparam real GAIN_SIGMA = 0.04;
    localparam real UNIT_SIGMA = 0.03;
    localparam real Q_SIGMA    = 0.02;
    localparam real DEAD_SIGMA = 33.0;
    localparam real LEAK_SIGMA = 0.005;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b1;
    logic [11:0] target;
    wire  [39:0] trim;
    wire  [7:0]  sel;
    wire         ref_en;
    wire         done;
    wire  [7:0]  req_n;

    macula_row_model row (
        .clk    (clk),
        .rst_n  (rst_n),
        .target (target),
        .trim   (trim),
        .sel    (sel),
        .ref_en (ref_en),
        .done   (done),
        .req_n  (req_n)
    );

    always #(CLOCK_PERIOD / 2.0) clk = ~clk;

    // nominal pixel of the model and the drawn row
    real nominal_gain[32];
    real nominal_q, nominal_dead, nominal_leak, nominal_dark, nominal_ref;

    real gain[8][32];
    real q_fc[8];
    real t_dead[8];
    real i_leak[8];
    real i_photo[8];
    bit  dead[8];
    bit  stuck[8];

    int    seed;
    int    failures = 0;
    int    settle_cycles;
    real   reset_ns;
    string case_name;

    function automatic real normal();
        return $dist_normal(seed, 0, 1_000_000) / 1.0e6;
    endfunction

    function automatic real target_ns();
        return target * CLOCK_PERIOD / 4.0;
    endfunction

    function automatic real period(input int p, input real current, input int code);
        `PIXELS(PERIOD)
        return 0.0;
    endfunction

    task automatic miss(input string what);
        failures++;
        $display("miss: %s: %s", case_name, what);
    endtask

    task automatic draw_row(input int row_seed);
        real scale;
        real units[6];
        int  sizes[6] = '{28, 1, 2, 4, 8, 16};

        seed = row_seed;
        for (int p = 0; p < 8; p++) begin
            scale = 1.0 + GAIN_SIGMA * normal();
            for (int b = 0; b < 6; b++)
                units[b] = sizes[b] * (1.0 + UNIT_SIGMA * normal() / $sqrt(sizes[b]));
            for (int c = 0; c < 32; c++) begin
                real joined = units[0];
                for (int b = 0; b < 5; b++)
                    if (c[b])
                        joined += units[b + 1];
                gain[p][c] = nominal_gain[c] * scale * joined / (28.0 + c);
            end
            q_fc[p]    = nominal_q * (1.0 + Q_SIGMA * normal());
            t_dead[p]  = nominal_dead + DEAD_SIGMA * normal();
            i_leak[p]  = nominal_leak + LEAK_SIGMA * normal();
            i_photo[p] = 0.0;
            dead[p]    = 1'b0;
            stuck[p]   = 1'b0;
        end
    endtask

    // A drawn row starts as from power-up, with every pd dark.
    task automatic apply_row(input bit power_up = 1'b1);
        `PIXELS(APPLY)
    endtask

    task automatic light_row();
        `PIXELS(LIGHT)
    endtask

    task automatic pulse(input int p);
        `PIXELS(PULSE)
    endtask

    // decisions and their timing
    // Every decision changes an output: the next trial bit rises, sel moves on or done rises.
    realtime last_request[8];
    realtime selected_at;
    realtime released_at;
    realtime decided_at;
    realtime pixel_from[8];
    realtime pixel_to[8];
    int      pixel_now;
    bit      watching = 1'b0;
    bit      fresh;
    int      requests_seen;

    for (genvar p = 0; p < 8; p++) begin : requests
        always @(negedge req_n[p]) begin
            last_request[p] = $realtime;
            if (p == pixel_now)
                requests_seen++;
        end
    end

    always @(trim or sel or done)
        if (watching && rst_n && $realtime != decided_at) begin
            decided_at = $realtime;

            // a request crosses two flip-flops before the logic can act on it; a decision after
            // fewer than five requests may be the watchdog's
            if (requests_seen >= 5 && decided_at - last_request[pixel_now] < 2.0 * CLOCK_PERIOD)
                miss($sformatf("pixel %0d decided %0.1f ns after its request", pixel_now,
                               decided_at - last_request[pixel_now]));

            if (fresh && decided_at - selected_at < settle_cycles * CLOCK_PERIOD)
                miss($sformatf("pixel %0d decided %0.1f us after its selection, SETTLE is %0d cycles",
                               pixel_now, (decided_at - selected_at) / 1e3, settle_cycles));
            fresh = 1'b0;
            requests_seen = 0;

            if (sel !== (8'b1 << pixel_now)) begin
                pixel_to[pixel_now] = decided_at;
                if (pixel_now < 7 && sel === (8'b1 << (pixel_now + 1))) begin
                    pixel_now++;
                    pixel_from[pixel_now] = decided_at;
                    selected_at = decided_at;
                    fresh = 1'b1;
                end
            end
        end

    // one calibration from a reset pulse
    task automatic calibrate(input realtime reset_ns, output bit finished);
        int cycles = 0;

        watching = 1'b0;
        @(negedge clk);
        rst_n = 1'b0;
        #(reset_ns);
        if (sel !== 8'b0000_0001 || ref_en !== 1'b1 || done !== 1'b0 || trim !== {8{5'b10000}})
            miss($sformatf("reset state sel=%b ref_en=%b done=%b trim=%h", sel, ref_en, done, trim));
        pixel_now   = 0;
        fresh       = 1'b0;
        requests_seen = 0;
        decided_at  = 0;
        for (int p = 0; p < 8; p++) begin
            pixel_from[p] = 0;
            pixel_to[p]   = 0;
        end
        @(negedge clk);
        rst_n = 1'b1;
        released_at = $realtime;
        selected_at = $realtime;
        watching = 1'b1;

        while (done !== 1'b1 && cycles < DONE_CYCLES) begin
            @(posedge clk);
            cycles++;
        end
        finished = (done === 1'b1);
        if (!finished)
            miss($sformatf("no done within %0d cycles", DONE_CYCLES));
        else if ($realtime - released_at > CAL_LIMIT_NS)
            miss($sformatf("calibration took %0.3f ms", ($realtime - released_at) / 1e6));
        $display("%s: calibration %0.3f ms", case_name, ($realtime - released_at) / 1e6);
        watching = 1'b0;
    endtask

    // every pixel against the target period at its final code
    task automatic check_periods(input int skip = -1, input int skip_too = -1);
        real error;
        int  code;

        for (int p = 0; p < 8; p++) begin
            code  = trim[5 * p +: 5];
            error = period(p, nominal_ref + nominal_dark, code) / target_ns() - 1.0;
            $display("%s: pixel %0d code %0d period error %+0.2f%%", case_name, p, code, 100.0 * error);
            if (p != skip && p != skip_too && (error > ERROR_LIMIT || error < -ERROR_LIMIT))
                miss($sformatf("pixel %0d ends %+0.2f%% from the target period", p, 100.0 * error));
        end
    endtask

    // outputs and clock frozen at done, under light and stray requests
    task automatic check_frozen();
        logic [49:0] frozen;

        frozen = {done, ref_en, sel, trim};
        for (int p = 0; p < 8; p++)
            i_photo[p] = 1.0;
        light_row();
        for (int n = 0; n < 16; n++) begin
            #(2000.0 + 7.0 * n);
            pulse(n % 8);
            if (row.calibration.gclk !== 1'b0)
                miss("clock runs after done");
        end
        #(100_000.0);
        if ({done, ref_en, sel, trim} !== frozen)
            miss("outputs moved after done");
        if (sel !== 8'b0 || ref_en !== 1'b0)
            miss($sformatf("steering after done sel=%b ref_en=%b", sel, ref_en));
        for (int p = 0; p < 8; p++)
            i_photo[p] = 0.0;
        light_row();
    endtask

    // unselected pixels lit at the reference, so that they fire as fast as the selected one
    bit lit_unselected = 1'b0;

    always @(sel)
        if (lit_unselected) begin
            for (int p = 0; p < 8; p++)
                i_photo[p] = sel[p] ? 0.0 : nominal_ref;
            light_row();
        end

    // a request of another pixel a few ns after each request of the selected one
    bit paired = 1'b0;

    for (genvar p = 0; p < 8; p++) begin : pairs
        always @(negedge req_n[p])
            if (paired && sel[p] === 1'b1)
                fork
                    begin
                        #3.0;
                        pulse((p + 1) % 8);
                    end
                    begin
                        #5.0;
                        pulse((p + 5) % 8);
                    end
                join_none
    end

    // requests driven by the bench on clock edges, with a request of another pixel 3 ns ahead
    // and one 2 ns behind; a pixel faster than the target at every code must end at code 0,
    // one slower at every code at code 31
    task automatic edge_requests(input int p, input int cycles_apart);
        wait (sel[p] === 1'b1);
        while (sel[p] === 1'b1) begin
            repeat (cycles_apart - 1) @(posedge clk);
            #(CLOCK_PERIOD - 3.0);
            fork
                pulse((p + 2) % 8);
            join_none
            @(posedge clk);
            fork
                pulse(p);
            join_none
            #2.0;
            fork
                pulse((p + 3) % 8);
            join_none
        end
    endtask

    bit finished;
    int first_seed;

    initial begin
        #1;
        `PIXELS(READ_NOMINAL)
        settle_cycles = row.calibration.SETTLE;
        // the integration rule holds reset for as long as a selection waits
        reset_ns = settle_cycles * CLOCK_PERIOD;
        target = $rtoi(4.0 * row.pixel0.period_ns(nominal_ref + nominal_dark, 16) / CLOCK_PERIOD + 0.5);
        $display("target %0d counts, SETTLE %0d cycles", target, settle_cycles);

        // rows drawn with the pixel's spreads
        for (int r = 0; r < 4; r++) begin
            case_name = $sformatf("row %0d", r);
            draw_row(1000 + r);
            apply_row();
            calibrate(reset_ns, finished);
            if (finished) begin
                check_periods();
                if (r == 0)
                    check_frozen();
            end
        end

        // recalibration from done with the shortest reset the rule allows
        case_name = "recalibration";
        calibrate(reset_ns, finished);
        if (finished)
            check_periods();

        // unselected pixels lit
        case_name = "unselected lit";
        draw_row(2000);
        apply_row();
        lit_unselected = 1'b1;
        calibrate(reset_ns, finished);
        lit_unselected = 1'b0;
        for (int p = 0; p < 8; p++)
            i_photo[p] = 0.0;
        light_row();
        if (finished)
            check_periods();

        // request pairs a few ns apart
        case_name = "request pairs";
        draw_row(3000);
        apply_row();
        paired = 1'b1;
        calibrate(reset_ns, finished);
        paired = 1'b0;
        if (finished)
            check_periods();

        // requests on clock edges
        case_name = "edge requests";
        draw_row(4000);
        dead[3] = 1'b1;
        dead[6] = 1'b1;
        apply_row();
        fork
            edge_requests(3, (target - 8) / 4);
            edge_requests(6, (target + 7) / 4);
        join_none
        calibrate(reset_ns, finished);
        if (finished) begin
            if (trim[15 +: 5] !== 5'd0)
                miss($sformatf("pixel 3, faster than the target at every code, ends at code %0d", trim[15 +: 5]));
            if (trim[30 +: 5] !== 5'd31)
                miss($sformatf("pixel 6, slower than the target at every code, ends at code %0d", trim[30 +: 5]));
            check_periods(3, 6);
        end

        // a dead pixel ends through the watchdog at code 31
        case_name = "dead pixel";
        draw_row(5000);
        dead[4] = 1'b1;
        apply_row();
        calibrate(reset_ns, finished);
        if (finished) begin
            check_periods(4);
            if (trim[20 +: 5] !== 5'd31)
                miss($sformatf("dead pixel ends at code %0d", trim[20 +: 5]));
            if (pixel_to[4] - pixel_from[4] > 2.0 * (pixel_to[5] - pixel_from[5]))
                miss($sformatf("dead pixel took %0.1f us against %0.1f us for pixel 5",
                               (pixel_to[4] - pixel_from[4]) / 1e3, (pixel_to[5] - pixel_from[5]) / 1e3));
            $display("%s: dead pixel %0.1f us, pixel 5 %0.1f us", case_name,
                     (pixel_to[4] - pixel_from[4]) / 1e3, (pixel_to[5] - pixel_from[5]) / 1e3);
        end

        // a pixel with its request stuck low
        case_name = "stuck pixel";
        draw_row(6000);
        stuck[2] = 1'b1;
        apply_row();
        calibrate(reset_ns, finished);
        if (finished) begin
            check_periods(2);
            if (trim[10 +: 5] !== 5'd31)
                miss($sformatf("stuck pixel ends at code %0d", trim[10 +: 5]));
        end
        stuck[2] = 1'b0;
        apply_row(1'b0);

        // listed case: a pixel lit at 1 nA during calibration is trimmed by its photocurrent over
        // the reference, so its dark period at the reference is expected to end 9 to 21% long
        case_name = "lit pixel";
        draw_row(7000);
        i_photo[5] = 1.0;
        apply_row();
        calibrate(reset_ns, finished);
        if (finished) begin
            real lit_error, dark_error;

            check_periods(5);
            lit_error  = period(5, nominal_ref + nominal_dark + 1.0, trim[25 +: 5]) / target_ns() - 1.0;
            dark_error = period(5, nominal_ref + nominal_dark, trim[25 +: 5]) / target_ns() - 1.0;
            $display("%s: pixel 5 lit at 1 nA ends at code %0d, %+0.2f%% from the target lit, %+0.2f%% dark",
                     case_name, trim[25 +: 5], 100.0 * lit_error, 100.0 * dark_error);
            if (lit_error > ERROR_LIMIT || lit_error < -ERROR_LIMIT || dark_error < 0.09 || dark_error > 0.21)
                miss("pixel 5 lit at 1 nA is not trimmed by its photocurrent over the reference");
        end

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
