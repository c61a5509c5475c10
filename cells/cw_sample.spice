* cw_sample: one sampling cell of cuewave: CMOS transmission-gate write switch with
* dummies, clear switch to vclr, 100 fF MIM hold capacitor.
*   in    input line tap           hold  stored sample (top plate of the MIM)
*   win   window, high = track     winb  its complement
*   clr   clear pulse, high = hold is tied to vclr (clear-before-write)
* The NMOS carries the 0.125-0.525 V span; the PMOS conducts little below ~0.6 V but its
* opposite gate edge cancels most of the NMOS feedthrough. Dummies (source and drain on
* hold) take back the channel charge that the closing switch leaves on the hold side.
.subckt cw_sample in hold win winb clr vclr VDD VSS
* Write NMOS: W=5 um for Ron <= 0.8 kohm at 0.525 V at ss, 1.62 V (overdrive ~0.25 V with
* body effect); minimum L for speed and least channel charge.
XMN in win hold VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* Write PMOS: W=2 um, enough to balance the gate feedthrough of the NMOS edge, small so
* the hold node stays light.
XMP in winb hold VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Dummies on the hold side: NMOS driven by winb (rises as win falls), PMOS 1 um (half size)
* driven by win. The NMOS dummy is 3.4 um, not the half-size 2.5: its extra ~10 mV takes back
* most of the shift that every sample gets when the array leaves recording mode (cw_comp),
* which centres the span's samples in the ramp (pedestal bench, four corners: -9.4 to +2.2 mV).
XDN hold winb hold VSS sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad=0.99 as=0.99 pd=7.4 ps=7.4
XDP hold win hold VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Clear NMOS: W=4 um. The clear pulse is one stage delay wide (~0.4 ns at 2.2 GS/s): with
* W=4 a 0.4 ns pulse leaves the same level from 0.125 and from 0.525 V to within 0.3 mV at
* ss_hot (W=1 left 100 mV of history, W=2 16 mV; /tmp clear bench, schematic). Its charge
* injection (~-25 mV) is the same for every start, and the window overwrites it.
XMC vclr clr hold VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Hold capacitor: 6.92 x 6.92 um MIM, (6.92+0.15)^2 x 2 fF/um^2 = 100 fF at nominal
* (114.5 fF at cap high). Top plate (c0) on hold, bottom plate on VSS.
XCH hold VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
* Estimated wire on hold: ~25 um of met1/met2 to the comparator gate, 0.2 fF/um.
Cw_hold hold VSS 5f
.ends cw_sample
