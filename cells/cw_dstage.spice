* cw_dstage: one current-starved delay stage of the cuewave delay line.
* Two inverters in series, in -> mid -> out; every edge of both is starved: a PMOS current
* source (gate vsp) above and an NMOS current source (gate vsn) below each inverter. Each edge
* of the stage therefore passes one NMOS-starved and one PMOS-starved transition, so the rising
* and falling delays nearly match: a pulse's high time grows by 2-8 ps a stage at the fast end and
* 35-54 ps (2-3 % of a stage) at the slow end (vcdl bench, all four corners, schematic).
* The loads of mid and out are kept alike for the same reason (see cw_tap's clear gate).
*   in   previous tap            mid  inner node (NOT in, half a stage late; used by the clear)
*   out  next tap                vsp/vsn  starving gate lines from the V-to-I mirror in cw_vcdl
* Starving devices are 2x the mirror's reference devices in cw_vcdl (pfet W=4 L=0.35,
* nfet W=2 L=0.35): stage edge current = 2 x (V-to-I + floor).
.subckt cw_dstage in mid out vsp vsn VDD VSS
* Inverter 1 (in -> mid). Switches: minimum L, small W (the starvers set the current; a light
* gate keeps the previous tap's load small). Starvers: L=0.35, wide, so that the ~60 uA of the
* fast end needs little more than a threshold of gate drive at ss_cold, 1.62 V (headroom).
XP1S p1  vsp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP1  mid in  p1  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1  mid in  n1  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN1S n1  vsn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Inverter 2 (mid -> out), the same sizes: the tap edge is set by the same starved current.
XP2S p2  vsp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP2  out mid p2  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2  out mid n2  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN2S n2  vsn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Estimated wire on mid: ~5 um of met1 inside the stage, 0.2 fF/um.
Cw_mid mid VSS 1f
.ends cw_dstage
