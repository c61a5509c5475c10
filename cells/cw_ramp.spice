* cw_ramp: Wilkinson ramp generator, I = Iu x (16 + trim<7:0>/4), x4 in 8-bit mode
* Ports: vbp vbpc vclr rst mode8 trim0 .. trim7 rampc VDD VSS
*   rst high: every leg steered to the dump, rampc held at vrst = vclr x 4/13
*   mode8 high: the x3 extra legs join (current x4); trim0 is the LSB, 1/4 Iu
*
* Current element E: pfet W=1 L=16, gate vbp, source side towards VDD. Its current density is
* 1/32 of the vbp reference (W=4 L=2, 5 uA at tt), so E ~ 8 Iu; a DC run at tt (schematic,
* code 72 = 34 Iu into rampc) gave 0.878 uA: Iu ~ 26 nA; R_out there ~77 Gohm (tt), 70 (ff_hot).
* Legs are series/parallel stacks of identical E (separate instances): 1 Iu = 8 E in series,
* 2 Iu = 4, 4 Iu = 2, 8 Iu = 1 E, 16 Iu = 2 E in parallel, 32 Iu = 4 E ... All E sit at the same
* overdrive as the vbp device (strong inversion): thermal noise (8/3)kT I/Vov < shot noise 2qI.
* Each leg: E stack -> its cascode (gate vbpc, body VDD, current density <= 1/4 of the W=4 L=1
* replica in cw_bias so its |Vgs| is smaller and the E stack keeps >= 0.3 V) -> node d ->
* steering pair of pfets in their own n-well tied to d (no body effect: d sits ~0.8 V, one
* |Vgs| above the grounded gate, below the cascode's limit at ss_cold). The pair sends the
* current to rampc or to the dump (VSS); the E stack and cascode never see the switch.
* Sub-unit legs: T0 (1/4 Iu), T1 (1/2 Iu) and their twins X0, X1 share one 4 Iu stack (2 E in
* series) whose cascode is 16 equal devices: 1 to T0, 2 to T1, 3 to X0, 6 to X1, 4 spare to the
* dump. At 1/4 Iu each they sit in weak inversion, where only identical devices split evenly
* (single cascodes of W=1, 2, 3, 6 gave 0.68, 0.68, 0.78, 1.14 Iu at ff_hot: Vth moves with W).
* A twin is switched onto its leg's d in 8-bit mode instead of being steered by a pair of its
* own. The series stacks give a little less than their share (8 E in series ~7 % low, 4 ~6 %,
* 2 ~3.5 %, DC at ff_hot and tt), so where a single-E leg takes over (codes 31 to 32, 63 to 64
* ...) the step is ~2.5 of the usual in 10-bit mode (12.6 mV at ff_hot from 31 to 32, bench
* ramp) and ~2.1 in 8-bit mode. Every step rises (DC, both modes, tt, ff_hot and ss_cold).
* C_r = 2 x 4 pF MIM. Slope = Iu (16 + code/4) / C_r; 0.45 V in 4.096 us takes ~34 Iu at tt
* (code 72, bench ramp, tt, schematic), leaving room for 0.55x (ss_cold) .. 1.65x (ff_hot) of the
* slope inside codes 0..255. A step is ~5 mV of the ramp's end at ff_hot, ~3 mV at tt and
* ~1.6 mV at ss_cold. Codes found by the whole-channel trim search: 21 at ff_hot and 72 at tt
* (both modes), 179 at ss_cold (10-bit).
*
.subckt cw_ramp vbp vbpc vclr rst mode8 trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7
+ rampc VDD VSS
* ---- logic inputs: each through an inverter inside the block (min-size, 1.8 V logic)
XIRSTp rstb rst VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIRSTn rstb rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIRS2p rsti rstb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIRS2n rsti rstb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIM8p m8b mode8 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIM8n m8b mode8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIM9p m8i m8b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ mode8 again, for the twins' dump
XIM9n m8i m8b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT0p tb0 trim0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIT0n tb0 trim0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT1p tb1 trim1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIT1n tb1 trim1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT2p tb2 trim2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIT2n tb2 trim2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT3p tb3 trim3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIT3n tb3 trim3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT4p tb4 trim4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIT4n tb4 trim4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT5p tb5 trim5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIT5n tb5 trim5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT6p tb6 trim6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIT6n tb6 trim6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT7p tb7 trim7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIT7n tb7 trim7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- leg F: 16 Iu = E || E
XEF_0_0 sF vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEF_1_0 sF vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCF dF vbpc sF VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ cascode, W/L = 16/16
XSRF rampc rsti dF dF sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ to the ramp, own well at d
XSDF VSS rstb dF dF sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ to the dump
* on = rstb: gd = rstb, gr = rsti
* (the fixed leg's switches are driven by rstb / rsti directly)
* ---- legs T0, T1 and their twins X0, X1: 4 Iu = 2 E in series, split among 16 equal cascodes
* (W=1 L=16, 1/4 Iu each); the spare 1 Iu always goes to the dump.
* The twins join T0 and T1 at d in 8-bit mode, so each bit is still x4 there.
XES_0_0 sS_0_0 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XES_0_1 sS vbp sS_0_0 VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCT0_0 dT0 vbpc sS VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 1/4 Iu
XCT1_0 dT1 vbpc sS VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 1/2 Iu
XCT1_1 dT1 vbpc sS VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCX0_0 dX0 vbpc sS VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 3/4 Iu
XCX0_1 dX0 vbpc sS VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCX0_2 dX0 vbpc sS VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCX1_0 dX1 vbpc sS VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 3/2 Iu
XCX1_1 dX1 vbpc sS VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCX1_2 dX1 vbpc sS VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCX1_3 dX1 vbpc sS VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCX1_4 dX1 vbpc sS VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCX1_5 dX1 vbpc sS VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCS_0 VSS vbpc sS VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ spare 1 Iu
XCS_1 VSS vbpc sS VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCS_2 VSS vbpc sS VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCS_3 VSS vbpc sS VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRT0 rampc grT0 dT0 dT0 sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ to the ramp, own well at d
XSDT0 VSS gdT0 dT0 dT0 sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ to the dump
XNT0p0 NT0_p0 rsti VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNT0p1 gdT0 tb0 NT0_p0 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNT0n0 gdT0 rsti VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNT0n1 gdT0 tb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGT0p grT0 gdT0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGT0n grT0 gdT0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSRT1 rampc grT1 dT1 dT1 sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ to the ramp, own well at d
XSDT1 VSS gdT1 dT1 dT1 sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ to the dump
XNT1p0 NT1_p0 rsti VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNT1p1 gdT1 tb1 NT1_p0 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNT1n0 gdT1 rsti VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNT1n1 gdT1 tb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGT1p grT1 gdT1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGT1n grT1 gdT1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSJX0 dT0 m8b dX0 dX0 sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ joins T0, own well at d
XSDX0 VSS m8i dX0 dX0 sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ to the dump
XSJX1 dT1 m8b dX1 dX1 sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ joins T1, own well at d
XSDX1 VSS m8i dX1 dX1 sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ to the dump
* ---- leg T2: 1 Iu = 8 E in series
XET2_0_0 sT2_0_0 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XET2_0_1 sT2_0_1 vbp sT2_0_0 VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XET2_0_2 sT2_0_2 vbp sT2_0_1 VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XET2_0_3 sT2_0_3 vbp sT2_0_2 VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XET2_0_4 sT2_0_4 vbp sT2_0_3 VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XET2_0_5 sT2_0_5 vbp sT2_0_4 VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XET2_0_6 sT2_0_6 vbp sT2_0_5 VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XET2_0_7 sT2 vbp sT2_0_6 VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCT2 dT2 vbpc sT2 VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ cascode, W/L = 1/16
XSRT2 rampc grT2 dT2 dT2 sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ to the ramp, own well at d
XSDT2 VSS gdT2 dT2 dT2 sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ to the dump
XNT2p0 NT2_p0 rsti VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNT2p1 gdT2 tb2 NT2_p0 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNT2n0 gdT2 rsti VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNT2n1 gdT2 tb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGT2p grT2 gdT2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGT2n grT2 gdT2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- leg T3: 2 Iu = 4 E in series
XET3_0_0 sT3_0_0 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XET3_0_1 sT3_0_1 vbp sT3_0_0 VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XET3_0_2 sT3_0_2 vbp sT3_0_1 VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XET3_0_3 sT3 vbp sT3_0_2 VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCT3 dT3 vbpc sT3 VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ cascode, W/L = 2/16
XSRT3 rampc grT3 dT3 dT3 sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ to the ramp, own well at d
XSDT3 VSS gdT3 dT3 dT3 sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ to the dump
XNT3p0 NT3_p0 rsti VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNT3p1 gdT3 tb3 NT3_p0 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNT3n0 gdT3 rsti VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNT3n1 gdT3 tb3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGT3p grT3 gdT3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGT3n grT3 gdT3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- leg T4: 4 Iu = 2 E in series
XET4_0_0 sT4_0_0 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XET4_0_1 sT4 vbp sT4_0_0 VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCT4 dT4 vbpc sT4 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ cascode, W/L = 4/16
XSRT4 rampc grT4 dT4 dT4 sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ to the ramp, own well at d
XSDT4 VSS gdT4 dT4 dT4 sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ to the dump
XNT4p0 NT4_p0 rsti VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNT4p1 gdT4 tb4 NT4_p0 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNT4n0 gdT4 rsti VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNT4n1 gdT4 tb4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGT4p grT4 gdT4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGT4n grT4 gdT4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- leg T5: 8 Iu = E
XET5_0_0 sT5 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCT5 dT5 vbpc sT5 VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ cascode, W/L = 8/16
XSRT5 rampc grT5 dT5 dT5 sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ to the ramp, own well at d
XSDT5 VSS gdT5 dT5 dT5 sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ to the dump
XNT5p0 NT5_p0 rsti VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNT5p1 gdT5 tb5 NT5_p0 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNT5n0 gdT5 rsti VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNT5n1 gdT5 tb5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGT5p grT5 gdT5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGT5n grT5 gdT5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- leg T6: 16 Iu = E || E
XET6_0_0 sT6 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XET6_1_0 sT6 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCT6 dT6 vbpc sT6 VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ cascode, W/L = 16/16
XSRT6 rampc grT6 dT6 dT6 sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ to the ramp, own well at d
XSDT6 VSS gdT6 dT6 dT6 sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ to the dump
XNT6p0 NT6_p0 rsti VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNT6p1 gdT6 tb6 NT6_p0 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNT6n0 gdT6 rsti VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNT6n1 gdT6 tb6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGT6p grT6 gdT6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGT6n grT6 gdT6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- leg T7: 32 Iu = E || E || E || E
XET7_0_0 sT7 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XET7_1_0 sT7 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XET7_2_0 sT7 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XET7_3_0 sT7 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCT7 dT7 vbpc sT7 VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ cascode, W/L = 32/16
XSRT7 rampc grT7 dT7 dT7 sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ to the ramp, own well at d
XSDT7 VSS gdT7 dT7 dT7 sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ to the dump
XNT7p0 NT7_p0 rsti VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNT7p1 gdT7 tb7 NT7_p0 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNT7n0 gdT7 rsti VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNT7n1 gdT7 tb7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGT7p grT7 gdT7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGT7n grT7 gdT7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- leg XF: 48 Iu = E || E || E || E || E || E
XEXF_0_0 sXF vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEXF_1_0 sXF vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEXF_2_0 sXF vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEXF_3_0 sXF vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEXF_4_0 sXF vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEXF_5_0 sXF vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCXF dXF vbpc sXF VDD sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ cascode, W/L = 48/16
XSRXF rampc grXF dXF dXF sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ to the ramp, own well at d
XSDXF VSS gdXF dXF dXF sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ to the dump
XNXFp0 NXF_p0 rsti VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNXFp1 gdXF m8b NXF_p0 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNXFn0 gdXF rsti VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNXFn1 gdXF m8b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGXFp grXF gdXF VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGXFn grXF gdXF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- leg X2: 3 Iu = 8 E in series || 4 E in series
XEX2_0_0 sX2_0_0 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEX2_0_1 sX2_0_1 vbp sX2_0_0 VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEX2_0_2 sX2_0_2 vbp sX2_0_1 VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEX2_0_3 sX2_0_3 vbp sX2_0_2 VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEX2_0_4 sX2_0_4 vbp sX2_0_3 VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEX2_0_5 sX2_0_5 vbp sX2_0_4 VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEX2_0_6 sX2_0_6 vbp sX2_0_5 VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEX2_0_7 sX2 vbp sX2_0_6 VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEX2_1_0 sX2_1_0 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEX2_1_1 sX2_1_1 vbp sX2_1_0 VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEX2_1_2 sX2_1_2 vbp sX2_1_1 VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEX2_1_3 sX2 vbp sX2_1_2 VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCX2 dX2 vbpc sX2 VDD sky130_fd_pr__pfet_01v8 w=1 l=5.333 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ cascode, W/L = 3/16
XSRX2 rampc grX2 dX2 dX2 sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ to the ramp, own well at d
XSDX2 VSS gdX2 dX2 dX2 sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ to the dump
XNX2p0 NX2_p0 rsti VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XNX2p1 NX2_p1 tb2 NX2_p0 VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XNX2p2 gdX2 m8b NX2_p1 VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XNX2n0 gdX2 rsti VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNX2n1 gdX2 tb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNX2n2 gdX2 m8b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGX2p grX2 gdX2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGX2n grX2 gdX2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- leg X3: 6 Iu = 4 E in series || 2 E in series
XEX3_0_0 sX3_0_0 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEX3_0_1 sX3_0_1 vbp sX3_0_0 VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEX3_0_2 sX3_0_2 vbp sX3_0_1 VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEX3_0_3 sX3 vbp sX3_0_2 VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEX3_1_0 sX3_1_0 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEX3_1_1 sX3 vbp sX3_1_0 VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCX3 dX3 vbpc sX3 VDD sky130_fd_pr__pfet_01v8 w=1 l=2.667 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ cascode, W/L = 6/16
XSRX3 rampc grX3 dX3 dX3 sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ to the ramp, own well at d
XSDX3 VSS gdX3 dX3 dX3 sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ to the dump
XNX3p0 NX3_p0 rsti VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XNX3p1 NX3_p1 tb3 NX3_p0 VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XNX3p2 gdX3 m8b NX3_p1 VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XNX3n0 gdX3 rsti VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNX3n1 gdX3 tb3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNX3n2 gdX3 m8b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGX3p grX3 gdX3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGX3n grX3 gdX3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- leg X4: 12 Iu = 2 E in series || E
XEX4_0_0 sX4_0_0 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEX4_0_1 sX4 vbp sX4_0_0 VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEX4_1_0 sX4 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCX4 dX4 vbpc sX4 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ cascode, W/L = 12/16
XSRX4 rampc grX4 dX4 dX4 sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ to the ramp, own well at d
XSDX4 VSS gdX4 dX4 dX4 sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ to the dump
XNX4p0 NX4_p0 rsti VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XNX4p1 NX4_p1 tb4 NX4_p0 VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XNX4p2 gdX4 m8b NX4_p1 VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XNX4n0 gdX4 rsti VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNX4n1 gdX4 tb4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNX4n2 gdX4 m8b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGX4p grX4 gdX4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGX4n grX4 gdX4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- leg X5: 24 Iu = E || E || E
XEX5_0_0 sX5 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEX5_1_0 sX5 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEX5_2_0 sX5 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCX5 dX5 vbpc sX5 VDD sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ cascode, W/L = 24/16
XSRX5 rampc grX5 dX5 dX5 sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ to the ramp, own well at d
XSDX5 VSS gdX5 dX5 dX5 sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ to the dump
XNX5p0 NX5_p0 rsti VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XNX5p1 NX5_p1 tb5 NX5_p0 VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XNX5p2 gdX5 m8b NX5_p1 VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XNX5n0 gdX5 rsti VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNX5n1 gdX5 tb5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNX5n2 gdX5 m8b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGX5p grX5 gdX5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGX5n grX5 gdX5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- leg X6: 48 Iu = E || E || E || E || E || E
XEX6_0_0 sX6 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEX6_1_0 sX6 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEX6_2_0 sX6 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEX6_3_0 sX6 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEX6_4_0 sX6 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEX6_5_0 sX6 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCX6 dX6 vbpc sX6 VDD sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ cascode, W/L = 48/16
XSRX6 rampc grX6 dX6 dX6 sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ to the ramp, own well at d
XSDX6 VSS gdX6 dX6 dX6 sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ to the dump
XNX6p0 NX6_p0 rsti VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XNX6p1 NX6_p1 tb6 NX6_p0 VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XNX6p2 gdX6 m8b NX6_p1 VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XNX6n0 gdX6 rsti VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNX6n1 gdX6 tb6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNX6n2 gdX6 m8b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGX6p grX6 gdX6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGX6n grX6 gdX6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- leg X7: 96 Iu = E || E || E || E || E || E || E || E || E || E || E || E
XEX7_0_0 sX7 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEX7_1_0 sX7 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEX7_2_0 sX7 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEX7_3_0 sX7 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEX7_4_0 sX7 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEX7_5_0 sX7 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEX7_6_0 sX7 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEX7_7_0 sX7 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEX7_8_0 sX7 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEX7_9_0 sX7 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEX7_10_0 sX7 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEX7_11_0 sX7 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCX7 dX7 vbpc sX7 VDD sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ cascode, W/L = 96/16
XSRX7 rampc grX7 dX7 dX7 sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ to the ramp, own well at d
XSDX7 VSS gdX7 dX7 dX7 sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ to the dump
XNX7p0 NX7_p0 rsti VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XNX7p1 NX7_p1 tb7 NX7_p0 VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XNX7p2 gdX7 m8b NX7_p1 VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XNX7n0 gdX7 rsti VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNX7n1 gdX7 tb7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNX7n2 gdX7 m8b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGX7p grX7 gdX7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGX7n grX7 gdX7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- reset: rampc held at vrst through an nfet; vrst = vclr x 4/13 from 13 equal poly units
* (w=1 l=20, ~1 kohm each at tt; ~26 uA from vclr), decoupled by a 4 pF MIM. At each reset the
* ramp capacitor's charge lifts vrst by ~0.3 V; the divider's 2.7 kohm Thevenin resistance
* takes it back in ~35 ns a time constant, so vrst has settled by the next release, 532 ns
* after the reset at the shortest restart.
XHR rampc rsti vrst VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ hold switch, Ron ~3 kohm
XRT0 vclr rt0 sky130_fd_pr__res_generic_po w=1 l=20
XRT1 rt0 rt1 sky130_fd_pr__res_generic_po w=1 l=20
XRT2 rt1 rt2 sky130_fd_pr__res_generic_po w=1 l=20
XRT3 rt2 rt3 sky130_fd_pr__res_generic_po w=1 l=20
XRT4 rt3 rt4 sky130_fd_pr__res_generic_po w=1 l=20
XRT5 rt4 rt5 sky130_fd_pr__res_generic_po w=1 l=20
XRT6 rt5 rt6 sky130_fd_pr__res_generic_po w=1 l=20
XRT7 rt6 rt7 sky130_fd_pr__res_generic_po w=1 l=20
XRT8 rt7 vrst sky130_fd_pr__res_generic_po w=1 l=20
XRB0 vrst rb0 sky130_fd_pr__res_generic_po w=1 l=20
XRB1 rb0 rb1 sky130_fd_pr__res_generic_po w=1 l=20
XRB2 rb1 rb2 sky130_fd_pr__res_generic_po w=1 l=20
XRB3 rb2 VSS sky130_fd_pr__res_generic_po w=1 l=20
XCD vrst VSS sky130_fd_pr__cap_mim_m3_1 w=44 l=44   $ vrst decoupling, ~3.9 pF
* ---- ramp capacitor C_r: two 4 pF MIM (top plate c0 on rampc)
XCR1 rampc VSS sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6
XCR2 rampc VSS sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6
.ends cw_ramp
