cuewave vcdl: stage delay of the delay line at both ends of the VCTRL window, loaded by the array's switches
* the sampling cell alone, from its file (inside cw_array it is drawn and extracted)
.include $ROOT/cells/cw_sample.spice
* cw_vcdl drives 16 cw_sample cells (the real write, dummy and clear switches); in from 0.325 V
* through 25 ohm (the terminated input line), vclr 0.325 V through 100 ohm. WCLK through 50 ohm
* with 100 ps edges, RUN high; the synchroniser starts in its run state (.ic), so the first WCLK
* pulse enters the line. Two runs: VCTRL = 1.4 V (fast end) with T = 6 ns, high 3.2 ns, and
* VCTRL = 0.6 V (slow end) with T = 40 ns, high 20 ns (T >= 16 stage delays at every corner).
* Figure: mean falling-edge delay per stage over the inner stages t2 -> t14 (12 stages).
* vbn from the project's bias reference cw_bias (vbp, vbpc unloaded here).
.param vctrl=1.4 tper=6n thigh=3.2n
VDD VDD 0 {vdd}
VSS VSS 0 0
XB vbp vbn vbpc VDD VSS cw_bias
VCT vct 0 {vctrl}
RCT vct VCTRL 1k
VWC wsrc 0 PULSE(0 {vdd} 1n 100p 100p {thigh-100p} {tper})
RWC wsrc WCLK 50
VRN rsrc 0 {vdd}
RRN rsrc RUN 50
VIN isrc 0 0.325
RIN isrc in 25
VCL csrc 0 0.325
RCL csrc vclr 100
XL WCLK RUN VCTRL win0 win1 win2 win3 win4 win5 win6 win7 win8 win9 win10 win11 win12 win13 win14 win15
+ winb0 winb1 winb2 winb3 winb4 winb5 winb6 winb7 winb8 winb9 winb10 winb11 winb12 winb13 winb14 winb15
+ clr0 clr1 clr2 clr3 clr4 clr5 clr6 clr7 clr8 clr9 clr10 clr11 clr12 clr13 clr14 clr15 vbn VDD VSS cw_vcdl
* synchroniser preset to 'run' (RUN high sampled twice): q1 = q2 = NOT RUN = 0
.ic v(xl.xsync.a1)=0 v(xl.xsync.a2)=1.6 v(xl.xsync.a3)=0 v(xl.xsync.b1)=1.6 v(xl.xsync.q1)=0
+ v(xl.xsync.b3)=1.6 v(xl.xsync.c1)=0 v(xl.xsync.c2)=1.6 v(xl.xsync.c3)=0 v(xl.xsync.d1)=1.6
+ v(xl.xsync.q2)=0 v(xl.xsync.d3)=1.6
XC0 in h0 win0 winb0 clr0 vclr VDD VSS cw_sample
XC1 in h1 win1 winb1 clr1 vclr VDD VSS cw_sample
XC2 in h2 win2 winb2 clr2 vclr VDD VSS cw_sample
XC3 in h3 win3 winb3 clr3 vclr VDD VSS cw_sample
XC4 in h4 win4 winb4 clr4 vclr VDD VSS cw_sample
XC5 in h5 win5 winb5 clr5 vclr VDD VSS cw_sample
XC6 in h6 win6 winb6 clr6 vclr VDD VSS cw_sample
XC7 in h7 win7 winb7 clr7 vclr VDD VSS cw_sample
XC8 in h8 win8 winb8 clr8 vclr VDD VSS cw_sample
XC9 in h9 win9 winb9 clr9 vclr VDD VSS cw_sample
XC10 in h10 win10 winb10 clr10 vclr VDD VSS cw_sample
XC11 in h11 win11 winb11 clr11 vclr VDD VSS cw_sample
XC12 in h12 win12 winb12 clr12 vclr VDD VSS cw_sample
XC13 in h13 win13 winb13 clr13 vclr VDD VSS cw_sample
XC14 in h14 win14 winb14 clr14 vclr VDD VSS cw_sample
XC15 in h15 win15 winb15 clr15 vclr VDD VSS cw_sample
.options method=gear
.control
set num_threads=1
save xl.t2 xl.t14 win7 winb7 clr7 xl.t7
* ---- fast end
alterparam vctrl=1.4
alterparam tper=6n
alterparam thigh=3.2n
reset
tran 50p 20n
let vh = 0.5*v(VDD)[0]
let tf2 = -1
let tf14 = -1
meas tran tf2 when v(xl.t2)=$&vh fall=1
meas tran tf14 when v(xl.t14)=$&vh fall=1
let tr2 = -1
let tr14 = -1
meas tran tr2 when v(xl.t2)=$&vh rise=1
meas tran tr14 when v(xl.t14)=$&vh rise=1
let dw = 1e12*((tf14 - tr14) - (tf2 - tr2))/12
echo "vcdl: fast end: high time grows by $&dw ps a stage"
let dfast = 1e12*(tf14 - tf2)/12
set okf = 0
if tf2 gt 0 and tf14 gt tf2
  set okf = 1
  set dfs = "$&dfast"
end
* ---- slow end
alterparam vctrl=0.6
alterparam tper=40n
alterparam thigh=20n
reset
tran 100p 75n
let vh = 0.5*v(VDD)[0]
let tf2 = -1
let tf14 = -1
meas tran tf2 when v(xl.t2)=$&vh fall=1
meas tran tf14 when v(xl.t14)=$&vh fall=1
let tr2 = -1
let tr14 = -1
meas tran tr2 when v(xl.t2)=$&vh rise=1
meas tran tr14 when v(xl.t14)=$&vh rise=1
let dw = 1e12*((tf14 - tr14) - (tf2 - tr2))/12
echo "vcdl: slow end: high time grows by $&dw ps a stage"
let dslow = 1e12*(tf14 - tf2)/12
set oks = 0
if tf2 gt 0 and tf14 gt tf2
  set oks = 1
  set dss = "$&dslow"
end
if $okf = 1
  echo "delay_fast_ps = $dfs"
else
  echo "vcdl: fast-end measure failed"
end
if $oks = 1
  echo "delay_slow_ps = $dss"
else
  echo "vcdl: slow-end measure failed"
end
.endc
.end
