* cw_comp: per-cell Wilkinson comparator of cuewave: five-transistor OTA with a PMOS
* input pair, sensing the hold capacitor (inp) directly against the ramp (inm), then a
* current-source-loaded inverter and two inverters. out rises when the ramp passes above
* the held sample.
* The pair is short and wide so that it stays in weak inversion and works up to a 0.55 V
* input at ss, 1.62 V, -40 C (the long-channel pfet_01v8 threshold would need ~1.7 V
* there). Its n-well is on VDD, not on the common source: a well on the tail coupled the
* hold node to the tail (k ~ 0.1), and the tail, slow to follow a fast input change, then
* moved the floating sample after the window closed (33 mV for a 0.3 V step 1.5 ns before
* the close, tt). With the well on VDD the body effect costs ~30 mV of headroom at the top
* of the span, where the source sits within ~0.2 V of VDD.
.subckt cw_comp inp inm vbp out VDD VSS
* Tail: 4 x the vbp unit (W=4 L=2, 5 uA) -> ~20 uA at tt; L=2 for output resistance. 20 uA
* rather than 10 lets the tail follow a full-span input step within ~3 ns (it is charged by
* this current alone when the input rises): 3.6 mV left on the sample 3 ns after a 0.3 V step
* against 10 mV at 10 uA (tt, sample + comparator bench).
XMT tail vbp VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* Input pair: W=27 L=0.18 each (W*L = 4.9 um^2 for offset), weak inversion at 10 uA each;
* L=0.18 rather than 0.15 doubles the OTA gain (7 -> 16 at tt: the 0.15 um pair's output
* resistance sets it) at ~20 mV more |Vgs|.
* Bulk on VDD. M1 on the hold side, M2 on the ramp side.
XM1 d1 inp tail VDD sky130_fd_pr__pfet_01v8 w=27 l=0.18 ad=7.83 as=7.83 pd=54.58 ps=54.58
XM2 d2 inm tail VDD sky130_fd_pr__pfet_01v8 w=27 l=0.18 ad=7.83 as=7.83 pd=54.58 ps=54.58
* NMOS mirror: W=20 L=1 in weak inversion, so that its Vgs (~0.45 V at tt, ~0.3 V at ff, 85 C)
* sits well below the tail at the bottom of the span (0.125 V + |Vgs_p|, only ~0.53 V at
* ff_hot): a long narrow mirror (Vgs ~0.83 V) left the hold-side device with no Vds there.
* Area 20 um^2 each for matching; L=1 for output resistance. Separate instances.
XM3 d1 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM4 d2 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* d2 swings from ~0 up to the tail, whose level is as low as ~0.53 V at ff_hot, so a CMOS
* inverter (trip ~0.8 V) can't follow it. First stage: a current-source-loaded inverter whose
* NMOS has the mirror's current density (W=5 L=1, a quarter of XM4) and whose load is a
* quarter of a half tail (pfet W=2 L=2 on vbp, ~2.5 uA): it trips where d2 = d1, the OTA's
* balance point, at every corner. o1 rises as the ramp passes the sample.
XI1P o1 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI1N o1 d2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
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
