`timescale 1ns / 1ps

// The watchdog ends a trial that sees no spike for WATCHDOG cycles. The longest legitimate period
// is a 6 nA period at code 0 at ss: 5.0 us at code 16 scaled by 44/28 is 7.9 us, an unsettled pd
// adds 19% (first count 238 against 200 settled at ss) and mismatch 8% (slowest of the untrimmed
// samples at ss), so 10.1 us or 101 cycles. 400 cycles is about four times that, and a dead
// pixel's five trials cost 200 us against about 115 us of measurement for a live pixel at tt.
// SETTLE covers the mirror output's settling from dark to within 0.3% after a selection. The slowest
// measured is 112.5 us at tt (model bench on the extracted pixel; 100.6 us at ff), so 1300 cycles
// (130 us) leave a margin of 15%. A reset at power-up must last as long.
module macula_cal #(
    parameter int SETTLE   = 1300,
    parameter int WATCHDOG = 400
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [11:0] target,
    input  logic [7:0]  req_n,
    output logic [39:0] trim,
    output logic [7:0]  sel,
    output logic        ref_en,
    output logic        done
);

    typedef enum logic [1:0] {
        WAIT_SETTLE,
        DISCARD,
        MEASURE,
        FINISHED
    } state_t;

    localparam int SETTLE_WIDTH = $clog2(SETTLE + 1);
    localparam int QUIET_WIDTH  = $clog2(WATCHDOG + 1);
    localparam logic [SETTLE_WIDTH - 1:0] SETTLE_LAST = SETTLE_WIDTH'(SETTLE - 1);
    localparam logic [QUIET_WIDTH - 1:0]  QUIET_LAST  = QUIET_WIDTH'(WATCHDOG - 1);

    state_t      state;
    logic        gclk;
    logic [1:0]  reset_sync;
    logic        run_n;
    logic [7:0]  toggle;
    logic [7:0]  toggle_meta;
    logic [7:0]  toggle_sync;
    logic [7:0]  toggle_last;
    logic        spike;
    logic [2:0]  pixel;
    logic [2:0]  bit_index;
    logic [1:0]  periods;
    logic [11:0] cycles;
    logic [11:0] cycles_next;
    logic [12:0] half_code;
    logic [12:0] threshold;
    logic        timeout;
    logic        measuring;
    logic        keep;
    logic        decide;

    logic [SETTLE_WIDTH - 1:0] settle_count;
    logic [QUIET_WIDTH - 1:0]  quiet;

    // reset release
    // The synchroniser runs on the free clock, so that a reset held from power-up is released
    // without depending on the gated clock.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign run_n = reset_sync[1];

    // clock gate
    sg13g2_lgcp_1 clock_gate (
        .GCLK (gclk),
        .CLK  (clk),
        .GATE (!done)
    );

    // request capture
    // Each request is shorter than a clock period, so its own falling edge toggles a flip-flop
    // that the clock domain then samples. The toggles clear with run_n rather than rst_n, because
    // run_n falls at the first clock edge of a reset held from power-up, where rst_n has no edge.
    for (genvar i = 0; i < 8; i++) begin : capture
        logic flip;

        always_ff @(negedge req_n[i] or negedge run_n)
            if (!run_n)
                flip <= 1'b0;
            else
                flip <= ~flip;

        assign toggle[i] = flip;
    end

    // synchroniser and edge detect
    always_ff @(posedge gclk or negedge run_n)
        if (!run_n) begin
            toggle_meta <= '0;
            toggle_sync <= '0;
            toggle_last <= '0;
        end else begin
            toggle_meta <= toggle;
            toggle_sync <= toggle_meta;
            toggle_last <= toggle_sync;
        end

    assign spike = toggle_sync[pixel] ^ toggle_last[pixel];

    // decision
    // Half a code is target/88 rounded to the nearest count, 2 at a target of 183.
    assign cycles_next = (cycles == '1) ? cycles : cycles + 12'd1;
    assign timeout     = (quiet == QUIET_LAST);
    assign half_code   = ({1'b0, target} + 13'd44) / 13'd88;
    assign threshold   = {1'b0, target} - half_code;
    assign measuring   = (state == DISCARD) || (state == MEASURE);
    assign keep        = timeout || ({1'b0, cycles_next} > threshold);
    assign decide      = measuring && (timeout || (state == MEASURE && spike && periods == 2'd3));

    // sequencer
    // Pixel 0 settles while reset is held, so its first trial starts at once.
    always_ff @(posedge gclk or negedge run_n)
        if (!run_n) begin
            state        <= DISCARD;
            pixel        <= 3'd0;
            bit_index    <= 3'd4;
            periods      <= 2'd0;
            cycles       <= '0;
            quiet        <= '0;
            settle_count <= '0;
            trim         <= {8{5'b10000}};
            sel          <= 8'b0000_0001;
            ref_en       <= 1'b1;
            done         <= 1'b0;
        end else begin
            case (state)
                WAIT_SETTLE: begin
                    settle_count <= settle_count + 1'b1;
                    if (settle_count == SETTLE_LAST) begin
                        settle_count <= '0;
                        state        <= DISCARD;
                    end
                end

                // The discarded spike ends the period that straddles the code change and starts
                // the count, so the fourth spike after it closes exactly four whole periods.
                DISCARD: begin
                    quiet <= spike ? '0 : quiet + 1'b1;
                    if (spike) begin
                        cycles  <= '0;
                        periods <= 2'd0;
                        state   <= MEASURE;
                    end
                end

                MEASURE: begin
                    cycles <= cycles_next;
                    quiet  <= spike ? '0 : quiet + 1'b1;
                    if (spike)
                        periods <= periods + 2'd1;
                end

                default: ;
            endcase

            if (decide) begin
                trim[5 * pixel + bit_index] <= keep;
                quiet <= '0;

                if (bit_index != 3'd0) begin
                    trim[5 * pixel + bit_index - 1] <= 1'b1;
                    bit_index <= bit_index - 3'd1;
                    state     <= DISCARD;
                end else if (pixel != 3'd7) begin
                    pixel     <= pixel + 3'd1;
                    sel       <= sel << 1;
                    bit_index <= 3'd4;
                    state     <= WAIT_SETTLE;
                end else begin
                    sel    <= '0;
                    ref_en <= 1'b0;
                    done   <= 1'b1;
                    state  <= FINISHED;
                end
            end
        end

endmodule
