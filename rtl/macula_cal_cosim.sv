`timescale 1ns / 1ps

// d_cosim order, msb first: inputs {clk, rst_n, target[11:0], req_n[7:0]}, outputs {done, ref_en, sel[7:0], trim[39:0]}
module macula_cal_cosim (
    input  logic [21:0] d_in,
    output logic [24:0] d_out_upper,
    output logic [24:0] d_out_lower
);

    // The vlnggen shim masks port bits with an int shift, which garbles every
    // bit above 31, so the 50 outputs leave as two 25-bit vectors in a row.
    macula_cal calibration (
        .clk    (d_in[21]),
        .rst_n  (d_in[20]),
        .target (d_in[19:8]),
        .req_n  (d_in[7:0]),
        .trim   ({d_out_upper[14:0], d_out_lower}),
        .sel    (d_out_upper[22:15]),
        .ref_en (d_out_upper[23]),
        .done   (d_out_upper[24])
    );

endmodule
