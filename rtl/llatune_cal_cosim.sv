`timescale 1ns/1ps
// llatune_cal_cosim: llatune_cal with one input vector and one output vector,
// the port shape that ngspice's d_cosim expects (simulation = "ivlng").
// ivlng maps a port big-endian: the first node of the instance's input list
// drives din[12], the first node of its output list is dout[20].
//   din  = {clk, rst_n, cmp, d[9:0]}
//   dout = {done, cmpclk, arst, nullen, cal, trim[5:0], ld[9:0]}
// so an XSPICE instance reads
//   a1 [clk rst_n cmp d9 .. d0] [done cmpclk arst nullen cal trim5 .. trim0 ld9 .. ld0] model

module llatune_cal_cosim (
    input  wire [12:0] din,
    output wire [20:0] dout
);

    wire [9:0] ld;
    wire [5:0] trim;
    wire       cal, nullen, cmpclk, arst, done;

    llatune_cal u_cal (
        .clk    (din[12]),
        .rst_n  (din[11]),
        .cmp    (din[10]),
        .d      (din[9:0]),
        .ld     (ld),
        .trim   (trim),
        .cal    (cal),
        .nullen (nullen),
        .cmpclk (cmpclk),
        .arst   (arst),
        .done   (done)
    );

    assign dout = {done, cmpclk, arst, nullen, cal, trim, ld};

endmodule
