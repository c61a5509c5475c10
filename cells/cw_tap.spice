* cw_tap: window and clear driver for one cuewave sampling cell.
*   tap   tap k of the delay line (the node after stage k; high = cell k tracks)
*   midp  inner node of stage k-1 (NOT tap k-1, half a stage early)
*   mid   inner node of stage k   (NOT tap k,   half a stage early)
*   win   window to cw_sample: opens softly (current-limited rise), closes hard on tap k's fall
*   winb  its complement: soft fall, hard rise
*   clr   clear pulse = NOT midp AND mid = NOR(midp, NOT mid): one full stage wide, it ends half a
*         stage before tap k rises, so >= 100 ps before win k starts to open (R9)
*   vpw, vnw  current-limit gates for the soft edges (from the vbn mirror in cw_vcdl)
* The close path is tap -> INV1 -> INV2 -> INV3 -> WFIN (win) and, in step with it,
* tap -> INV1 -> INV2 -> always-on TG -> BFIN (winb): the TG stands in for INV3's delay, so win's
* fall and winb's rise start together.
.subckt cw_tap tap midp mid win winb clr vpw vnw VDD VSS
* INV1: small, the only load this cell puts on the starved tap; it squares the slow tap edge
* and drives INV2 (fan-out ~5).
XP1 n1 tap VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1 n1 tap VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* INV2: drives INV3 and, through the TG, BFIN (~30 fF).
XP2 n2 n1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2 n2 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* INV3: drives WFIN's 6 um pull-down and 3 um pull-up switch (~14 fF).
XP3 n3 n2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN3 n3 n2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Always-on TG n2 -> n3b: about INV3's delay into BFIN's larger gate (12 um pfet, 2 um nfet).
XTN n2 VDD n3b VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XTP n2 VSS n3b VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* WFIN: hard close by a 6 um nfet (~30 fF of win in < 50 ps at ss_hot, 1.62 V).
* Soft open: the current limiter (W=5 L=0.5 on vpw = 5 x the 5 uA reference, ~25 uA) at VDD,
* then a 3 um pfet switch to win. The limiter's source never moves, so it does not kick vpw;
* the few fF on the inner node wp lift win by ~0.3 V at once, below the write switch's
* threshold (its source sits at >= 0.125 V, body at VSS). win carries ~25-35 fF once the
* write switch's channel forms; it rises 10-90% in ~1.5 ns (>= 1 ns at every corner).
XWN  win n3  VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XWL  wp  vpw VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XWP  win n3  wp  VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* BFIN: hard rise by a 12 um pfet (~15 fF of winb); soft fall through the current limiter
* (W=3 L=0.5 on vnw = 3 x the 5 uA reference, ~15 uA: 10-90% in ~1.5-2 ns) at VSS and a 2 um
* nfet switch.
XBP  winb n3b VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XBL  bn   vnw VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBN  winb n3b bn  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Clear: INVM gives NOT mid; NOR2(midp, NOT mid) drives clr (2 fF clear gate + wire) directly.
* Its midp input is small (1 um pfet, 0.42 um nfet): a stage's inner node must carry about the
* load of its tap, or the line's rising and falling delays part (a 2/0.5 um input here made a
* pulse grow by 6 % of a stage per stage at ss_cold; vcdl bench, schematic).
XPM mb mid VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNM mb mid VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPC1 c1 midp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPC2 clr mb c1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNC1 clr midp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNC2 clr mb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Estimated wires to the array cell, ~20 um each of met2 at 0.2 fF/um.
Cw_win  win  VSS 4f
Cw_winb winb VSS 4f
Cw_clr  clr  VSS 4f
.ends cw_tap
