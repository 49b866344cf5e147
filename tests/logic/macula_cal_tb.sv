`timescale 1ns / 1ps

module macula_cal_tb;

    localparam real CLOCK_PERIOD = 100.0;
    localparam real STEP = 5.0;
    localparam real PULSE = 40.0;
    localparam int  SETTLE = 480;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [11:0] target = 12'd160;
    wire  [7:0]  req_n;
    wire  [39:0] trim;
    wire  [7:0]  sel;
    wire         ref_en;
    wire         done;

    real factor [8];
    int  threshold = 158;
    int  passed = 0;
    int  failed = 0;

    macula_cal #(.SETTLE(SETTLE)) dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .target (target),
        .req_n  (req_n),
        .trim   (trim),
        .sel    (sel),
        .ref_en (ref_en),
        .done   (done)
    );

    always #(CLOCK_PERIOD / 2.0) clk = ~clk;

    // pixel period against code
    function automatic real period(input int code, input real scale);
        return 4000.0 * 44.0 / (28.0 + code) * scale;
    endfunction

    // pixel stand-ins
    // A pixel integrates its reference current as a phase, so a code that
    // changes within a period shortens or stretches that period as the
    // silicon would. A factor of zero is a pixel that never fires.
    for (genvar p = 0; p < 8; p++) begin : pixel
        logic request_n = 1'b1;
        real  phase = 0.0;

        assign req_n[p] = request_n;

        always begin
            #(STEP);
            if (ref_en && sel[p] && factor[p] > 0.0) begin
                phase = phase + STEP / period(trim[5 * p +: 5], factor[p]);
                if (phase >= 1.0) begin
                    phase = phase - 1.0;
                    request_n = 1'b0;
                    #(PULSE);
                    request_n = 1'b1;
                    phase = phase + PULSE / period(trim[5 * p +: 5], factor[p]);
                end
            end
        end
    end

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("miss: %s", what);
        end
    endtask

    // acceptable successive-approximation results
    // A count of 4 T over the clock lands on either side of its real value,
    // so a trial within one count of the threshold may go either way.
    function automatic logic [31:0] expected_codes(input real scale, input int limit);
        logic [31:0] partial;
        logic [31:0] next;
        int          trial;
        real         count;

        partial = 32'b1;
        for (int b = 4; b >= 0; b--) begin
            next = '0;
            for (int code = 0; code < 32; code++) begin
                if (partial[code]) begin
                    trial = code | (1 << b);
                    count = 4.0 * period(trial, scale) / CLOCK_PERIOD;
                    if (scale == 0.0 || count - 0.1 >= limit + 1)
                        next[trial] = 1'b1;
                    else if (count + 0.1 <= limit)
                        next[code] = 1'b1;
                    else begin
                        next[trial] = 1'b1;
                        next[code]  = 1'b1;
                    end
                end
            end
            partial = next;
        end
        return partial;
    endfunction

    task automatic calibrate(input string name);
        logic [31:0] allowed;
        logic [39:0] frozen;
        realtime     start;

        rst_n = 1'b0;
        #(1000.0 + 37.0);
        check(sel === 8'b0000_0001 && ref_en === 1'b1 && done === 1'b0,
              $sformatf("%s reset steering sel=%b ref_en=%b done=%b", name, sel, ref_en, done));
        check(trim === {8{5'b10000}}, $sformatf("%s reset codes %h", name, trim));

        @(negedge clk);
        rst_n = 1'b1;
        start = $realtime;
        fork
            wait (done === 1'b1);
            #(4.0e6);
        join_any
        disable fork;
        check(done === 1'b1, $sformatf("%s calibration did not finish", name));
        $display("%s: calibration %0.3f ms", name, ($realtime - start) * 1e-6);

        for (int p = 0; p < 8; p++) begin
            allowed = expected_codes(factor[p], threshold);
            check(allowed[trim[5 * p +: 5]],
                  $sformatf("%s pixel %0d factor %0.3f code %0d, allowed %b",
                            name, p, factor[p], trim[5 * p +: 5], allowed));
        end
        check(sel === 8'b0 && ref_en === 1'b0, $sformatf("%s steering after done", name));

        // stray requests after done
        frozen = trim;
        for (int n = 0; n < 20; n++) begin
            force req_n = 8'h00;
            #(PULSE + 13.0 * n);
            release req_n;
            #(900.0);
        end
        check(trim === frozen && done === 1'b1, $sformatf("%s codes moved after done", name));
    endtask

    // Reset falls after time zero so that every asynchronous clear sees an edge.
    initial begin
        #(10.0);

        // typical spread
        target    = 12'd160;
        threshold = 158;
        factor    = '{1.00, 0.90, 1.10, 0.80, 1.25, 0.95, 1.05, 1.30};
        calibrate("spread");

        // trim range ends and a dead pixel
        factor    = '{0.60, 1.50, 0.66, 1.33, 0.0, 0.997, 0.98, 1.00};
        calibrate("range");

        // other target
        target    = 12'd200;
        threshold = 198;
        factor    = '{1.25, 1.00, 1.20, 1.10, 1.30, 1.40, 1.15, 1.35};
        calibrate("target200");

        // reset in the middle of a trial
        target    = 12'd160;
        threshold = 158;
        factor    = '{1.00, 1.00, 1.00, 1.00, 1.00, 1.00, 1.00, 1.00};
        rst_n = 1'b0;
        #(1000.0);
        @(negedge clk);
        rst_n = 1'b1;
        #(150_000.0 + 23.0);
        rst_n = 1'b0;
        #(1.0);
        check(sel === 8'b0000_0001 && ref_en === 1'b1 && trim === {8{5'b10000}} && done === 1'b0,
              "asynchronous reset without a clock edge");

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
