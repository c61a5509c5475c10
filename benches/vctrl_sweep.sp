cuewave vctrl_sweep: stage delay of the delay line against VCTRL from 0.3 to 1.8 V (R8)
* The vcdl bench's circuit: cw_vcdl driving 16 cw_sample cells, in = 0.325 V through 25 ohm,
* vclr 0.325 V through 100 ohm, WCLK through 50 ohm with 100 ps edges, RUN high. VCTRL steps
* 0.3 .. 1.8 V by 0.1 V; WCLK T = 40 ns, high 20 ns up to 0.8 V, 20 ns / 10 ns up to 1.1 V,
* 6 ns / 3.2 ns above (T >= 16 stage delays); the synchroniser starts in its run state (.ic).
* Figures: the mean falling-edge delay per stage t2 -> t14 at each step (delay_ps_at_mv300 ..
* delay_ps_at_mv1800, VCTRL in mV), and the least and the most of them (delay_min_ps, delay_max_ps): the line
* must carry a pulse at every step (the floor current, R8).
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
save xl.t2 xl.t14
set nok = 0
set dmin = 1e9
set dmax = 0
foreach mv 300 400 500 600 700 800 900 1000 1100 1200 1300 1400 1500 1600 1700 1800
  let vcv = $mv/1000
  set vcs = "$&vcv"
  alterparam vctrl=$vcs
  if $mv le 850
    alterparam tper=40n
    alterparam thigh=20n
  end
  if $mv gt 850 and $mv le 1150
    alterparam tper=20n
    alterparam thigh=10n
  end
  if $mv gt 1150
    alterparam tper=6n
    alterparam thigh=3.2n
  end
  reset
  if $mv le 850
    tran 100p 75n
  end
  if $mv gt 850 and $mv le 1150
    tran 50p 40n
  end
  if $mv gt 1150
    tran 50p 20n
  end
  let vh = 0.5*v(VDD)[0]
  let tf2 = -1
  let tf14 = -1
  meas tran tf2 when v(xl.t2)=$&vh fall=1
  meas tran tf14 when v(xl.t14)=$&vh fall=1
  let d = 1e12*(tf14 - tf2)/12
  if tf2 gt 0 and tf14 gt tf2
    let n = $nok + 1
    set nok = "$&n"
    echo "delay_ps_at_mv$mv = $&d"
    if d lt $dmin
      set dmin = "$&d"
    end
    if d gt $dmax
      set dmax = "$&d"
    end
  end
  destroy all
end
if $nok = 16
  echo "delay_min_ps = $dmin"
  echo "delay_max_ps = $dmax"
else
  echo "vctrl_sweep: $nok of 16 steps measured"
end
.endc
.end
