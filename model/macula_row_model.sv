`timescale 1ns / 1ps

module macula_row_model #(
    parameter int SETTLE = 1300  // macula_cal's own
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [11:0] target,
    output logic [39:0] trim,
    output logic [7:0]  sel,
    output logic        ref_en,
    output logic        done,
    output logic [7:0]  req_n
);

    logic [7:0] ack;

    macula_cal #(.SETTLE(SETTLE)) calibration (
        .clk    (clk),
        .rst_n  (rst_n),
        .target (target),
        .req_n  (req_n),
        .trim   (trim),
        .sel    (sel),
        .ref_en (ref_en),
        .done   (done)
    );

    macula_pixel_model pixel0 (.sel(sel[0]), .ref_en(ref_en), .code(trim[4:0]),   .ack(ack[0]), .req_n(req_n[0]));
    macula_pixel_model pixel1 (.sel(sel[1]), .ref_en(ref_en), .code(trim[9:5]),   .ack(ack[1]), .req_n(req_n[1]));
    macula_pixel_model pixel2 (.sel(sel[2]), .ref_en(ref_en), .code(trim[14:10]), .ack(ack[2]), .req_n(req_n[2]));
    macula_pixel_model pixel3 (.sel(sel[3]), .ref_en(ref_en), .code(trim[19:15]), .ack(ack[3]), .req_n(req_n[3]));
    macula_pixel_model pixel4 (.sel(sel[4]), .ref_en(ref_en), .code(trim[24:20]), .ack(ack[4]), .req_n(req_n[4]));
    macula_pixel_model pixel5 (.sel(sel[5]), .ref_en(ref_en), .code(trim[29:25]), .ack(ack[5]), .req_n(req_n[5]));
    macula_pixel_model pixel6 (.sel(sel[6]), .ref_en(ref_en), .code(trim[34:30]), .ack(ack[6]), .req_n(req_n[6]));
    macula_pixel_model pixel7 (.sel(sel[7]), .ref_en(ref_en), .code(trim[39:35]), .ack(ack[7]), .req_n(req_n[7]));

    // receivers, acknowledge 20 ns after each request
    for (genvar i = 0; i < 8; i++) begin : receiver
        initial ack[i] = 1'b0;

        always @(negedge req_n[i])
            ack[i] <= #20 1'b1;

        always @(posedge req_n[i])
            ack[i] <= 1'b0;
    end

endmodule
