* cw_array: the 16-cell core of cuewave, the block that is drawn: 16 x (cw_sample +
* cw_comp) on one input line and one ramp line, with a dummy cell at each end so that
* the end cells see the same neighbours as the inner ones.
*   in     input line (from cw_term)      ramp   ramp line (from cw_rampbuf)
*   vclr   clear reference                vbp    comparator tail bias
*   win<k> winb<k> clr<k>  window and clear of cell k (from cw_vcdl)
*   comp<k> comparator output of cell k (to the logic)
* Hold nodes are hold0..hold15.
.subckt cw_array in vclr ramp vbp
+ win0 win1 win2 win3 win4 win5 win6 win7 win8 win9 win10 win11 win12 win13 win14 win15
+ winb0 winb1 winb2 winb3 winb4 winb5 winb6 winb7 winb8 winb9 winb10 winb11 winb12 winb13 winb14 winb15
+ clr0 clr1 clr2 clr3 clr4 clr5 clr6 clr7 clr8 clr9 clr10 clr11 clr12 clr13 clr14 clr15
+ comp0 comp1 comp2 comp3 comp4 comp5 comp6 comp7 comp8 comp9 comp10 comp11 comp12 comp13 comp14 comp15
+ VDD VSS
* Input line: 18 cells at a 12 um pitch, met3 2 um wide (~0.04 ohm/sq): ~0.25 ohm and
* ~3 fF (0.2 fF/um + fringe) per segment; estimated until the array is drawn.
Rw_line0 in l0 0.25
Cw_l0 l0 VSS 3f
Rw_line1 l0 l1 0.25
Cw_l1 l1 VSS 3f
Rw_line2 l1 l2 0.25
Cw_l2 l2 VSS 3f
Rw_line3 l2 l3 0.25
Cw_l3 l3 VSS 3f
Rw_line4 l3 l4 0.25
Cw_l4 l4 VSS 3f
Rw_line5 l4 l5 0.25
Cw_l5 l5 VSS 3f
Rw_line6 l5 l6 0.25
Cw_l6 l6 VSS 3f
Rw_line7 l6 l7 0.25
Cw_l7 l7 VSS 3f
Rw_line8 l7 l8 0.25
Cw_l8 l8 VSS 3f
Rw_line9 l8 l9 0.25
Cw_l9 l9 VSS 3f
Rw_line10 l9 l10 0.25
Cw_l10 l10 VSS 3f
Rw_line11 l10 l11 0.25
Cw_l11 l11 VSS 3f
Rw_line12 l11 l12 0.25
Cw_l12 l12 VSS 3f
Rw_line13 l12 l13 0.25
Cw_l13 l13 VSS 3f
Rw_line14 l13 l14 0.25
Cw_l14 l14 VSS 3f
Rw_line15 l14 l15 0.25
Cw_l15 l15 VSS 3f
* Ramp line: ~220 um of met2 along the array, 0.2 fF/um, plus a via stack each cell.
Cw_ramp ramp VSS 44f
* Dummy cells: write switch held off, hold cleared to vclr, comparator biased as the
* others (no floating tail); its output is left unloaded.
XSD0 in holdd0 VSS VDD VDD vclr VDD VSS cw_sample
XCD0 holdd0 ramp vbp compd0 VDD VSS cw_comp
XS0 l0 hold0 win0 winb0 clr0 vclr VDD VSS cw_sample
XC0 hold0 ramp vbp comp0 VDD VSS cw_comp
XS1 l1 hold1 win1 winb1 clr1 vclr VDD VSS cw_sample
XC1 hold1 ramp vbp comp1 VDD VSS cw_comp
XS2 l2 hold2 win2 winb2 clr2 vclr VDD VSS cw_sample
XC2 hold2 ramp vbp comp2 VDD VSS cw_comp
XS3 l3 hold3 win3 winb3 clr3 vclr VDD VSS cw_sample
XC3 hold3 ramp vbp comp3 VDD VSS cw_comp
XS4 l4 hold4 win4 winb4 clr4 vclr VDD VSS cw_sample
XC4 hold4 ramp vbp comp4 VDD VSS cw_comp
XS5 l5 hold5 win5 winb5 clr5 vclr VDD VSS cw_sample
XC5 hold5 ramp vbp comp5 VDD VSS cw_comp
XS6 l6 hold6 win6 winb6 clr6 vclr VDD VSS cw_sample
XC6 hold6 ramp vbp comp6 VDD VSS cw_comp
XS7 l7 hold7 win7 winb7 clr7 vclr VDD VSS cw_sample
XC7 hold7 ramp vbp comp7 VDD VSS cw_comp
XS8 l8 hold8 win8 winb8 clr8 vclr VDD VSS cw_sample
XC8 hold8 ramp vbp comp8 VDD VSS cw_comp
XS9 l9 hold9 win9 winb9 clr9 vclr VDD VSS cw_sample
XC9 hold9 ramp vbp comp9 VDD VSS cw_comp
XS10 l10 hold10 win10 winb10 clr10 vclr VDD VSS cw_sample
XC10 hold10 ramp vbp comp10 VDD VSS cw_comp
XS11 l11 hold11 win11 winb11 clr11 vclr VDD VSS cw_sample
XC11 hold11 ramp vbp comp11 VDD VSS cw_comp
XS12 l12 hold12 win12 winb12 clr12 vclr VDD VSS cw_sample
XC12 hold12 ramp vbp comp12 VDD VSS cw_comp
XS13 l13 hold13 win13 winb13 clr13 vclr VDD VSS cw_sample
XC13 hold13 ramp vbp comp13 VDD VSS cw_comp
XS14 l14 hold14 win14 winb14 clr14 vclr VDD VSS cw_sample
XC14 hold14 ramp vbp comp14 VDD VSS cw_comp
XS15 l15 hold15 win15 winb15 clr15 vclr VDD VSS cw_sample
XC15 hold15 ramp vbp comp15 VDD VSS cw_comp
XSD1 l15 holdd1 VSS VDD VDD vclr VDD VSS cw_sample
XCD1 holdd1 ramp vbp compd1 VDD VSS cw_comp
.ends cw_array
