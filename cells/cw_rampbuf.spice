* cw_rampbuf: unity-gain ramp buffer (two-stage Miller follower) driving the ramp line
* Ports: in out vbp VDD VSS   (in = rampc, out = ramp line to the 16 comparators' inm)
*
* Stage 1: PMOS pair (short, wide, weak inversion, own n-well on the tail, as the comparator's)
* folded into NMOS sinks and NMOS cascodes; folding keeps the pair's drains at ~0.15 V, so the
* pair stays saturated at in = 0.10 V even at ff_hot, where its |Vgs| is only ~0.35 V (a plain
* NMOS-mirror load at ~0.4-0.7 V would sit above the pair's source there).
* Stage 2: PMOS common source into an NMOS sink in weak inversion (out down to 0.10 V).
* Miller Cc with a poly nulling resistor from out to the stage-1 output.
* Currents at tt (vbp unit = 5 uA): tail 10 uA, folds 2 x 7.5 uA, stage 2 80 uA, bias 3 x 5 uA.
* The ramp line lags the ramp by ~1/(2 pi UGF) after the release, and that knee is the
* ramp's INL: at 3.5 MHz (ss_cold, tail 5 uA, Cc 1 pF) it read 5.5 LSB, at 7.3 MHz 0.8 LSB
* (model bench, schematic).
*
.subckt cw_rampbuf in out vbp busy VDD VSS
* ---- local bias from vbp: three copies of the vbp unit (W=4 L=2)
XMB1 nb vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2 ncy vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* nb: NMOS diode, wide (W/L = 20) so every NMOS sink runs in weak inversion, Vdsat ~0.1 V.
* Every nb device is L=2: the fold sinks' mismatch reaches the input ~2x (their gm over the
* pair's), and at L=1 it moved the ramp's start by more than the pair did.
XNB nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
* vcn: cascode gate = Vds of a sink replica (XNX, 20% wider than nb, so it sits ~2 Ut in
* triode at 5 uA) + |Vgs| of a narrow diode (XNZ, 10x the cascodes' current density, so its
* Vgs is ~n Ut ln(20) ~ 0.11 V above theirs): the fold nodes sit at ~0.15-0.2 V.
XNZ ncy ncy ny VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNX ny nb VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
* tail bias: a wide pfet diode (weak inversion, Vdsat ~0.1 V) fed 5 uA by an nb copy; the tail
* copies it, so the tail needs ~0.15 V and not the ~0.3 V of an L=2 vbp device (R1 headroom)
XNW pw nb VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XPW pw pw VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* ---- stage 1
* tail: 2 x the pw diode, 10 uA
XPT tail pw VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* pair: W=60 L=0.3, 5 uA each (weak inversion), body on the tail (own n-well). The ramp
* starts at vrst plus this stage's offset, ~5 mV sigma with a W=30 L=0.15 pair and L=1 sinks
* and ~3.4 mV now (buffer alone, tt, 12 mismatch draws). At L=0.2 one mismatch sample of the
* offset bench put a 0.125 V cell below the ramp's start; L=0.3's higher |Vgs| costs the
* tail 3 % of its current at 0.55 V instead (sf, 1.62 V, -40 C: 88.7 %);
* P1 takes in (+), P2 takes out (-)
XP1 f2 in tail tail sky130_fd_pr__pfet_01v8 w=60 l=0.3 ad=17.4 as=17.4 pd=120.58 ps=120.58
XP2 f1 out tail tail sky130_fd_pr__pfet_01v8 w=60 l=0.3 ad=17.4 as=17.4 pd=120.58 ps=120.58
* fold sinks: nb copies, 7.5 uA each (5 from the pair + 2.5 for the cascode branch)
XNS1 f1 nb VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
XNS2 f2 nb VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
* NMOS cascodes, W/L = 20 at 2.5 uA
XNC1 o1 ncy f1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNC2 o2 ncy f2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* PMOS mirror load, W/L = 20 (moderate inversion, |Vgs| ~0.8-0.9 V leaves the cascodes room)
XPL1 o1 o1 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPL2 o2 o1 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* ---- stage 2: 16 x the load pfet at 80 uA, twice its current density, into a W=640 sink. The
* sink's drain and overlap capacitance on the line, with the doubled gm, hold down the ~10 ns
* kick of many comparators firing together. XPO is not widened with its current: its gate is
* stage 1's output, where more capacitance slows the line after the release. The imbalance
* this leaves at o2 is divided by stage 1's gain.
XPO out o2 VDD VDD sky130_fd_pr__pfet_01v8 w=160 l=0.5 ad=46.4 as=46.4 pd=320.6 ps=320.6
XNO out nb VSS VSS sky130_fd_pr__nfet_01v8 w=640 l=2 ad=185.6 as=185.6 pd=1280.6 ps=1280.6
* ---- Miller compensation: Cc ~0.8 pF MIM (20 x 20 um), Rz ~3.4 kohm poly (w=1 l=70)
XCC o2 cz sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XRZ cz out sky130_fd_pr__res_generic_po w=1 l=70
* ---- Park: while busy is low (the line records, or idle) the ramp line is pulled to VDD, so
* every comparator's ramp-side device is off and its tail follows its hold (see cw_comp). The
* W=8 pfet holds the line within ~30 mV of VDD against stage 2's 80 uA sink; once busy rises
* the sink slews the line (~1 pF) down to the reset level in ~0.05 us.
XPK1 pkr busy VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNK1 pkr busy VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPK2 bzr pkr VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNK2 bzr pkr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPK3 out bzr VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends cw_rampbuf
