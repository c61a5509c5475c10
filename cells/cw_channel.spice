* cw_channel: the whole analog channel of cuewave: termination, 16-cell array,
* delay line, bias reference, ramp and ramp buffer. The logic (cw_ctrl) joins it at
* ramp_rst, mode8, trim<7:0> and comp<15:0>.
*   IN VCM    input and its 50 ohm termination's return (0.325 V)
*   VCLR      clear reference (0.325 V, its own pin; also sets the ramp start x 4/13)
*   VCTRL     delay-line control voltage      WCLK RUN   write clock and run/stop
*   ramp_rst  high = ramp held at its start    mode8      high = 8-bit conversion
.subckt cw_channel IN VCM VCLR VCTRL WCLK RUN ramp_rst busy mode8
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7
+ comp0 comp1 comp2 comp3 comp4 comp5 comp6 comp7 comp8 comp9 comp10 comp11 comp12 comp13 comp14 comp15
+ VDD VSS
XTERM IN VCM cw_term
XBIAS vbp vbn vbpc VDD VSS cw_bias
XBCOPY vbn vbpa VDD VSS cw_bcopy
XVCDL WCLK RUN VCTRL
+ win0 win1 win2 win3 win4 win5 win6 win7 win8 win9 win10 win11 win12 win13 win14 win15
+ winb0 winb1 winb2 winb3 winb4 winb5 winb6 winb7 winb8 winb9 winb10 winb11 winb12 winb13 winb14 winb15
+ clr0 clr1 clr2 clr3 clr4 clr5 clr6 clr7 clr8 clr9 clr10 clr11 clr12 clr13 clr14 clr15
+ vbn VDD VSS cw_vcdl
XRAMP vbp vbpc VCLR ramp_rst mode8 trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7
+ rampc VDD VSS cw_ramp
XRBUF rampc ramp vbp busy VDD VSS cw_rampbuf
* Ramp line from the buffer to the array: ~150 um of met2, ~30 fF, ~20 ohm.
Rw_ramp ramp ramp_a 20
Cw_rampbuf ramp VSS 15f
* Input line from the termination to the array: ~100 um of met3, ~20 fF, ~2 ohm.
Rw_in IN in_a 2
Cw_in_a in_a VSS 20f
XARR in_a VCLR ramp_a vbpa busy
+ win0 win1 win2 win3 win4 win5 win6 win7 win8 win9 win10 win11 win12 win13 win14 win15
+ winb0 winb1 winb2 winb3 winb4 winb5 winb6 winb7 winb8 winb9 winb10 winb11 winb12 winb13 winb14 winb15
+ clr0 clr1 clr2 clr3 clr4 clr5 clr6 clr7 clr8 clr9 clr10 clr11 clr12 clr13 clr14 clr15
+ comp0 comp1 comp2 comp3 comp4 comp5 comp6 comp7 comp8 comp9 comp10 comp11 comp12 comp13 comp14 comp15
+ VDD VSS cw_array
.ends cw_channel
