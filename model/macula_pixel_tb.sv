`timescale 1ns / 1ps

`include "macula_pixel_set.svh"

// Runs one model pixel, settled at +photo=NA, at codes 0, 16 and 31 and prints its steady period from
// the second spike to the third: "code C period_ns P". Its parameters come from +pixel=FILE in the
// order of macula_row_tb's lines, without the row and pixel numbers.
module macula_pixel_tb;

    logic       ack = 1'b0;
    logic       req_n;
    logic [4:0] code = 5'd16;

    macula_pixel_model pixel (.sel(1'b0), .ref_en(1'b0), .code(code), .ack(ack), .req_n(req_n));

    // receiver
    always @(negedge req_n)
        ack <= #20 1'b1;
    always @(posedge req_n)
        ack <= 1'b0;

    initial begin
        string path;
        int    file, chosen[3];
        real   values[42], photo, value, spikes[3];

        chosen = '{0, 16, 31};
        if (!$value$plusargs("pixel=%s", path) || !$value$plusargs("photo=%f", photo))
            $fatal(1, "needs +pixel=FILE +photo=NA");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);
        for (int i = 0; i < 42; i++) begin
            if ($fscanf(file, "%f", value) != 1)
                $fatal(1, "%s: %0d values, expected 42", path, i);
            values[i] = value;
        end
        $fclose(file);
        `MACULA_SET(pixel)
        pixel.i_photo_na = photo;
        pixel.i_pd_start_na = photo + pixel.i_dark_na;

        #10;
        foreach (chosen[c]) begin
            code = chosen[c];
            for (int s = 0; s < 3; s++) begin
                @(negedge req_n);
                spikes[s] = $realtime;
            end
            $display("code %0d period_ns %.4f", chosen[c], spikes[2] - spikes[1]);
        end
        $finish;
    end

endmodule
