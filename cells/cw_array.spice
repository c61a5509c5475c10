* cw_array: the 16-cell core of cuewave, the block that is drawn: 16 x (cw_sample +
* cw_comp) on one input line and one ramp line, with a dummy cell at each end so that
* the end cells see the same neighbours as the inner ones.
*   in     input line (from cw_term)      ramp   ramp line (from cw_rampbuf)
*   vclr   clear reference                vbp    comparator tail bias
*   win<k> winb<k> clr<k>  window and clear of cell k (from cw_vcdl)
*   comp<k> comparator output of cell k (to the logic)
* Hold nodes are hold0..hold15.
.subckt cw_array in vclr ramp vbp busy
+ win0 win1 win2 win3 win4 win5 win6 win7 win8 win9 win10 win11 win12 win13 win14 win15
+ winb0 winb1 winb2 winb3 winb4 winb5 winb6 winb7 winb8 winb9 winb10 winb11 winb12 winb13 winb14 winb15
+ clr0 clr1 clr2 clr3 clr4 clr5 clr6 clr7 clr8 clr9 clr10 clr11 clr12 clr13 clr14 clr15
+ comp0 comp1 comp2 comp3 comp4 comp5 comp6 comp7 comp8 comp9 comp10 comp11 comp12 comp13 comp14 comp15
+ VDD VSS
* Dummy cells: write switch held off, hold cleared to vclr, comparator biased as the
* others (no floating tail); its output is left unloaded.
XSD0 in holdd0 VSS VDD VDD vclr VDD VSS cw_sample
XCD0 holdd0 ramp vbp busy compd0 VDD VSS cw_comp
XS0 in hold0 win0 winb0 clr0 vclr VDD VSS cw_sample
XC0 hold0 ramp vbp busy comp0 VDD VSS cw_comp
XS1 in hold1 win1 winb1 clr1 vclr VDD VSS cw_sample
XC1 hold1 ramp vbp busy comp1 VDD VSS cw_comp
XS2 in hold2 win2 winb2 clr2 vclr VDD VSS cw_sample
XC2 hold2 ramp vbp busy comp2 VDD VSS cw_comp
XS3 in hold3 win3 winb3 clr3 vclr VDD VSS cw_sample
XC3 hold3 ramp vbp busy comp3 VDD VSS cw_comp
XS4 in hold4 win4 winb4 clr4 vclr VDD VSS cw_sample
XC4 hold4 ramp vbp busy comp4 VDD VSS cw_comp
XS5 in hold5 win5 winb5 clr5 vclr VDD VSS cw_sample
XC5 hold5 ramp vbp busy comp5 VDD VSS cw_comp
XS6 in hold6 win6 winb6 clr6 vclr VDD VSS cw_sample
XC6 hold6 ramp vbp busy comp6 VDD VSS cw_comp
XS7 in hold7 win7 winb7 clr7 vclr VDD VSS cw_sample
XC7 hold7 ramp vbp busy comp7 VDD VSS cw_comp
XS8 in hold8 win8 winb8 clr8 vclr VDD VSS cw_sample
XC8 hold8 ramp vbp busy comp8 VDD VSS cw_comp
XS9 in hold9 win9 winb9 clr9 vclr VDD VSS cw_sample
XC9 hold9 ramp vbp busy comp9 VDD VSS cw_comp
XS10 in hold10 win10 winb10 clr10 vclr VDD VSS cw_sample
XC10 hold10 ramp vbp busy comp10 VDD VSS cw_comp
XS11 in hold11 win11 winb11 clr11 vclr VDD VSS cw_sample
XC11 hold11 ramp vbp busy comp11 VDD VSS cw_comp
XS12 in hold12 win12 winb12 clr12 vclr VDD VSS cw_sample
XC12 hold12 ramp vbp busy comp12 VDD VSS cw_comp
XS13 in hold13 win13 winb13 clr13 vclr VDD VSS cw_sample
XC13 hold13 ramp vbp busy comp13 VDD VSS cw_comp
XS14 in hold14 win14 winb14 clr14 vclr VDD VSS cw_sample
XC14 hold14 ramp vbp busy comp14 VDD VSS cw_comp
XS15 in hold15 win15 winb15 clr15 vclr VDD VSS cw_sample
XC15 hold15 ramp vbp busy comp15 VDD VSS cw_comp
XSD1 in holdd1 VSS VDD VDD vclr VDD VSS cw_sample
XCD1 holdd1 ramp vbp busy compd1 VDD VSS cw_comp
.ends cw_array
