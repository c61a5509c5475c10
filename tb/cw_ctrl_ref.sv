// cw_ctrl_ref: reference model of the conversion control, for the bench.
//
// Written from the specification of cw_ctrl, in edges and integers: no Gray
// code, no synchroniser flops, no state encoding.  It gives every output of
// cw_ctrl at every CCLK edge, so the bench can compare the two each cycle.
//
//   reset     RST_N low: at once ramp_rst 1, BUSY 0, trim_q 128, mode8_q 0,
//             codes 0.  The first two CCLK edges after RST_N rises do nothing.
//   start     CONV is seen at edge e (first edge that samples it high) after
//             having been low at edge e-1, while idle: at edge e+2 ("S")
//             mode8_q/trim_q take MODE8/TRIM and BUSY rises; at S+1 the codes
//             go to full scale FS.  S is phase 0; phase counts edges from S.
//   wake-up   phases 1 .. WAKE + 1: BUSY high, ramp_rst still high.
//   release   phase WAKE + 2 (edge E0): ramp_rst falls.  Edge E(m) is phase
//             m + W2, W2 = WAKE + 2.
//   capture   the comparator of a cell as sampled at E(m), m = 0 .. N-2: the
//             first m at which it is high is the cell's edge f.  f = 0 (high
//             at release) reads 0, else f + 1.  The code appears at E(f+2)
//             (phase f + W2 + 2).  A cell first high at E(N-1) or later, or never,
//             keeps FS.
//   end       phase N + W2 (edge E(N)): ramp_rst rises, BUSY falls; nothing
//             changes until the next start.  N = 1024, FS = 1023 (MODE8: 256, 255).
//   read      ADDR is taken at an edge; the code that cell holds before the
//             next edge reaches D three edges after that (reset: D 0).
`timescale 1ns/1ps
module cw_ctrl_ref #(
    parameter int WAKE = 128
) (
    input  logic        CCLK,
    input  logic        RST_N,
    input  logic        CONV,
    input  logic        MODE8,
    input  logic [7:0]  TRIM,
    input  logic [15:0] comp,
    input  logic [3:0]  ADDR,
    output logic        ramp_rst,
    output logic        mode8_q,
    output logic [7:0]  trim_q,
    output logic        BUSY,
    output logic [9:0]  D
);
    localparam int W2 = WAKE + 2;   // phase of the release edge E0
    int  after_reset;        // edges since RST_N rose (saturates at 3)
    bit  conv_prev;          // CONV at the previous active edge
    int  seen_at;            // edges since CONV was first seen high (-1: none pending)
    bit  running;            // between S and E(N)
    int  phase;              // edges since S
    int  n_counts, fs;
    int  first_m [16];       // first sample index high, -1 none
    int  code    [16];
    bit  idle;
    int  addr_q, rd_q, rd_q2, rd_q3;

    task automatic do_reset();
        after_reset = 0;
        conv_prev   = 0;
        seen_at     = -1;
        running     = 0;
        phase       = 0;
        ramp_rst    = 1;
        BUSY        = 0;
        trim_q      = 8'd128;
        mode8_q     = 0;
        D           = '0;
        addr_q      = 0;
        rd_q        = 0;
        rd_q2       = 0;
        rd_q3       = 0;
        for (int k = 0; k < 16; k++) begin
            code[k]    = 0;
            first_m[k] = -1;
        end
    endtask

    always @(posedge CCLK or negedge RST_N) begin
        if (!RST_N) begin
            do_reset();
        end else if (after_reset < 2) begin
            after_reset++;
        end else begin
            idle = !running;                   // state before this edge
            // read: five edges from ADDR to D
            D      = 10'(rd_q3);
            rd_q3  = rd_q2;
            rd_q2  = rd_q;
            rd_q   = code[addr_q];
            addr_q = ADDR;
            // edge at phase `phase` of a running conversion
            if (running) begin
                phase++;
                if (phase == 1)                                     // S+1: preset
                    for (int k = 0; k < 16; k++) code[k] = fs;
                if (phase == W2) ramp_rst = 0;                      // E0
                for (int k = 0; k < 16; k++) begin
                    // write the code two edges after the comparator was seen
                    if (first_m[k] >= 0 && phase == first_m[k] + W2 + 2)
                        code[k] = (first_m[k] == 0) ? 0 : first_m[k] + 1;
                    // sample at E(m), m = phase - W2, for m = 0 .. N-2
                    if (first_m[k] < 0 && phase >= W2 && phase - W2 <= n_counts - 2 && comp[k])
                        first_m[k] = phase - W2;
                end
                if (phase == n_counts + W2) begin                  // E(N)
                    ramp_rst = 1;
                    BUSY     = 0;
                    running  = 0;
                end
            end
            // CONV's rising edge: seen at edge e, start at edge e + 2 if idle then
            if (seen_at >= 0) seen_at++;
            if (seen_at == 2) begin
                if (idle) begin
                    running  = 1;
                    phase    = 0;
                    BUSY     = 1;
                    mode8_q  = MODE8;
                    trim_q   = TRIM;
                    n_counts = MODE8 ? 256 : 1024;
                    fs       = n_counts - 1;
                    for (int k = 0; k < 16; k++) first_m[k] = -1;
                end
                seen_at = -1;
            end
            if (CONV && !conv_prev) seen_at = 0;
            conv_prev = CONV;
        end
    end


    initial do_reset();
endmodule
