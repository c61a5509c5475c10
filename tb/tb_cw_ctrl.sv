// tb_cw_ctrl: self-checking bench of cw_ctrl.
//
// Three kinds of check, each counted:
//   - scoreboard: at every falling CCLK edge every output of cw_ctrl equals the
//     reference model's (tb/cw_ctrl_ref.sv) and holds no X or Z; the d_cosim
//     wrapper (rtl/cw_ctrl_cosim.sv), fed the same signals, gives the same bits;
//   - directed: codes read through ADDR equal the numbers the case's times set
//     (an edge in count interval n after the release edge E0 reads n + 2);
//   - X watch: any X or Z on any output of cw_ctrl at any time after 0.
// Stimulus changes at mid-cycle (comparators at any time but never on a CCLK
// edge), so the model and the design sample the same values.
// Per-case results go to stderr as "case NAME: checks C failures F".
// The last line, on stdout, is "TB_DONE failures N".
// ($isunknown is given the packed wire o: Icarus 13 reports a concatenation
// argument as unknown.)
// Plusargs: +seed=N (random cases; default 1), +nrand=N (default 24).
`timescale 1ns/1ps
module tb_cw_ctrl;
    localparam real T   = 4.0;    // CCLK period, ns (250 MHz)
    localparam real T0  = 2.0;    // first rising edge; edges at T0 + k*T
    localparam int  WAKE = 128;   // the design's wake-up counts (checked against dut.WAKE)

    logic        CCLK = 0, RST_N, CONV, MODE8;
    logic [7:0]  TRIM;
    logic [15:0] comp;
    logic [3:0]  ADDR;

    wire        ramp_rst, mode8_q, BUSY;
    wire [7:0]  trim_q;
    wire [9:0]  D;
    wire        r_ramp_rst, r_mode8_q, r_BUSY;
    wire [7:0]  r_trim_q;
    wire [9:0]  r_D;
    wire [20:0] dout;

    cw_ctrl dut (.CCLK, .RST_N, .CONV, .MODE8, .TRIM, .comp, .ADDR,
                 .ramp_rst, .mode8_q, .trim_q, .BUSY, .D);
    cw_ctrl_ref #(.WAKE(WAKE)) ref_model (.CCLK, .RST_N, .CONV, .MODE8, .TRIM, .comp, .ADDR,
                 .ramp_rst(r_ramp_rst), .mode8_q(r_mode8_q), .trim_q(r_trim_q),
                 .BUSY(r_BUSY), .D(r_D));
    cw_ctrl_cosim wrap (.din({ADDR, comp, TRIM, MODE8, CONV, RST_N, CCLK}), .dout(dout));

    always #(T/2) CCLK = ~CCLK;

    // ---------------- bookkeeping ----------------
    int checks = 0, fails = 0, case_checks, case_fails, logged = 0;
    string cname = "none";

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            fails++;
            if (logged < 40) begin
                $display("FAIL [%s] t=%0.3f ns: %s", cname, $realtime, what);
                logged++;
            end
        end
    endtask

    task automatic begin_case(input string name);
        cname = name;
        case_checks = checks;
        case_fails = fails;
    endtask

    task automatic end_case();
        $fdisplay(32'h8000_0002, "case %s: checks %0d failures %0d", cname,
                  checks - case_checks, fails - case_fails);
        $display("case %s: checks %0d failures %0d", cname,
                 checks - case_checks, fails - case_fails);
    endtask

    // scoreboard at every falling edge
    bit sb_on = 0;
    wire [20:0] o = {D, BUSY, trim_q, mode8_q, ramp_rst};
    wire [20:0] r = {r_D, r_BUSY, r_trim_q, r_mode8_q, r_ramp_rst};
    always @(negedge CCLK) if (sb_on) begin
        check(!$isunknown(o), $sformatf("X/Z on an output: %b", o));
        check(o === r, $sformatf("design %b model %b (D BUSY trim_q mode8_q ramp_rst)", o, r));
        check(dout === o, $sformatf("cosim wrapper %b design %b", dout, o));
    end

    // X watch: any change of an output to X/Z after time 0
    always @(ramp_rst or mode8_q or trim_q or BUSY or D)
        if ($realtime > 0.0)
            #0 if ($isunknown(o))
                check(0, $sformatf("X/Z on an output (watch): %b", o));

    // ---------------- timing helpers ----------------
    // wait to the middle of the next low phase (just after a falling edge)
    task automatic to_mid();
        @(negedge CCLK);
        #0.5;
    endtask

    task automatic cycles(input int n);
        repeat (n) @(negedge CCLK);
        #0.5;
    endtask

    // first rising edge strictly after time t
    function automatic real next_edge(input real t);
        int k;
        k = $rtoi((t - T0) / T) + 1;
        if (T0 + (k - 1) * T > t) k = k - 1;
        return T0 + k * T;
    endfunction

    // move a random time off a rising CCLK edge by 1 ps (no race with the flops)
    function automatic real off_edge(input real t);
        longint tp;
        tp = longint'(t * 1000.0 + 0.5);
        if ((tp - longint'(T0 * 1000.0)) % longint'(T * 1000.0) == 0) tp++;
        return tp / 1000.0;
    endfunction

    // comparator drivers: timed events in a ring of slots, each slot one
    // process (Icarus shares automatic variables between fork/join_none
    // children of one task); a generation number cancels an earlier case's.
    localparam int NSLOT = 512;
    int  gen = 0, next_slot = 0;
    real slot_t [NSLOT];
    int  slot_k [NSLOT], slot_g [NSLOT];
    bit  slot_v [NSLOT];
    bit  [NSLOT-1:0] slot_trig = '0;
    for (genvar i = 0; i < NSLOT; i++) begin : g_slot
        always @(slot_trig[i]) begin
            if (slot_t[i] > $realtime) #(slot_t[i] - $realtime);
            if (slot_g[i] == gen) comp[slot_k[i]] = slot_v[i];
        end
    end
    task automatic sched(input int k, input real t, input bit v);
        slot_t[next_slot] = t;
        slot_k[next_slot] = k;
        slot_v[next_slot] = v;
        slot_g[next_slot] = gen;
        slot_trig[next_slot] = ~slot_trig[next_slot];
        next_slot = (next_slot + 1) % NSLOT;
    endtask
    task automatic rise_at(input int k, input real t);
        sched(k, t, 1'b1);
    endtask
    task automatic pulse_at(input int k, input real t, input real w);
        sched(k, t, 1'b1);
        sched(k, t + w, 1'b0);
    endtask
    task automatic comps_low();
        gen++;
        comp = '0;
    endtask

    // start a conversion at mid-cycle; returns the release edge E0 (ns)
    real tE0;
    task automatic convert(input bit m8, input logic [7:0] tr);
        to_mid();
        MODE8 = m8;
        TRIM  = tr;
        CONV  = 1;
        // seen at the next edge e; S = e + 2 edges; E0 = S + WAKE + 2 edges
        tE0 = next_edge($realtime) + (WAKE + 4) * T;
        cycles(3);
        CONV = 0;
    endtask

    // time of an edge placed in the middle of count interval n (reads n + 2)
    function automatic real t_code(input int c);
        return tE0 + (c - 1.5) * T;
    endfunction

    task automatic wait_done();
        // a 10-bit conversion ends at E0 + 1024 T; 8-bit at E0 + 256 T
        wait (BUSY === 1'b0);
        to_mid();
    endtask

    int exp_code [16];
    task automatic read_expect();   // against exp_code[]
        for (int a = 0; a < 16; a++) begin
            ADDR = a[3:0];
            cycles(5);                  // ADDR taken at one edge, D four edges later
            check(D === exp_code[a][9:0],
                  $sformatf("cell %0d reads %0d, expected %0d", a, D, exp_code[a]));
        end
    endtask

    task automatic do_reset();
        to_mid();
        RST_N = 0;
        cycles(2);
        RST_N = 1;
        cycles(4);
    endtask

    // ---------------- cases ----------------
    bit m8, rst;
    int n, kind;
    real t;
    int seed = 1, nrand = 24;

    initial begin
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("nrand=%d", nrand));
        CONV = 0; MODE8 = 0; TRIM = 8'd0; comp = '0; ADDR = 4'd0;
        RST_N = 1'bx;
        #0.2 RST_N = 0;     // low before the first CCLK edge (2 ns)

        // --- reset: outputs defined before the first CCLK edge and after ---
        begin_case("reset_no_x");
        #1.0;   // before the first rising edge (2 ns)
        check(!$isunknown(o), "X/Z before the first CCLK edge");
        check(ramp_rst === 1 && BUSY === 0 && trim_q === 8'd128 && mode8_q === 0 && D === 10'd0,
              $sformatf("reset values: ramp_rst %b BUSY %b trim_q %0d mode8_q %b D %0d",
                        ramp_rst, BUSY, trim_q, mode8_q, D));
        sb_on = 1;
        cycles(3);
        for (int a = 0; a < 16; a++) begin
            ADDR = a[3:0];
            #0.5 check(!$isunknown(D) && D === 10'd0, "code after reset");
        end
        RST_N = 1;
        cycles(4);
        end_case();

        // --- 10-bit: every kind of edge, codes set by the times ---
        begin_case("convert10_codes");
        comps_low();
        comp[0] = 1;                    // high before CONV: 0
        convert(0, 8'd181);
        // cell 1 never fires: 1023
        rise_at(2,  t_code(2));         // first count interval: 2
        rise_at(3,  t_code(3));
        rise_at(4,  t_code(17));
        rise_at(5,  t_code(100));
        rise_at(6,  t_code(511));
        rise_at(7,  t_code(512));
        rise_at(8,  t_code(1000));
        rise_at(9,  t_code(1022));      // last code below full scale
        rise_at(10, t_code(1023));      // last accepted edge: 1023
        rise_at(11, t_code(1024));      // interval 1022: not accepted, 1023
        rise_at(12, t_code(1025));      // last interval: 1023
        rise_at(13, tE0 - 0.5 * T);     // just before release: high at E0, 0
        rise_at(14, tE0 + 0.3);         // just after release: 2
        rise_at(15, tE0 + 1030 * T);    // after the conversion: 1023
        wait_done();
        exp_code = '{0, 1023, 2, 3, 17, 100, 511, 512, 1000, 1022, 1023, 1023, 1023, 0, 2, 1023};
        read_expect();
        check(trim_q === 8'd181 && mode8_q === 0, "trim_q/mode8_q taken at CONV");
        end_case();

        // --- 8-bit: full scale 255, 256 counts ---
        begin_case("convert8_codes");
        comps_low();
        comp[5] = 1;
        convert(1, 8'd199);
        rise_at(0, t_code(2));
        rise_at(1, t_code(100));
        rise_at(2, t_code(254));
        rise_at(3, t_code(255));        // last accepted: 255
        rise_at(4, t_code(256));        // not accepted: 255
        rise_at(6, tE0 + 300 * T);      // after: 255
        rise_at(7, t_code(3));
        for (int k = 8; k < 16; k++) rise_at(k, t_code(10 + 20 * k));
        wait_done();
        exp_code = '{2, 100, 254, 255, 255, 0, 255, 3, 170, 190, 210, 230, 250, 255, 255, 255};
        read_expect();
        check(trim_q === 8'd199 && mode8_q === 1, "trim_q/mode8_q taken at CONV (8-bit)");
        end_case();

        // --- ramp timing: wake-up with BUSY high, release WAKE + 2 cycles after S,
        // 1024 counts ---
        begin_case("ramp_timing");
        check(dut.WAKE == WAKE, $sformatf("the design's wake-up is %0d counts, the bench's %0d",
                                         dut.WAKE, WAKE));
        comps_low();
        convert(0, 8'd80);
        #(tE0 - (WAKE - 1) * T - $realtime);
        check(BUSY === 1 && ramp_rst === 1, "wake-up starts: BUSY high, ramp held in reset");
        #(tE0 - 0.5 * T - $realtime);
        check(BUSY === 1 && ramp_rst === 1, "wake-up ends: BUSY high, ramp held in reset");
        wait (ramp_rst === 1'b0);
        check($realtime >= tE0 && $realtime < tE0 + 1.0,
              $sformatf("ramp released at %0.3f ns, expected just after %0.3f", $realtime, tE0));
        wait (ramp_rst === 1'b1);
        check($realtime >= tE0 + 1024 * T && $realtime < tE0 + 1024 * T + 1.0,
              $sformatf("ramp_rst rose at %0.3f ns, expected just after %0.3f", $realtime, tE0 + 1024 * T));
        check(BUSY === 0, "BUSY falls with ramp_rst");
        to_mid();
        end_case();

        // --- MODE8 and TRIM toggled mid-conversion: no effect ---
        begin_case("mode_trim_mid");
        comps_low();
        convert(0, 8'd133);
        for (int k = 0; k < 16; k++) rise_at(k, t_code(60 * k + 7));
        cycles(100);
        MODE8 = 1; TRIM = 8'd200;
        cycles(300);                    // past the 8-bit end: must still run
        check(BUSY === 1 && ramp_rst === 0 && mode8_q === 0 && trim_q === 8'd133,
              "MODE8/TRIM change mid-conversion changed the conversion");
        MODE8 = 0; TRIM = 8'd0;
        wait_done();
        for (int k = 0; k < 16; k++) exp_code[k] = 60 * k + 7;
        read_expect();
        // and the other way: 8-bit, MODE8 low mid-conversion
        comps_low();
        convert(1, 8'd202);
        for (int k = 0; k < 16; k++) rise_at(k, t_code(15 * k + 4));
        cycles(50);
        MODE8 = 0; TRIM = 8'd1;
        wait_done();
        check($realtime < tE0 + 260 * T, "8-bit conversion ran past 256 counts");
        for (int k = 0; k < 16; k++) exp_code[k] = 15 * k + 4;
        read_expect();
        check(mode8_q === 1 && trim_q === 8'd202, "mode8_q/trim_q held (8-bit)");
        end_case();

        // --- edges during the read, ADDR on that cell: no change ---
        begin_case("edge_during_read");
        comps_low();
        convert(1, 8'd128);
        rise_at(0, t_code(40));
        wait_done();
        ADDR = 4'd3;
        cycles(5);
        check(D === 10'd255, "cell 3 before its late edge");
        comp[3] = 1;
        cycles(5);
        check(D === 10'd255, "cell 3 changed by an edge during the read");
        comp[0] = 0;
        cycles(2);
        comp[0] = 1;                    // a second edge on a cell that has its code
        cycles(5);
        ADDR = 4'd0;
        cycles(5);
        check(D === 10'd40, "cell 0 changed by a second edge");
        cycles(2);
        end_case();

        // --- CONV again while busy: ignored ---
        begin_case("conv_while_busy");
        comps_low();
        convert(0, 8'd37);
        for (int k = 0; k < 16; k++) rise_at(k, t_code(50 * k + 30));
        cycles(200);
        CONV = 1; MODE8 = 1; TRIM = 8'd255;
        cycles(3);
        CONV = 0;
        wait_done();
        check($realtime > tE0 + 1024 * T, "second CONV shortened the conversion");
        for (int k = 0; k < 16; k++) exp_code[k] = 50 * k + 30;
        read_expect();
        check(mode8_q === 0 && trim_q === 8'd37, "second CONV retook MODE8/TRIM");
        MODE8 = 0;
        end_case();

        // --- CONV held high through a conversion: one conversion only ---
        begin_case("conv_held");
        comps_low();
        to_mid();
        MODE8 = 1; TRIM = 8'd22; CONV = 1;
        wait (BUSY === 1'b1);
        wait (BUSY === 1'b0);
        cycles(20);
        check(BUSY === 0 && ramp_rst === 1, "CONV held high started a second conversion");
        CONV = 0; MODE8 = 0;
        cycles(4);
        end_case();

        // --- glitches: a pulse that is gone at release, a pulse during the ramp ---
        begin_case("glitches");
        comps_low();
        convert(0, 8'd128);
        pulse_at(0, tE0 - 2.5 * T, 1.2 * T);        // high at E(-2), low at E0: not forced
        rise_at(0, t_code(77));
        pulse_at(1, t_code(40), 2.0 * T);           // first edge counts, then low
        pulse_at(2, t_code(90), 0.3);               // between two edges: never sampled
        rise_at(2, t_code(91));
        wait_done();
        exp_code = '{77, 40, 91, 1023, 1023, 1023, 1023, 1023, 1023, 1023, 1023, 1023, 1023, 1023, 1023, 1023};
        read_expect();
        end_case();

        // --- RST_N low mid-ramp: ramp_rst high at once, BUSY low, no X ---
        begin_case("reset_mid_ramp");
        comps_low();
        convert(0, 8'd69);
        for (int k = 0; k < 8; k++) rise_at(k, t_code(10 * k + 5));
        cycles(300);
        #0.7;
        RST_N = 0;
        #0.1;
        check(ramp_rst === 1 && BUSY === 0 && !$isunknown(o),
              "RST_N low mid-ramp: ramp_rst high, BUSY low, no X, without a clock edge");
        check(trim_q === 8'd128 && mode8_q === 0 && D === 10'd0, "reset values mid-ramp");
        cycles(3);
        RST_N = 1;
        cycles(1);
        check(ramp_rst === 1 && BUSY === 0, "held in reset for the synchroniser's edges");
        cycles(4);
        // a conversion after the reset works
        comps_low();
        convert(0, 8'd69);
        for (int k = 0; k < 16; k++) rise_at(k, t_code(3 * k + 2));
        wait_done();
        for (int k = 0; k < 16; k++) exp_code[k] = 3 * k + 2;
        read_expect();
        end_case();

        // --- RST_N held low across CONV: nothing starts ---
        begin_case("conv_in_reset");
        to_mid();
        RST_N = 0;
        CONV = 1;
        cycles(6);
        check(BUSY === 0 && ramp_rst === 1, "CONV started a conversion in reset");
        CONV = 0;
        RST_N = 1;
        cycles(4);
        check(BUSY === 0 && ramp_rst === 1, "conversion after reset with CONV low");
        end_case();

        // --- back to back: the second conversion presets every cell ---
        begin_case("back_to_back");
        comps_low();
        convert(1, 8'd14);
        for (int k = 0; k < 16; k++) rise_at(k, t_code(k + 2));
        wait_done();
        comps_low();
        convert(1, 8'd16);
        for (int k = 0; k < 8; k++) rise_at(k, t_code(200 + k));
        wait_done();
        for (int k = 0; k < 16; k++) exp_code[k] = (k < 8) ? 200 + k : 255;
        read_expect();
        end_case();

        // --- seeded random conversions against the model ---
        begin_case("random");
        void'($urandom(seed));
        for (int i = 0; i < nrand; i++) begin
            m8  = $urandom_range(1, 0);
            n   = m8 ? 256 : 1024;
            rst = ($urandom_range(9, 0) == 0);
            comps_low();
            for (int k = 0; k < 16; k++) if ($urandom_range(9, 0) == 0) comp[k] = 1;
            convert(m8, $urandom_range(255, 0));
            for (int k = 0; k < 16; k++) begin
                kind = $urandom_range(99, 0);
                if (kind < 10) continue;                                  // never / held from before
                if (kind < 20) t = tE0 + (n + $urandom_range(20, 0)) * T; // after or at the end
                else           t = tE0 - 3 * T + $urandom_range(n * 4000 + 12000, 0) / 1000.0;
                if ($urandom_range(5, 0) == 0)
                    pulse_at(k, off_edge(t - $urandom_range(40000, 1000) / 1000.0),
                             $urandom_range(6000, 100) / 1000.0);
                rise_at(k, off_edge(t));
            end
            // wander ADDR, MODE8, TRIM and CONV during the conversion
            repeat ($urandom_range(8, 2)) begin
                cycles($urandom_range(n / 4, 1));
                ADDR = $urandom_range(15, 0);
                if ($urandom_range(3, 0) == 0) MODE8 = ~MODE8;
                if ($urandom_range(3, 0) == 0) TRIM = $urandom_range(255, 0);
                if ($urandom_range(5, 0) == 0) begin
                    CONV = 1; cycles(3); CONV = 0;
                end
                if (BUSY !== 1'b1) break;
            end
            if (rst) begin
                #(off_edge($realtime + $urandom_range(3900, 100) / 1000.0) - $realtime);
                RST_N = 0;
                cycles($urandom_range(3, 1));
                RST_N = 1;
                cycles(3);
            end
            wait_done();
            for (int a = 0; a < 16; a++) begin
                ADDR = a[3:0];
                if ($urandom_range(3, 0) == 0) comp[a] = ~comp[a];          // edges during the read
                cycles(5);
                check(D === r_D, $sformatf("random %0d: cell %0d reads %0d, model %0d", i, a, D, r_D));
            end
        end
        end_case();

        sb_on = 0;
        $display("TB_DONE failures %0d checks %0d", fails, checks);
        $finish;
    end

    // a stuck bench ends with no result line
    initial begin
        #20ms;
        $display("TIMEOUT");
        $finish;
    end
endmodule
