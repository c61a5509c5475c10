* cw_comp: per-cell Wilkinson comparator of cuewave: five-transistor OTA with a PMOS
* input pair, sensing the hold capacitor (inp) directly against the ramp (inm), and two
* output inverters. out rises when the ramp passes above the held sample.
* The pair sits in its own n-well tied to its common source (no body effect), and is
* short and wide so that it stays in weak inversion and works up to a 0.55 V input at
* ss, 1.62 V, -40 C (the long-channel pfet_01v8 threshold would need ~1.7 V there).
.subckt cw_comp inp inm vbp out VDD VSS
* Tail: 2 x the vbp unit (W=4 L=2, 5 uA) -> ~10 uA at tt; L=2 for output resistance.
XMT tail vbp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Input pair: W=27 L=0.15 each (W*L = 4 um^2 for offset), weak inversion at 5 uA each.
* Bulk on the tail node (own well). M1 on the hold side, M2 on the ramp side.
XM1 d1 inp tail tail sky130_fd_pr__pfet_01v8 w=27 l=0.15 ad=7.83 as=7.83 pd=54.58 ps=54.58
XM2 d2 inm tail tail sky130_fd_pr__pfet_01v8 w=27 l=0.15 ad=7.83 as=7.83 pd=54.58 ps=54.58
* NMOS mirror, long L=4 for matching (its mismatch is divided by gm_p/gm_n ~ 4) and gain.
XM3 d1 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 d2 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* d2 falls as the ramp passes the sample. First inverter: small, its input load stays
* light so d2 slews fast; a weak PMOS puts its trip low, near d2's falling path.
XI1P o1 d2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI1N o1 d2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Second and third inverters square the edge and drive the cell's output wire to the logic.
XI2P o2 o1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2N o2 o1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XI3P out o2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI3N out o2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Estimated wires: tail and drains inside the cell ~10 um each; output to the logic
* edge ~100 um of met2 at 0.2 fF/um.
Cw_tail tail VSS 2f
Cw_d2 d2 VSS 1f
Cw_out out VSS 20f
.ends cw_comp
