* cw_vcdl: the cuewave delay line: input synchroniser and gate, 18 current-starved stages,
* 16 window/clear drivers, the V-to-I of VCTRL with its floor current, and the soft-edge bias.
*   WCLK, RUN  full-swing digital inputs (inverters inside cw_vsync)
*   VCTRL      delay control: higher = faster. Fixed control window:
*                VCTRL_FAST = 1.4 V (stage delay <= 500 ps at every corner)
*                VCTRL_SLOW = 0.6 V (stage delay >= 1000 ps at every corner)
*   win<k>, winb<k>, clr<k>  to sampling cell k (cw_sample)
*   vbn        floor-current bias from cw_bias (nfet W=2 L=2 sinks 5 uA at tt)
* Line: gclk -> stage P -> tap_P -> stage 0 -> t0 (= node 0, tap 0) -> stage 1 -> t1 ... -> t15
* -> stage 16 -> t16 (loaded only by the dummy driver XT16). Stage P is the gated clock's
* predecessor stage: its inner node is the clear's start for cell 0, and it gives tap 0 the
* same edge as every other tap. Cell k tracks while t<k> is high and samples on its falling edge.
* Stage current = 2 x (I_V + I_floor): I_V = (VCTRL - Vgs(XDV)) / R_V - I_sub, R_V = 9.5 kohm of
* res_generic_po, I_sub = 10 uA; I_floor = 4 uA from vbn, so the line never dies however low
* VCTRL goes (R8).
* VCTRL is a current-drawing input: it sinks I_V + I_sub, ~52 uA at 1.35 V and ~11 uA at 0.6 V
* (tt); the bias branches draw ~2 x (I_V + I_floor) + 10 uA from VDD (~0.2 mW at the fast end).
* Stage delay, mean over t2..t14, from the vcdl bench (schematic, estimated wires, VCTRL through
* 1 kohm, vbn from cw_bias): fast end 248 (tt), 356 (ss_cold), 343 (ss_hot), 199 (ff_hot) ps;
* slow end 1488 (tt), 2625 (ss_cold), 1576 (ss_hot), 1271 (ff_hot) ps.
* WCLK: T = 16 stage delays, high ~8.5 stage delays (e.g. at tt: 4.0 ns / 2.1 ns at the fast end,
* 23.8 ns / 12.6 ns at the slow end).
.subckt cw_vcdl WCLK RUN VCTRL win0 win1 win2 win3 win4 win5 win6 win7 win8 win9 win10 win11 win12 win13 win14 win15 winb0 winb1 winb2 winb3 winb4 winb5 winb6 winb7 winb8 winb9 winb10 winb11 winb12 winb13 winb14 winb15 clr0 clr1 clr2 clr3 clr4 clr5 clr6 clr7 clr8 clr9 clr10 clr11 clr12 clr13 clr14 clr15 vbn VDD VSS
XSYNC WCLK RUN gclk VDD VSS cw_vsync
* ---- V-to-I: VCTRL across R_V into the nfet diode XDV; XMS (2 x the vbn device, 10 uA at tt)
* takes I_sub out of the same node first, so I_V = (VCTRL - Vgs(XDV)) / R_V - I_sub, and I_V = 0
* below VCTRL ~ Vgs + I_sub R_V (~0.65-0.9 V over the corners): the slow end is the floor current
* alone, even at ff_hot, where Vgs is lowest. R_V: w=0.5 um, l=85 um of poly (~9.5 kohm at tt).
XRV  VCTRL vi sky130_fd_pr__res_generic_po w=0.5 l=85
* XDV and its copy XCV: W=4 L=1, matched (long L, a steady Vgs); XCV's drain needs only ~0.2 V.
XDV  vi vi VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS  vi vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCV  vsp vi VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Floor current: 0.8 x the vbn reference device (W=1.6 L=2, 4 uA at tt) into vsp (R8). 0.8,
* not 1: the beta multiplier runs high at ff_hot, and the floor alone sets the slow end there.
XMF  vsp vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78
* Mirror reference: pfet diode W=4 L=0.35 (the stages' starvers are W=8 L=0.35: x2). Wide, so
* its Vsg at ~30 uA leaves XCV in saturation at ss_cold, 1.62 V.
XMPD vsp vsp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The same current into the nfet diode W=2 L=0.35 (the stages' starvers are W=4 L=0.35: x2).
XMPN vsn vsp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMND vsn vsn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Decoupling: 15 x 15 um MIM (~0.5 pF) on each starving line holds it while 36 starvers kick it.
XCSP VDD vsp sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCSN vsn VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* ---- Soft-edge bias for the window drivers: 5 uA from a vbn copy into a pfet diode (vpw,
* W=1 L=0.5; the win limiters are W=5 L=0.5, ~25 uA), then a pfet copy into an nfet diode
* (vnw, W=1 L=0.5; the winb limiters are W=3 L=0.5, ~15 uA). L=0.5 keeps the limiters' gate and drain
* capacitance small beside the 15-20 fF they charge.
XMB1 vpw vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2 vpw vpw VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB3 vnw vpw VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB4 vnw vnw VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Decoupling: 20 x 20 um MIM (~0.8 pF) on each, against the limiters' drain coupling.
XCPW VDD vpw sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCNW vnw VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* ---- The line: stage P, stages 0..16 (cw_dstage ports: in mid out vsp vsn VDD VSS)
XSP gclk mp tp vsp vsn VDD VSS cw_dstage
XS0 tp m0 t0 vsp vsn VDD VSS cw_dstage
XS1 t0 m1 t1 vsp vsn VDD VSS cw_dstage
XS2 t1 m2 t2 vsp vsn VDD VSS cw_dstage
XS3 t2 m3 t3 vsp vsn VDD VSS cw_dstage
XS4 t3 m4 t4 vsp vsn VDD VSS cw_dstage
XS5 t4 m5 t5 vsp vsn VDD VSS cw_dstage
XS6 t5 m6 t6 vsp vsn VDD VSS cw_dstage
XS7 t6 m7 t7 vsp vsn VDD VSS cw_dstage
XS8 t7 m8 t8 vsp vsn VDD VSS cw_dstage
XS9 t8 m9 t9 vsp vsn VDD VSS cw_dstage
XS10 t9 m10 t10 vsp vsn VDD VSS cw_dstage
XS11 t10 m11 t11 vsp vsn VDD VSS cw_dstage
XS12 t11 m12 t12 vsp vsn VDD VSS cw_dstage
XS13 t12 m13 t13 vsp vsn VDD VSS cw_dstage
XS14 t13 m14 t14 vsp vsn VDD VSS cw_dstage
XS15 t14 m15 t15 vsp vsn VDD VSS cw_dstage
XS16 t15 m16 t16 vsp vsn VDD VSS cw_dstage
* ---- Window and clear drivers (cw_tap ports: tap midp mid win winb clr vpw vnw VDD VSS);
* XT16 is the dummy that loads t16, m16 and m15 like every other tap.
XT0 t0 mp m0 win0 winb0 clr0 vpw vnw VDD VSS cw_tap
XT1 t1 m0 m1 win1 winb1 clr1 vpw vnw VDD VSS cw_tap
XT2 t2 m1 m2 win2 winb2 clr2 vpw vnw VDD VSS cw_tap
XT3 t3 m2 m3 win3 winb3 clr3 vpw vnw VDD VSS cw_tap
XT4 t4 m3 m4 win4 winb4 clr4 vpw vnw VDD VSS cw_tap
XT5 t5 m4 m5 win5 winb5 clr5 vpw vnw VDD VSS cw_tap
XT6 t6 m5 m6 win6 winb6 clr6 vpw vnw VDD VSS cw_tap
XT7 t7 m6 m7 win7 winb7 clr7 vpw vnw VDD VSS cw_tap
XT8 t8 m7 m8 win8 winb8 clr8 vpw vnw VDD VSS cw_tap
XT9 t9 m8 m9 win9 winb9 clr9 vpw vnw VDD VSS cw_tap
XT10 t10 m9 m10 win10 winb10 clr10 vpw vnw VDD VSS cw_tap
XT11 t11 m10 m11 win11 winb11 clr11 vpw vnw VDD VSS cw_tap
XT12 t12 m11 m12 win12 winb12 clr12 vpw vnw VDD VSS cw_tap
XT13 t13 m12 m13 win13 winb13 clr13 vpw vnw VDD VSS cw_tap
XT14 t14 m13 m14 win14 winb14 clr14 vpw vnw VDD VSS cw_tap
XT15 t15 m14 m15 win15 winb15 clr15 vpw vnw VDD VSS cw_tap
XT16 t16 m15 m16 dwin dwinb dclr vpw vnw VDD VSS cw_tap
* Estimated wire on each tap: ~10 um stage pitch + ~5 um to its driver, met1 at 0.2 fF/um.
Cw_t0 t0 VSS 3f
Cw_t1 t1 VSS 3f
Cw_t2 t2 VSS 3f
Cw_t3 t3 VSS 3f
Cw_t4 t4 VSS 3f
Cw_t5 t5 VSS 3f
Cw_t6 t6 VSS 3f
Cw_t7 t7 VSS 3f
Cw_t8 t8 VSS 3f
Cw_t9 t9 VSS 3f
Cw_t10 t10 VSS 3f
Cw_t11 t11 VSS 3f
Cw_t12 t12 VSS 3f
Cw_t13 t13 VSS 3f
Cw_t14 t14 VSS 3f
Cw_t15 t15 VSS 3f
Cw_t16 t16 VSS 3f
* Estimated wire on each stage's inner node to the next cell's clear gate: ~10 um, 0.2 fF/um.
Cw_mp mp VSS 2f
Cw_m0 m0 VSS 2f
Cw_m1 m1 VSS 2f
Cw_m2 m2 VSS 2f
Cw_m3 m3 VSS 2f
Cw_m4 m4 VSS 2f
Cw_m5 m5 VSS 2f
Cw_m6 m6 VSS 2f
Cw_m7 m7 VSS 2f
Cw_m8 m8 VSS 2f
Cw_m9 m9 VSS 2f
Cw_m10 m10 VSS 2f
Cw_m11 m11 VSS 2f
Cw_m12 m12 VSS 2f
Cw_m13 m13 VSS 2f
Cw_m14 m14 VSS 2f
Cw_m15 m15 VSS 2f
Cw_m16 m16 VSS 2f
.ends cw_vcdl
