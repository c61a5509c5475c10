cuewave hold: movement of a held sample after its window closes, input slewing at +-0.6 mV/ps through the close
* the cells alone, from their files (inside cw_array they are drawn and extracted)
.include $ROOT/cells/cw_sample.spice
.include $ROOT/cells/cw_comp.spice
* Cell 8 of the line (cw_sample + cw_comp) with the other 15 windows loaded by their sampling
* cells. The input comes through 50 ohm into cw_term; it slews at 0.6 V/ns from 0.3 ns before
* window 8 closes until 0.1 ns after, then stays (a 0.15 V, 600 MHz sine's steepest point).
* As during a record, busy is low: the comparator is in its follower mode and the ramp line is
* parked at VDD through the buffer's park switch (~1 kohm).
* A first, flat run finds the close (win8 through VDD/2) at this corner. Figure: drift_lsb, the
* largest excursion of the hold node from its value 0.2 ns after the close, over 0.2-5 ns and both
* slopes, in 10-bit LSB of the 0.45 V ramp.
.param tclose=20n slope=0 vmid=0.325 div=0.5
VDD VDD 0 {vdd}
VSS VSS 0 0
XB vbp vbn vbpc VDD VSS cw_bias

* line: one WCLK pulse of ~8.5 stage delays, RUN high, synchroniser preset to run
VCT vct 0 1.0
RCT vct VCTRL 1k
VWC wsrc 0 PWL(0 0 1n 0 1.1n {vdd} 4.6n {vdd} 4.7n 0)
RWC wsrc WCLK 50
VRN rsrc 0 {vdd}
RRN rsrc RUN 50
XL WCLK RUN VCTRL win0 win1 win2 win3 win4 win5 win6 win7 win8 win9 win10 win11 win12 win13 win14 win15
+ winb0 winb1 winb2 winb3 winb4 winb5 winb6 winb7 winb8 winb9 winb10 winb11 winb12 winb13 winb14 winb15
+ clr0 clr1 clr2 clr3 clr4 clr5 clr6 clr7 clr8 clr9 clr10 clr11 clr12 clr13 clr14 clr15 vbn VDD VSS cw_vcdl
.ic v(xl.xsync.a1)=0 v(xl.xsync.a2)=1.6 v(xl.xsync.a3)=0 v(xl.xsync.b1)=1.6 v(xl.xsync.q1)=0
+ v(xl.xsync.b3)=1.6 v(xl.xsync.c1)=0 v(xl.xsync.c2)=1.6 v(xl.xsync.c3)=0 v(xl.xsync.d1)=1.6
+ v(xl.xsync.q2)=0 v(xl.xsync.d3)=1.6

* references and input
VCL csrc 0 0.325
RCL csrc vclr 10
VCM vcm0 0 0.325
RCM vcm0 vcm 0.5
* the EMF about VCM is the wanted move at IN over the termination's divider (div)
VG gen 0 PWL(0 {0.325+(vmid-slope*0.3-0.325)/div} {tclose-0.3n} {0.325+(vmid-slope*0.3-0.325)/div}
+ {tclose+0.1n} {0.325+(vmid+slope*0.1-0.325)/div} 100n {0.325+(vmid+slope*0.1-0.325)/div})
RG gen in 50
XT in vcm cw_term
VRP rps 0 {vdd}
RRP rps ramp 1k
VBZ busy 0 0

* cells
XS0 in h0 win0 winb0 clr0 vclr VDD VSS cw_sample
XS1 in h1 win1 winb1 clr1 vclr VDD VSS cw_sample
XS2 in h2 win2 winb2 clr2 vclr VDD VSS cw_sample
XS3 in h3 win3 winb3 clr3 vclr VDD VSS cw_sample
XS4 in h4 win4 winb4 clr4 vclr VDD VSS cw_sample
XS5 in h5 win5 winb5 clr5 vclr VDD VSS cw_sample
XS6 in h6 win6 winb6 clr6 vclr VDD VSS cw_sample
XS7 in h7 win7 winb7 clr7 vclr VDD VSS cw_sample
XS8 in hold win8 winb8 clr8 vclr VDD VSS cw_sample
XC8 hold ramp vbp busy out VDD VSS cw_comp
XS9 in h9 win9 winb9 clr9 vclr VDD VSS cw_sample
XS10 in h10 win10 winb10 clr10 vclr VDD VSS cw_sample
XS11 in h11 win11 winb11 clr11 vclr VDD VSS cw_sample
XS12 in h12 win12 winb12 clr12 vclr VDD VSS cw_sample
XS13 in h13 win13 winb13 clr13 vclr VDD VSS cw_sample
XS14 in h14 win14 winb14 clr14 vclr VDD VSS cw_sample
XS15 in h15 win15 winb15 clr15 vclr VDD VSS cw_sample
Cout out 0 10f

.control
set num_threads=1
save hold win8 VDD in

* the termination's divider at this corner: 0.5 at 50 ohm, ~0.55 with high poly
alterparam vmid=0.525
reset
op
let divv = (v(in)-0.325)/0.4
set divs = $&divv
alterparam div=$divs
alterparam vmid=0.325
reset

* flat run: the close at this corner (an LSB is 0.45 V / 1024 = 0.439 mV)
tran 20p 13n
let vh = 0.5*v(VDD)[0]
meas tran tc when v(win8)=$&vh fall=1
let t02v = tc + 0.2e-9
let t50v = tc + 5e-9
let tendv = tc + 5.2e-9
set tcs = $&tc
set t02 = $&t02v
set t50 = $&t50v
set tend = $&tendv
alterparam tclose=$tcs

* rising input
alterparam slope=0.6
reset
tran 20p $tend
meas tran ru02 find v(hold) at=$t02
meas tran rumax max v(hold) from=$t02 to=$t50
meas tran rumin min v(hold) from=$t02 to=$t50
let up = (rumax-ru02)/4.39453125e-4
if (ru02-rumin)/4.39453125e-4 > up
  let up = (ru02-rumin)/4.39453125e-4
end
set upv = $&up

* falling input
alterparam slope=-0.6
reset
tran 20p $tend
meas tran rd02 find v(hold) at=$t02
meas tran rdmax max v(hold) from=$t02 to=$t50
meas tran rdmin min v(hold) from=$t02 to=$t50
let down = (rdmax-rd02)/4.39453125e-4
if (rd02-rdmin)/4.39453125e-4 > down
  let down = (rd02-rdmin)/4.39453125e-4
end
let worst = down
if $upv > down
  let worst = $upv
end
echo "close_s = $tcs"
echo "divider = $divs"
echo "drift_up_lsb = $upv"
echo "drift_down_lsb = $&down"
echo "drift_lsb = $&worst"
.endc
.end
