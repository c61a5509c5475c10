cuewave cw_ctrl in d_cosim: one 10-bit conversion, then a read of the 16 codes
* The conversion logic (rtl/cw_ctrl.sv through rtl/cw_ctrl_cosim.sv, compiled by
*   iverilog -g2012 -s cw_ctrl_cosim -o build/rtl/cw_ctrl_cosim.vvp rtl/cw_ctrl.sv rtl/cw_ctrl_cosim.sv
* from the project root) runs in Icarus inside d_cosim.  Bench signals enter
* through a source resistor and an adc_bridge; the logic's outputs leave through
* a dac_bridge into a gate load.  Comparator edges are PWL sources placed in the
* middle of count intervals, so each code is known from its time:
*   release edge E0 = CCLK rising edge 12 (48.1 ns: 50 ps to mid-edge + 50 ps bridge),
*   an edge in count interval n (E0 + n*T .. E0 + (n+1)*T) reads n + 2 (two
*   synchroniser flops), so code c is placed at E0 + (c - 1.5)*T.
* Prints code0 .. code15, ramp_low_ns, busy_high_ns, trim_q, mode8_q and
* mismatches (codes, ramp and BUSY lengths or held MODE8/TRIM that differ from
* what the times set); no figure at all if a read finds no data.

.param tcclk = 4n
.param tE0   = 48.1n
.func  tcode(c) {tE0 + (c - 1.5)*tcclk}
.param trd   = 4202n          $ read: ADDR = a from trd + a*32n (mid-cycle), D sampled 27 ns later
*                              (D follows ADDR after five CCLK edges, 18-20 ns)

* ---- supply of the bench's logic levels ----
Vdd vdd 0 {vdd}

* ---- clock, reset, conversion start, mode and trim ----
* CCLK 250 MHz, 100 ps edges, 50 ohm source; ~10 fF of input wiring at the bridge.
Vclk  clk_s  0 pulse(0 {vdd} 0 100p 100p 1.9n 4n)
Rclk  clk_s  cclk 50
Cclk  cclk   0 10f
Vrst  rst_s  0 pwl(0 0 10n 0 10.1n {vdd})
Rrst  rst_s  rst_n 1k
Crst  rst_n  0 5f
* CONV high from 30 ns to 70 ns (while idle; seen at edge 9, conversion starts at edge 10)
Vconv conv_s 0 pwl(0 0 30n 0 30.1n {vdd} 70n {vdd} 70.1n 0)
Rconv conv_s conv 1k
Cconv conv   0 5f
* MODE8 toggled mid-conversion (1.0-1.2 us): must change nothing (10-bit, mode8_q = 0)
Vm8   m8_s   0 pwl(0 0 1000n 0 1000.1n {vdd} 1200n {vdd} 1200.1n 0)
Rm8   m8_s   mode8 1k
Cm8   mode8  0 5f
* TRIM = 45 (101101) at CONV, changed to 18 (010010) at 2 us: trim_q must stay 45
Vt0 t0_s 0 pwl(0 {vdd} 2000n {vdd} 2000.1n 0)
Vt1 t1_s 0 pwl(0 0     2000n 0     2000.1n {vdd})
Vt2 t2_s 0 pwl(0 {vdd} 2000n {vdd} 2000.1n 0)
Vt3 t3_s 0 pwl(0 {vdd} 2000n {vdd} 2000.1n 0)
Vt4 t4_s 0 pwl(0 0     2000n 0     2000.1n {vdd})
Vt5 t5_s 0 pwl(0 {vdd} 2000n {vdd} 2000.1n 0)
Rt0 t0_s trim0 1k
Rt1 t1_s trim1 1k
Rt2 t2_s trim2 1k
Rt3 t3_s trim3 1k
Rt4 t4_s trim4 1k
Rt5 t5_s trim5 1k
Ct0 trim0 0 5f
Ct1 trim1 0 5f
Ct2 trim2 0 5f
Ct3 trim3 0 5f
Ct4 trim4 0 5f
Ct5 trim5 0 5f

* ---- ADDR sweep 0..15 from trd, 32 ns each, changing between CCLK edges ----
Va0 a0_s 0 pulse(0 {vdd} {trd+32n}  100p 100p {32n-100p}  64n)
Va1 a1_s 0 pulse(0 {vdd} {trd+64n}  100p 100p {64n-100p}  128n)
Va2 a2_s 0 pulse(0 {vdd} {trd+128n} 100p 100p {128n-100p} 256n)
Va3 a3_s 0 pulse(0 {vdd} {trd+256n} 100p 100p {256n-100p} 512n)
Ra0 a0_s addr0 1k
Ra1 a1_s addr1 1k
Ra2 a2_s addr2 1k
Ra3 a3_s addr3 1k
Ca0 addr0 0 5f
Ca1 addr1 0 5f
Ca2 addr2 0 5f
Ca3 addr3 0 5f

* ---- comparator outputs: 100 ps edges, 1 kohm (a comparator's output inverter) ----
* cell 0: high before release -> 0; cell 1: never fires -> 1023;
* cells 2..12: codes 2 3 17 100 255 256 511 512 700 1000 1022;
* cell 13: interval 1021, the last accepted write -> 1023;
* cell 14: interval 1023, after the last accepted write -> 1023 (full scale);
* cell 15: rises during the read (4.29 us) -> 1023, and D must not change.
Vc0  c0_s  0 pwl(0 0 20n 0 20.1n {vdd})
Vc1  c1_s  0 0
Vc2  c2_s  0 pwl(0 0 {tcode(2)-50p}    0 {tcode(2)+50p}    {vdd})
Vc3  c3_s  0 pwl(0 0 {tcode(3)-50p}    0 {tcode(3)+50p}    {vdd})
Vc4  c4_s  0 pwl(0 0 {tcode(17)-50p}   0 {tcode(17)+50p}   {vdd})
Vc5  c5_s  0 pwl(0 0 {tcode(100)-50p}  0 {tcode(100)+50p}  {vdd})
Vc6  c6_s  0 pwl(0 0 {tcode(255)-50p}  0 {tcode(255)+50p}  {vdd})
Vc7  c7_s  0 pwl(0 0 {tcode(256)-50p}  0 {tcode(256)+50p}  {vdd})
Vc8  c8_s  0 pwl(0 0 {tcode(511)-50p}  0 {tcode(511)+50p}  {vdd})
Vc9  c9_s  0 pwl(0 0 {tcode(512)-50p}  0 {tcode(512)+50p}  {vdd})
Vc10 c10_s 0 pwl(0 0 {tcode(700)-50p}  0 {tcode(700)+50p}  {vdd})
Vc11 c11_s 0 pwl(0 0 {tcode(1000)-50p} 0 {tcode(1000)+50p} {vdd})
Vc12 c12_s 0 pwl(0 0 {tcode(1022)-50p} 0 {tcode(1022)+50p} {vdd})
Vc13 c13_s 0 pwl(0 0 {tcode(1023)-50p} 0 {tcode(1023)+50p} {vdd})
Vc14 c14_s 0 pwl(0 0 {tcode(1025)-50p} 0 {tcode(1025)+50p} {vdd})
Vc15 c15_s 0 pwl(0 0 4290n 0 4290.1n {vdd})
Rc0  c0_s  comp0  1k
Rc1  c1_s  comp1  1k
Rc2  c2_s  comp2  1k
Rc3  c3_s  comp3  1k
Rc4  c4_s  comp4  1k
Rc5  c5_s  comp5  1k
Rc6  c6_s  comp6  1k
Rc7  c7_s  comp7  1k
Rc8  c8_s  comp8  1k
Rc9  c9_s  comp9  1k
Rc10 c10_s comp10 1k
Rc11 c11_s comp11 1k
Rc12 c12_s comp12 1k
Rc13 c13_s comp13 1k
Rc14 c14_s comp14 1k
Rc15 c15_s comp15 1k
Cc0  comp0  0 5f
Cc1  comp1  0 5f
Cc2  comp2  0 5f
Cc3  comp3  0 5f
Cc4  comp4  0 5f
Cc5  comp5  0 5f
Cc6  comp6  0 5f
Cc7  comp7  0 5f
Cc8  comp8  0 5f
Cc9  comp9  0 5f
Cc10 comp10 0 5f
Cc11 comp11 0 5f
Cc12 comp12 0 5f
Cc13 comp13 0 5f
Cc14 comp14 0 5f
Cc15 comp15 0 5f

* ---- into the logic: threshold vdd/2, 50 ps ----
* d_cosim maps its node lists big-endian: the first node is din[29] (ADDR[3]),
* the last din[0] (CCLK); likewise dout[18] (D[9]) first, dout[0] (ramp_rst) last.
ain [addr3 addr2 addr1 addr0
+    comp15 comp14 comp13 comp12 comp11 comp10 comp9 comp8
+    comp7 comp6 comp5 comp4 comp3 comp2 comp1 comp0
+    trim5 trim4 trim3 trim2 trim1 trim0 mode8 conv rst_n cclk]
+   [di29 di28 di27 di26 di25 di24 di23 di22 di21 di20 di19 di18 di17 di16 di15
+    di14 di13 di12 di11 di10 di9 di8 di7 di6 di5 di4 di3 di2 di1 di0] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p

* the logic: 300 ps from CCLK to its outputs (a sky130hd flop's clock-to-Q, an estimate)
actrl [di29 di28 di27 di26 di25 di24 di23 di22 di21 di20 di19 di18 di17 di16 di15
+      di14 di13 di12 di11 di10 di9 di8 di7 di6 di5 di4 di3 di2 di1 di0]
+     [do18 do17 do16 do15 do14 do13 do12 do11 do10 do9 do8 do7 do6 do5 do4 do3 do2 do1 do0]
+     cw_ctrl_logic
.model cw_ctrl_logic d_cosim simulation="ivlng" delay=300p
+ sim_args=["$ROOT/build/rtl/cw_ctrl_cosim.vvp"]

* ---- out of the logic: 100 ps edges ----
aout [do18 do17 do16 do15 do14 do13 do12 do11 do10 do9 do8 do7 do6 do5 do4 do3 do2 do1 do0]
+    [d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 busy trim_q5 trim_q4 trim_q3 trim_q2 trim_q1 trim_q0
+     mode8_q ramp_rst] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
* loads: the analog blocks' input inverters (~5 fF each with wiring)
Cl_rr ramp_rst 0 5f
Cl_m8 mode8_q  0 5f
Cl_t0 trim_q0  0 5f
Cl_t1 trim_q1  0 5f
Cl_t2 trim_q2  0 5f
Cl_t3 trim_q3  0 5f
Cl_t4 trim_q4  0 5f
Cl_t5 trim_q5  0 5f
Cl_bz busy     0 5f
Cl_d0 d0 0 5f
Cl_d1 d1 0 5f
Cl_d2 d2 0 5f
Cl_d3 d3 0 5f
Cl_d4 d4 0 5f
Cl_d5 d5 0 5f
Cl_d6 d6 0 5f
Cl_d7 d7 0 5f
Cl_d8 d8 0 5f
Cl_d9 d9 0 5f

* ---- D and trim_q as numbers (bench arithmetic, read at mid-level) ----
Bdw dword 0 V = u(v(d0)-{vdd/2}) + 2*u(v(d1)-{vdd/2}) + 4*u(v(d2)-{vdd/2}) + 8*u(v(d3)-{vdd/2})
+ + 16*u(v(d4)-{vdd/2}) + 32*u(v(d5)-{vdd/2}) + 64*u(v(d6)-{vdd/2}) + 128*u(v(d7)-{vdd/2})
+ + 256*u(v(d8)-{vdd/2}) + 512*u(v(d9)-{vdd/2})
Btw tword 0 V = u(v(trim_q0)-{vdd/2}) + 2*u(v(trim_q1)-{vdd/2}) + 4*u(v(trim_q2)-{vdd/2})
+ + 8*u(v(trim_q3)-{vdd/2}) + 16*u(v(trim_q4)-{vdd/2}) + 32*u(v(trim_q5)-{vdd/2})
Bvh vhalf 0 V = {vdd/2}

.control
set num_threads=1
save dword tword vhalf ramp_rst mode8_q busy
tran 50p 4730n
* Figures come from vector arithmetic (no meas, so that nothing else prints
* in the figure form); a check that finds no data counts in nmiss.
let vh = v(vhalf)[0]
let nmiss = 0
let nbad = 0
if length(time) < 1000
  let nmiss = nmiss + 1
end

* ramp released once, for 1024 counts (4096 ns); BUSY from S to E1024 (1026 counts).
* From 10 ns on: the first 0.3 ns (d_cosim's delay) the bridges read 0 before the reset value arrives.
let after = time gt 10e-9
let lowt = integ((v(ramp_rst) lt vh) * after)
let ramp_low = lowt[length(lowt) - 1]*1e9
let busyt = integ((v(busy) gt vh) * after)
let busy_high = busyt[length(busyt) - 1]*1e9
if abs(ramp_low - 4096) > 0.5
  let nbad = nbad + 1
end
if abs(busy_high - 4104) > 0.5
  let nbad = nbad + 1
end

* trim_q and mode8_q at the end of the read: as taken at CONV (45, 0)
let sel = time gt 4720e-9
let n = length(time) - floor(mean(sel)*length(sel) + 0.5)
if n >= length(time)
  let nmiss = nmiss + 1
  let n = length(time) - 1
end
let tq = floor(v(tword)[n] + 0.5)
let mq = floor(v(mode8_q)[n]/vh + 0.5)
if tq <> 45
  let nbad = nbad + 1
end
if mq <> 0
  let nbad = nbad + 1
end

* the 16 codes, D read 27 ns after each ADDR step (trd + 27 ns + k*32 ns); expected from the times set above
compose expc values 0 1023 2 3 17 100 255 256 511 512 700 1000 1022 1023 1023 1023
let codes = vector(16)
let k = 0
while k < 16
  let sel = time gt (4229e-9 + k*32e-9)
  let n = length(time) - floor(mean(sel)*length(sel) + 0.5)
  if n >= length(time)
    let nmiss = nmiss + 1
    let n = length(time) - 1
  end
  let codes[k] = floor(v(dword)[n] + 0.5)
  if codes[k] <> expc[k]
    let nbad = nbad + 1
  end
  let k = k + 1
end

if nmiss > 0
  echo "ERROR: $&nmiss reads found no data; no figures"
else
  let k = 0
  while k < 16
    let c = codes[k]
    echo "code$&k = $&c"
    let k = k + 1
  end
  echo "ramp_low_ns = $&ramp_low"
  echo "busy_high_ns = $&busy_high"
  echo "trim_q = $&tq"
  echo "mode8_q = $&mq"
  echo "mismatches = $&nbad"
end
.endc
.end
