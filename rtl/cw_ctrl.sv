// cw_ctrl: conversion control of the cuewave channel.
//
// One clock, CCLK (250 MHz, the count clock).  A 10-bit Gray counter counts
// CCLK cycles from ramp release; 16 per-cell code registers take the Gray
// count at the first rising edge of their (synchronised) comparator; ADDR
// reads them, decoded to binary on the way out.
//
// Sequence (edges are CCLK rising edges):
//   S      CONV's rising edge seen (two synchroniser flops + edge detect):
//          MODE8 and TRIM taken into mode8_q/trim_q and held; BUSY high.
//   S+1    every cell preset to full scale (1023, or 255 with mode8_q).
//   S+1 .. S+1+WAKE   wake-up: BUSY is high, so the analog side has left its
//          recording mode (ramp line parked at VDD, comparators as followers)
//          and the ramp line and comparators settle at the reset level.
//   S+2+WAKE  ramp_rst falls: the ramp is released.  Call this edge E0; the
//          counter reads n between E(n) and E(n+1).
//   E2     comparators as they were at E0 (two flops behind) are sampled:
//          a cell already high is forced to code 0 and takes no later edge.
//   E3..   a cell whose synchronised comparator first reads 1 takes the
//          count; the last accepted write is at E(N) with count N-1.
//   E(N)   N = 1024 (256 with mode8_q): ramp_rst rises, BUSY falls; edges
//          after this change nothing until the next CONV.
//
// Synchroniser latency: a comparator that rises in count interval n (between
// E(n) and E(n+1)) reads n + 2.  The offset of 2 counts is fixed; the analog
// side removes it with its pedestal run.  A cell that never fires, or fires in
// the last two intervals, keeps full scale.
//
// RST_N: asynchronous assert (every register at its reset value at once:
// ramp_rst high, BUSY low, codes 0, D 0, trim_q 128, mode8_q 0), de-assert
// synchronised to CCLK by two flops.
//
// Read: D<9:0> = code of cell ADDR, binary, 8-bit codes zero-extended.  It is
// pipelined over five CCLK edges: ADDR taken, the code of each group of four
// cells, the cell's Gray code, its decode in two halves, D.  CCLK runs during
// the read; D is valid five cycles (20 ns) after ADDR settles.
//
// Every path between registers is shallow enough for 4 ns at ss 1.60 V -40 C:
// the Gray counter is a binary count with a registered Gray copy, counts 0, 1
// and N-1 are flags set a cycle ahead, each phase of the sequence is a flop of
// its own, the cells are preset a cycle after the start, and the read mux and
// the Gray-to-binary decode take two read stages each.
`timescale 1ns/1ps
module cw_ctrl #(
    parameter int WAKE = 128                    // wake-up counts before the release, 1 to 256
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

    // full scale as Gray codes; bin one count before the last
    localparam logic [9:0] G_FS10 = 10'b10_0000_0000;     // Gray of 1023
    localparam logic [9:0] G_FS8  = 10'b00_1000_0000;     // Gray of 255
    localparam logic [9:0] PRE10  = 10'd1023;             // bin when the count is 1022
    localparam logic [9:0] PRE8   = 10'd255;

    // ---- reset: asynchronous assert, synchronous de-assert ----
    logic [1:0] rst_sync;
    always_ff @(posedge CCLK or negedge RST_N)
        if (!RST_N) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    wire rst_n = rst_sync[1];

    // ---- CONV: two synchroniser flops, then a rising-edge detect ----
    logic [2:0] conv_s;
    always_ff @(posedge CCLK or negedge rst_n)
        if (!rst_n) conv_s <= 3'b000;
        else        conv_s <= {conv_s[1:0], CONV};
    wire conv_rise = conv_s[1] & ~conv_s[2];

    // ---- comparators: two synchroniser flops each ----
    logic [15:0] comp_s1, comp_s2;
    always_ff @(posedge CCLK or negedge rst_n)
        if (!rst_n) begin
            comp_s1 <= '0;
            comp_s2 <= '0;
        end else begin
            comp_s1 <= comp;
            comp_s2 <= comp_s1;
        end

    // ---- Gray counter: a binary count and its Gray code, both registered ----
    // bin runs one ahead of the count (bin = count + 1) and gray is registered
    // from it, so gray = Gray(count) is one XOR behind a flop.  bin counts in
    // two 5-bit halves: the upper half steps on a flag registered one cycle
    // ahead (lower half about to read 31), so no carry crosses 10 bits.
    logic [9:0] bin, gray;
    logic       lo_full;                        // bin[4:0] is 31
    function automatic logic [4:0] inc5(input logic [4:0] v);
        logic c;                                // every lower bit is 1
        c = 1'b1;
        for (int i = 0; i < 5; i++) begin
            inc5[i] = v[i] ^ c;
            c       = c & v[i];
        end
    endfunction
    wire  [9:0] bin_inc  = {lo_full ? inc5(bin[9:5]) : bin[9:5], inc5(bin[4:0])};
    wire        lo_full_nxt = (bin[4:0] == 5'd30);
    wire  [9:0] gray_nxt = bin ^ (bin >> 1);

    // ---- sequencer: one flop per phase, each with a gate or two in front ----
    //   idle = !BUSY;  arm1: S .. S+1 (preset at S+1);  waking: S+1 ..
    //   S+1+WAKE;  arm2: the cycle before E0 = S+2+WAKE;  run: E0 .. E(N).
    logic       arm1, arm2; // the first ARM cycle and the one before release
    logic       waking;
    logic [3:0] wake_lo, wake_hi;   // wake-up count, in two halves
    logic       wake_carry; // wake_lo is 15: the high half steps next
    logic       wake_last;  // the wake-up's last cycle, count WAKE - 1
    logic       run;        // counting
    logic       at0, at1;   // count is 0, count is 1
    logic       at_last;    // count is N-1
    logic       acc;        // counts 1 .. N-1: cells take edges
    logic [9:0] wval;       // what a cell takes now: 0 at count 1, else gray
    wire        start  = !BUSY && conv_rise;
    wire        stop   = run && at_last;        // E(N)
    wire        step   = run || arm2;           // counter registers move
    wire  [9:0] pre    = mode8_q ? PRE8 : PRE10;
    wire        preset = arm1;                  // S+1: preset the cells

    always_ff @(posedge CCLK or negedge rst_n)
        if (!rst_n) begin
            BUSY     <= 1'b0;
            arm1     <= 1'b0;
            arm2     <= 1'b0;
            waking   <= 1'b0;
            wake_lo  <= '0;
            wake_hi  <= '0;
            wake_carry <= 1'b0;
            wake_last  <= 1'b0;
            run      <= 1'b0;
            ramp_rst <= 1'b1;
            mode8_q  <= 1'b0;
            trim_q   <= 8'd128;
        end else begin
            arm1 <= start;
            // the wake-up counts up with its carry and its end flagged a cycle
            // ahead, to keep an 8-bit carry chain off the 4 ns path
            arm2 <= waking && wake_last;
            if (arm1) begin
                waking     <= 1'b1;
                wake_lo    <= '0;
                wake_hi    <= '0;
                wake_carry <= 1'b0;
                wake_last  <= (WAKE == 1);
            end else if (waking) begin
                wake_lo    <= wake_lo + 4'd1;
                if (wake_carry) wake_hi <= wake_hi + 4'd1;
                wake_carry <= (wake_lo == 4'd14);
                wake_last  <= ({wake_hi, wake_lo} == 8'(WAKE - 2));
                if (wake_last) waking <= 1'b0;
            end
            if (start) begin
                BUSY    <= 1'b1;
                mode8_q <= MODE8;
                trim_q  <= TRIM;
            end
            if (arm2) begin                     // E0: release the ramp
                run      <= 1'b1;
                ramp_rst <= 1'b0;
            end
            if (stop) begin                     // end of the last count
                run      <= 1'b0;
                ramp_rst <= 1'b1;
                BUSY     <= 1'b0;
            end
        end

    // counter registers: loaded at release, stepped while running
    always_ff @(posedge CCLK or negedge rst_n)
        if (!rst_n) begin
            bin     <= '0;
            lo_full <= 1'b0;
            gray    <= '0;
            at0     <= 1'b0;
            at1     <= 1'b0;
            at_last <= 1'b0;
            acc     <= 1'b0;
            wval    <= '0;
        end else if (step) begin
            bin     <= arm2 ? 10'd1 : bin_inc;
            lo_full <= !arm2 && lo_full_nxt;
            gray    <= arm2 ? 10'd0 : gray_nxt;
            at0     <= arm2;
            at1     <= at0 && !arm2;
            at_last <= !arm2 && (bin == pre);
            acc     <= at0 || (acc && !stop);
            wval    <= (arm2 || at0) ? 10'd0 : gray_nxt;
        end

    // ---- per-cell code registers (Gray) ----
    logic [15:0][9:0] code;
    logic [15:0]      done;     // cell has its code; takes no later edge

    for (genvar k = 0; k < 16; k++) begin : g_cell
        always_ff @(posedge CCLK or negedge rst_n)
            if (!rst_n) begin
                code[k] <= '0;
                done[k] <= 1'b1;
            end else if (preset) begin
                code[k] <= mode8_q ? G_FS8 : G_FS10; // preset to full scale
                done[k] <= 1'b0;
            end else if (acc && !done[k] && comp_s2[k]) begin
                // count 1: comp_s2 holds the comparator as at release (E0):
                // already high reads 0 (wval).  Later counts: the first
                // rising edge takes the Gray count (wval = gray).
                code[k] <= wval;
                done[k] <= 1'b1;
            end
    end

    // ---- read: ADDR -> one-hot select -> Gray code -> binary D ----
    // Five stages: select; the code of each group of 4 cells; the cell's code;
    // parities of its two halves (bit i of the binary value is the parity of
    // gray[9:i]); D.
    logic [15:0]      sel;
    logic [3:0][9:0]  part;     // part[g]: the selected code among cells 4g..4g+3, or 0
    logic [9:0]       dg;
    logic [9:5]       ph;       // ph[i] = parity of dg[9:i]
    logic [4:0]       pl;       // pl[i] = parity of dg[4:i]
    logic [3:0][9:0]  part_d;
    always_comb
        for (int g = 0; g < 4; g++) begin
            part_d[g] = '0;
            for (int j = 0; j < 4; j++)
                part_d[g] = part_d[g] | (code[4*g + j] & {10{sel[4*g + j]}});
        end
    wire [9:5] ph_d;
    wire [4:0] pl_d;
    for (genvar i = 5; i < 10; i++) begin : g_ph
        assign ph_d[i] = ^dg[9:i];
    end
    for (genvar i = 0; i < 5; i++) begin : g_pl
        assign pl_d[i] = ^dg[4:i];
    end

    always_ff @(posedge CCLK or negedge rst_n)
        if (!rst_n) begin
            sel  <= '0;                         // no cell: D reads 0
            part <= '0;
            dg   <= '0;
            ph   <= '0;
            pl   <= '0;
            D    <= '0;
        end else begin
            sel  <= 16'd1 << ADDR;
            part <= part_d;
            dg   <= part[0] | part[1] | part[2] | part[3];
            ph   <= ph_d;
            pl   <= pl_d;
            D    <= {ph, pl ^ {5{ph[5]}}};
        end

endmodule
