// cw_ctrl_cosim: cw_ctrl packed into one input vector and one output vector
// for ngspice's d_cosim (simulation="ivlng").  d_cosim maps the instance's
// node lists big-endian: the FIRST node of each list is the vector's MSB.
//   din  = {ADDR[3:0], comp[15:0], TRIM[7:0], MODE8, CONV, RST_N, CCLK}  din[0]  = CCLK
//   dout = {D[9:0], BUSY, trim_q[7:0], mode8_q, ramp_rst}                 dout[0] = ramp_rst
// Time unit 1 ps: d_cosim advances Icarus in whole time units, so a coarser
// unit would move comparator edges onto a grid.
`timescale 1ps/1ps
module cw_ctrl_cosim (
    input  wire [31:0] din,
    output wire [20:0] dout
);
    cw_ctrl u_ctrl (
        .CCLK     (din[0]),
        .RST_N    (din[1]),
        .CONV     (din[2]),
        .MODE8    (din[3]),
        .TRIM     (din[11:4]),
        .comp     (din[27:12]),
        .ADDR     (din[31:28]),
        .ramp_rst (dout[0]),
        .mode8_q  (dout[1]),
        .trim_q   (dout[9:2]),
        .BUSY     (dout[10]),
        .D        (dout[20:11])
    );
endmodule
