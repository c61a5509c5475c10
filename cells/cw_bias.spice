* cw_bias: beta-multiplier current reference with start-up and cascode bias
* Ports: vbp vbn vbpc VDD VSS
*   vbp : gate of a pfet W=4 L=2 (source VDD) that sources I_U = 5 uA at tt 27 C
*   vbn : gate of an nfet W=2 L=2 (source VSS) that sinks I_U
*   vbpc: low-voltage cascode gate for a vbp device (W=4 L=2) with a cascode pfet (W=4 L=1,
*         body at VDD) below it: keeps the vbp device's drain about 0.3 V below VDD
* No DC load on any output: users connect gates only.
*
* Core: the resistor degenerates the PMOS side, so the VDD-to-VSS stacks are only a pfet diode
* (|Vgs| up to ~1.3 V at ss_cold) plus one nfet's Vds, which fits 1.62 V. The NMOS side is a
* plain 1:1 mirror whose diode is the vbn reference device itself.
*   I = 2 / (beta_p * R^2) * (1 - 1/sqrt(K))^2, K = 4, R ~ 28 kohm in res_generic_po.
*
.subckt cw_bias vbp vbn vbpc VDD VSS
* ---- PMOS side: reference diode (1x) and degenerated copy (K = 4 separate unit devices)
* MPR: the vbp reference, exactly the interface's W=4 L=2 device, diode-connected
XMPR vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MPK1..4: K = 4 copies of the unit, sources on the resistor (node src); body at VDD
XMPK1 vbn vbp src VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPK2 vbn vbp src VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPK3 vbn vbp src VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPK4 vbn vbp src VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* RS: the beta-multiplier resistor, 4 segments of w=1 l=RSL (about 48.7 ohm/sq at tt);
* length set for I_U = 5 uA at tt 27 C (bench bias, corner tt, schematic)
XRS1 VDD rs1 sky130_fd_pr__res_generic_po w=1 l=112
XRS2 rs1 rs2 sky130_fd_pr__res_generic_po w=1 l=112
XRS3 rs2 rs3 sky130_fd_pr__res_generic_po w=1 l=112
XRS4 rs3 src sky130_fd_pr__res_generic_po w=1 l=112
* ---- NMOS side: 1:1 mirror; MNR is the interface's vbn device (W=2 L=2), diode-connected
XMNR vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNM vbp vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

*
* ---- vbpc: cascode gate. 5 uA from a vbn copy through a triode pfet (drop ~0.3 V, tracks the
* vbp device's overdrive) and a diode-connected replica of the W=4 L=1 cascode (body at VDD).
XMCT cx VSS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCD vbpc vbpc cx VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCN vbpc vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
*
* ---- start-up: sense (MSS) pulls st low once vbn carries current; a long weak pfet (MSL,
* four W=0.42 L=20 in series (L=20 is the kit's longest bin), gate at VSS, ~0.15 uA at tt) pulls st high in the zero state, and MSI then pulls vbp towards VSS,
* turning on the PMOS side, whose K copies feed the vbn diode. Once running st ~ 0 V and MSI is
* off. (MSI goes to VSS, not to vbn: vbp sits below vbn at ss_cold, and a vbp-to-vbn injector
* then conducts backwards and holds the core in a low-current state.)
XMSL1 VDD VSS sl1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSL2 sl1 VSS sl2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSL3 sl2 VSS sl3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSL4 sl3 VSS st VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSS st vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSI vbp st VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cw_bias
