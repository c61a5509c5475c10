cuewave runphase: RUN's fall swept around a WCLK rising and falling edge; shortest pulse on node 0 (R3)
* The whole line (cw_vcdl) with its 16 cells (cw_sample), in = 0.475 V through 25 ohm so that a
* cell cleared without a window after it is seen near vclr = 0.325 V (through 100 ohm).
* VCTRL = 1.4 V (fast end); WCLK T = 4.4 ns, high 2.2 ns, 100 ps edges, through 50 ohm.
* RUN falls (100 ps edge, 50 ohm) at the 4th WCLK rising edge + phase, phase -300..+300 ps in
* 20 ps steps (31 runs), then at the 4th falling edge + phase (31 runs): 62 transients. 20 ps,
* not 5 ps: each transient of the whole line takes ~15-25 s, so the sweep takes ~25 min.
* Figures:
*   runt_min_ps     shortest high pulse on node 0 (tap 0) over all runs (R3: >= T/2 - 50 ps)
*   gclk_min_ps     shortest high pulse at the gate's output over all runs
*   near_vclr_max   most cells left within 50 mV of vclr once the line has run out (R3: 0)
*   stop_edges_min, stop_edges_max  WCLK pulses that entered the line after RUN fell (R4)
* vbn from the project's bias reference cw_bias (vbp, vbpc unloaded here).
.param tper=4.4n trf=14.05n
VDD VDD 0 {vdd}
VSS VSS 0 0
XB vbp vbn vbpc VDD VSS cw_bias
VCT vct 0 1.4
RCT vct VCTRL 1k
VWC wsrc 0 PULSE(0 {vdd} 1n 100p 100p {tper/2-100p} {tper})
RWC wsrc WCLK 50
VRN rsrc 0 PWL(0 {vdd} {trf-50p} {vdd} {trf+50p} 0)
RRN rsrc RUN 50
VIN isrc 0 0.475
RIN isrc in 25
VCL csrc 0 0.325
RCL csrc vclr 100
XL WCLK RUN VCTRL win0 win1 win2 win3 win4 win5 win6 win7 win8 win9 win10 win11 win12 win13 win14 win15
+ winb0 winb1 winb2 winb3 winb4 winb5 winb6 winb7 winb8 winb9 winb10 winb11 winb12 winb13 winb14 winb15
+ clr0 clr1 clr2 clr3 clr4 clr5 clr6 clr7 clr8 clr9 clr10 clr11 clr12 clr13 clr14 clr15 vbn VDD VSS cw_vcdl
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
save xl.t0 xl.gclk h0 h1 h2 h3 h4 h5 h6 h7 h8 h9 h10 h11 h12 h13 h14 h15
* accumulators live in shell variables: each tran makes a new plot
set rwmin = 1
set gwmin = 1
set nearmax = -1
set nsmin = 100
set nsmax = -1
set nruns = 0
foreach edge 0 1
  foreach ph -300 -280 -260 -240 -220 -200 -180 -160 -140 -120 -100 -80 -60 -40 -20 0 20 40 60 80 100 120 140 160 180 200 220 240 260 280 300
    * 4th rising edge of WCLK (50% point) at 1.05 ns + 3 T; its falling edge T/2 later
    let trf = 1.05e-9 + 3*4.4e-9 + 0.5*4.4e-9*$edge + $ph*1e-12
    set trfs = "$&trf"
    alterparam trf = $trfs
    reset
    tran 25p 32n
    let vh = 0.5*v(VDD)[0]
    set vhs = "$&vh"
    let nl = length(time)-1
    * cells left near vclr at the end (the line has run out by then)
    let nnear = 0
    foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let hk = v(h$k)
      if abs(hk[nl] - 0.325) lt 0.05
        let nnear = nnear + 1
      end
    end
    set nns = "$&nnear"
    if nnear gt $nearmax
      set nearmax = "$&nnear"
    end
    linearize xl.t0 xl.gclk
    let vh = $vhs
    let np = length(time)
    let hi0 = v(xl.t0) gt vh
    let hig = v(xl.gclk) gt vh
    let rwmin = $rwmin
    let gwmin = $gwmin
    let i = 1
    let r0 = -1
    let rg = -1
    let nafter = 0
    while i lt np
      if hi0[i] gt hi0[i-1]
        let r0 = time[i]
      end
      if hi0[i] lt hi0[i-1] and r0 gt 0
        if time[i] - r0 lt rwmin
          let rwmin = time[i] - r0
        end
      end
      if hig[i] gt hig[i-1]
        let rg = time[i]
        if rg gt $trfs
          let nafter = nafter + 1
        end
      end
      if hig[i] lt hig[i-1] and rg gt 0
        if time[i] - rg lt gwmin
          let gwmin = time[i] - rg
        end
      end
      let i = i + 1
    end
    set rwmin = "$&rwmin"
    set gwmin = "$&gwmin"
    if nafter lt $nsmin
      set nsmin = "$&nafter"
    end
    if nafter gt $nsmax
      set nsmax = "$&nafter"
    end
    let nr = $nruns + 1
    set nruns = "$&nr"
    echo "run edge $edge phase $ph ps: pulses after RUN fell $&nafter, cells near vclr $nns"
    destroy all
  end
end
let runt_min_ps = $rwmin*1e12
let gclk_min_ps = $gwmin*1e12
let ok = 0
if $nruns = 62 and $rwmin lt 1 and $gwmin lt 1 and $nearmax ge 0
  let ok = 1
end
if ok = 1
  echo "runt_min_ps = $&runt_min_ps"
  echo "gclk_min_ps = $&gclk_min_ps"
  echo "near_vclr_max = $nearmax"
  echo "stop_edges_min = $nsmin"
  echo "stop_edges_max = $nsmax"
else
  echo "runphase: a run or a measure failed"
end
.endc
.end
