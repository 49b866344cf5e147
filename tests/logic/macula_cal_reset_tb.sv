`timescale 1ns / 1ps

module macula_cal_reset_tb;

    localparam real CLOCK_PERIOD = 100.0;
    localparam real PERIOD       = 4600.0;
    localparam real PULSE        = 40.0;
    localparam int  RESET_CYCLES = 500;
    localparam int  DONE_CYCLES  = 30000;

    // The reset is low from time zero by its declaration, so no edge of rst_n reaches the logic.
    logic        clk    = 1'b0;
    logic        rst_n  = 1'b0;
    logic        run    = 1'b1;
    logic [11:0] target = 12'd183;
    logic [7:0]  req_n  = 8'hff;
    wire  [39:0] trim;
    wire  [7:0]  sel;
    wire         ref_en;
    wire         done;

    logic        watching = 1'b0;
    logic [49:0] unknown  = '0;
    int          unknowns = 0;
    string       case_name;

    macula_cal dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .target (target),
        .req_n  (req_n),
        .trim   (trim),
        .sel    (sel),
        .ref_en (ref_en),
        .done   (done)
    );

    always #(CLOCK_PERIOD / 2.0) if (run) clk = ~clk;

    // requests of the selected pixel
    for (genvar p = 0; p < 8; p++) begin : pixel
        always begin
            wait (sel[p] === 1'b1 && ref_en === 1'b1);
            #(PERIOD - PULSE + 7.0 * p);
            if (sel[p] === 1'b1 && ref_en === 1'b1) begin
                req_n[p] = 1'b0;
                #(PULSE);
                req_n[p] = 1'b1;
            end
        end
    end

    // output watch
    wire [49:0] outputs = {done, ref_en, sel, trim};

    always @(outputs or posedge clk or negedge clk)
        if (watching)
            for (int b = 0; b < 50; b++)
                if ($isunknown(outputs[b]) && !unknown[b]) begin
                    unknown[b] = 1'b1;
                    $display("miss: %s, output bit %0d unknown at %0t", case_name, b, $time);
                end

    task automatic close_case();
        for (int b = 0; b < 50; b++)
            if (unknown[b])
                unknowns++;
        unknown = '0;
    endtask

    task automatic wait_done();
        int cycles = 0;

        while (done !== 1'b1 && cycles < DONE_CYCLES) begin
            @(posedge clk);
            cycles++;
        end
        if (done !== 1'b1) begin
            unknowns++;
            $display("miss: %s, no done within %0d cycles of release", case_name, DONE_CYCLES);
        end else
            $display("%s: done %0d cycles after release", case_name, cycles);
    endtask

    task automatic check_reset_state();
        if (sel !== 8'b0000_0001 || ref_en !== 1'b1 || done !== 1'b0 || trim !== {8{5'b10000}}) begin
            unknowns++;
            $display("miss: %s, reset state sel=%b ref_en=%b done=%b trim=%h",
                     case_name, sel, ref_en, done, trim);
        end
    endtask

    initial begin
        // level reset from time zero
        case_name = "reset from time zero";
        @(posedge clk);
        #1;
        watching = 1'b1;
        repeat (RESET_CYCLES) @(posedge clk);
        check_reset_state();
        @(negedge clk);
        rst_n = 1'b1;
        wait_done();
        repeat (100) @(posedge clk);
        close_case();

        // reset from done, as for a recalibration
        case_name = "reset from done";
        #13;
        rst_n = 1'b0;
        #1;
        check_reset_state();
        repeat (RESET_CYCLES) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        wait_done();
        close_case();

        // reset in the middle of a trial, between clock edges
        case_name = "reset during a trial";
        rst_n = 1'b0;
        repeat (RESET_CYCLES) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        repeat (3000) @(posedge clk);
        #23;
        rst_n = 1'b0;
        #1;
        check_reset_state();
        repeat (RESET_CYCLES) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        wait_done();
        close_case();

        // reset with the clock stopped
        case_name = "reset with the clock stopped";
        run = 1'b0;
        #1000;
        rst_n = 1'b0;
        #1;
        check_reset_state();
        #1000;
        run = 1'b1;
        repeat (RESET_CYCLES) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        wait_done();
        close_case();

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
