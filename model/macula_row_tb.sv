`timescale 1ns / 1ps

// Calibrates ROWS model rows side by side against +target=COUNT. Each row takes its pixels from the
// file named by +pixels=FILE, one line a pixel:
//   row pixel, then the 42 values of macula_pixel_set.svh
// and prints one line a row when it is done, or when the run ends first:
//   row R done_ns T codes C0 .. C7 trimmed P0 .. P7 mid P0 .. P7 reference P0 .. P7 reference_mid P0 .. P7
// with the settled periods in ns at 1 nA at the final code and at code 16, and on the reference at the
// final code and at code 16. T is -1 for a row that has not finished after 5 ms.
`include "macula_pixel_set.svh"

module macula_row_tb #(
    parameter int ROWS = 200
);

    localparam real CLOCK_NS = 100.0;
    localparam real LIMIT_NS = 5000000.0;
    localparam real LIGHT_NA = 1.0;

    logic clk = 1'b0;
    logic rst_n = 1'b1;

    always #(CLOCK_NS / 2) clk = ~clk;

    // reset with an edge, held as long as a selection waits, as the integration rule asks
    real reset_ns;

    initial begin
        reset_ns = rows[0].row.calibration.SETTLE * CLOCK_NS;
        #10 rst_n = 1'b0;
        #(reset_ns) rst_n = 1'b1;
    end

    int finished = 0;
    int target;

    initial
        if (!$value$plusargs("target=%d", target))
            $fatal(1, "no +target=COUNT");

    // pixel table, read once
    real  table_values[ROWS * 8 * 42];
    event loaded;

    initial begin
        string path;
        int    file, row_index, pixel, count;
        real   value;
        bit    seen[ROWS * 8];

        if (!$value$plusargs("pixels=%s", path))
            $fatal(1, "no +pixels=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);
        count = 0;
        while ($fscanf(file, "%d %d", row_index, pixel) == 2) begin
            if (row_index < 0 || row_index >= ROWS || pixel < 0 || pixel > 7 || seen[row_index * 8 + pixel])
                $fatal(1, "%s: row %0d pixel %0d out of place", path, row_index, pixel);
            seen[row_index * 8 + pixel] = 1'b1;
            for (int i = 0; i < 42; i++) begin
                if ($fscanf(file, "%f", value) != 1)
                    $fatal(1, "%s: short line for row %0d pixel %0d", path, row_index, pixel);
                table_values[(row_index * 8 + pixel) * 42 + i] = value;
            end
            count++;
        end
        $fclose(file);
        if (count != ROWS * 8)
            $fatal(1, "%s: %0d pixels for %0d rows", path, count, ROWS);
        -> loaded;
    end

    for (genvar r = 0; r < ROWS; r++) begin : rows
        logic [39:0] trim;
        logic [7:0]  sel;
        logic [7:0]  req_n;
        logic        ref_en;
        logic        done;

        macula_row_model row (
            .clk    (clk),
            .rst_n  (rst_n),
            .target (12'(target)),
            .trim   (trim),
            .sel    (sel),
            .ref_en (ref_en),
            .done   (done),
            .req_n  (req_n)
        );

        // parameters
        initial begin
            real values[42];
            @(loaded);
            for (int p = 0; p < 8; p++) begin
                for (int i = 0; i < 42; i++)
                    values[i] = table_values[(r * 8 + p) * 42 + i];
                case (p)
                    0: `MACULA_SET(row.pixel0)
                    1: `MACULA_SET(row.pixel1)
                    2: `MACULA_SET(row.pixel2)
                    3: `MACULA_SET(row.pixel3)
                    4: `MACULA_SET(row.pixel4)
                    5: `MACULA_SET(row.pixel5)
                    6: `MACULA_SET(row.pixel6)
                    default: `MACULA_SET(row.pixel7)
                endcase
            end
        end

        // settled periods of the eight pixels at 1 nA or on the reference, at the final code or at 16
        function automatic string periods(bit on_reference, bit at_middle);
            string line;
            real   value;
            int    code;
            line = "";
            for (int p = 0; p < 8; p++) begin
                code = at_middle ? 16 : trim[5 * p +: 5];
                case (p)
                    0: value = row.pixel0.period_ns(row.pixel0.i_dark_na + (on_reference ? row.pixel0.i_ref_na : LIGHT_NA), code);
                    1: value = row.pixel1.period_ns(row.pixel1.i_dark_na + (on_reference ? row.pixel1.i_ref_na : LIGHT_NA), code);
                    2: value = row.pixel2.period_ns(row.pixel2.i_dark_na + (on_reference ? row.pixel2.i_ref_na : LIGHT_NA), code);
                    3: value = row.pixel3.period_ns(row.pixel3.i_dark_na + (on_reference ? row.pixel3.i_ref_na : LIGHT_NA), code);
                    4: value = row.pixel4.period_ns(row.pixel4.i_dark_na + (on_reference ? row.pixel4.i_ref_na : LIGHT_NA), code);
                    5: value = row.pixel5.period_ns(row.pixel5.i_dark_na + (on_reference ? row.pixel5.i_ref_na : LIGHT_NA), code);
                    6: value = row.pixel6.period_ns(row.pixel6.i_dark_na + (on_reference ? row.pixel6.i_ref_na : LIGHT_NA), code);
                    default: value = row.pixel7.period_ns(row.pixel7.i_dark_na + (on_reference ? row.pixel7.i_ref_na : LIGHT_NA), code);
                endcase
                line = {line, $sformatf(" %.6f", value)};
            end
            return line;
        endfunction

        // result
        initial begin
            string codes;
            wait (rst_n === 1'b0);
            wait (rst_n === 1'b1);
            fork
                wait (done === 1'b1);
                #(LIMIT_NS);
            join_any
            codes = "";
            for (int p = 0; p < 8; p++)
                codes = {codes, $sformatf(" %0d", trim[5 * p +: 5])};
            $display("row %0d done_ns %.1f codes%s trimmed%s mid%s reference%s reference_mid%s", r,
                     done === 1'b1 ? $realtime - reset_ns - 10.0 : -1.0, codes, periods(0, 0), periods(0, 1),
                     periods(1, 0), periods(1, 1));
            finished++;
        end
    end

    initial begin
        wait (finished == ROWS);
        $finish;
    end

endmodule
