* cw_comp: per-cell Wilkinson comparator of cuewave: five-transistor OTA with a PMOS input pair
* sensing the hold capacitor (inp) directly against the ramp (inm), then a current-source-loaded
* inverter and two inverters; out rises when the ramp passes above the held sample. While busy
* is low (the line records) it is a source follower instead, see the end of the file.
* The pair is short and wide so that it stays in weak inversion and works up to a 0.55 V
* input at ss, 1.62 V, -40 C (the long-channel pfet_01v8 threshold would need ~1.7 V
* there). Its n-well is on VDD, not on the common source: a well on the tail coupled the
* hold node to the tail (k ~ 0.1), and the tail, slow to follow a fast input change, then
* moved the floating sample after the window closed (33 mV for a 0.3 V step 1.5 ns before
* the close, tt). With the well on VDD the body effect costs ~30 mV of headroom at the top
* of the span, where the source sits within ~0.2 V of VDD.
.subckt cw_comp inp inm vbp busy out VDD VSS
* Tail: the W/L of 4 x the vbp unit (W=4 L=2, 5 uA) -> ~20 uA at tt. It reaches the tail
* through XST, which is open while the line records (see the follower section). L=2.5 rather
* than 2 keeps more of its current at the top of the input range: 83.1 % at 0.55 V against
* 81.7 % for W=16 L=2 behind the same switch (trip_sweep, ss_cold, schematic).
XMT ts vbp VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XST tail pk ts VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSD ts pk VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
* ---- Follower mode while the line records (busy low)
* The ramp line is parked at VDD (cw_rampbuf), so M2 is off and M1 carries the whole tail: the
* tail then follows the hold as a source follower, with no mirror in its path. Three changes
* make it follow a 0.6 mV/ps input and settle within 0.2 ns of the close: a boost source on the
* tail, a clamp that holds the mirror's diode (d1) at VSS, where its slow pole can't move the
* hold through M1's drain overlap, and the tail source steered off the tail.
* busy high (converting): boost off, clamp off, tail source on the tail, the comparator as above.
* Hold bench drift, schematic: 0.21 LSB at tt, 0.69 at ss_cold, 0.59 at ss_hot, 0.07 at ff_hot
* (22 LSB at tt with none of the three).
* Inverters: busy -> pk (high while parked) -> bz (low while parked); minimum size.
XPA pk busy VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNA pk busy VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPB bz pk VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNB bz pk VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Boost: W=15 L=0.5 on vbp (~15 x the vbp unit's W/L, ~45 uA at ss_cold, ~80 at tt). It carries the
* follower alone, so W=15 rather than 12 makes up for the tail source. L=0.5 keeps its drain
* junction on the tail small (an L=2 boost of the same current left 1.7 LSB at tt), and a boost
* of W=24 moved the sample by -27 mV at ff_hot when the array left recording mode. Its gate
* stays on vbp and a W=16 pfet switches its source (bz low = on): switching the gate instead
* dumped ~3 pC into vbp from the 18 cells each time busy fell.
XMB tail vbp bs VDD sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XSB bs bz VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* vbp decoupling: a 200 fF gate capacitor (pfet W=6 L=4 to VDD) in every cell, so the tail's swing,
* which reaches vbp through the boost's overlap, moves vbp little (18 cells: 3.6 pF).
XDG VDD vbp VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
* d1 clamp: W=2 nfet (pk high = on); it sinks M1's whole current while parked.
XCL d1 pk VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Tail source steering (XST, XSD above): while parked XST (pfet, pk high = off) is open and XSD
* sinks the tail source's current to VSS. At ss_cold the tail of an upper sample sits within
* ~0.2 V of VDD, where a tail source on the tail is in triode and hangs ~20 fF of its channel
* on the tail, which then settles after the close (1.33 LSB of drift at ss_cold, hold bench,
* schematic). XSD keeps the tail source saturated while parked, so its gate charge hardly
* changes when busy rises. With XST alone (tail source W=16 L=2) its drain sat at VDD while
* parked, and its move from triode to saturation at the exit pulled vbp down by 48 mV
* (pedestal bench, 0.525 V, tt, one cell, schematic; 11 mV with XSD, 14 mV before XST).
* XSD costs the tail source's current while the line records (~17 uA a cell at tt).
* Estimated wires: tail and drains inside the cell ~10 um each; output to the logic
* edge ~100 um of met2 at 0.2 fF/um.
Cw_tail tail VSS 2f
Cw_d2 d2 VSS 1f
Cw_out out VSS 20f
.ends cw_comp
