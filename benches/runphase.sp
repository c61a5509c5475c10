cuewave runphase: RUN's fall swept around a WCLK rising and falling edge, gate and first three stages; shortest pulse on node 0 (R3)
* The front of the line as cw_vcdl wires it (synchroniser and gate, stages P and 0-3, tap drivers
* 0-3), three cells on taps 0-2, at the product's clock (T = 8 ns, high 4.25 ns).
* The V-to-I, the starving lines' mirror and the soft-edge bias are copied from cw_vcdl, which has
* them inline: keep them in step with cells/cw_vcdl.spice.
* A deck gets no corner name, so VCTRL is searched first for 500 +- 5 ps a stage at the corner.
* Gear with steps of at most 50 ps: the pulse widths read up to 25 ps short of 10 ps steps.
.param tper=8n thigh=4.25n trf=1u vct=1.0
VDD VDD 0 {vdd}
VSS VSS 0 0
XB vbp vbn vbpc VDD VSS cw_bias
VCT vcts 0 {vct}
RCT vcts VCTRL 1k
VWC wsrc 0 PULSE(0 {vdd} 0.95n 100p 100p {thigh-100p} {tper})
RWC wsrc WCLK 50
VRN rsrc 0 PWL(0 {vdd} {trf-50p} {vdd} {trf+50p} 0)
RRN rsrc RUN 50
VIN isrc 0 0.475
RIN isrc in 25
VCL csrc 0 0.325
RCL csrc vclr 100
* ---- synchroniser and gate, as cw_vcdl's XSYNC
XSYNC WCLK RUN gclk VDD VSS cw_vsync
* ---- cw_vcdl's V-to-I, floor current, starving-line mirror and decoupling (copied)
XRV  VCTRL vi sky130_fd_pr__res_generic_po w=0.5 l=85
XDV  vi vi VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS  vi vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCV  vsp vi VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMF  vsp vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMPD vsp vsp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPN vsn vsp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMND vsn vsn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCSP VDD vsp sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCSN vsn VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* ---- cw_vcdl's soft-edge bias for the window drivers (copied)
XMB1 vpw vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2 vpw vpw VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB3 vnw vpw VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB4 vnw vnw VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCPW VDD vpw sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCNW vnw VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* ---- the line's front: stage P, stages 0-2, and stage 3 as tap 2's load (cw_vcdl's XSP, XS0-XS3)
XSP gclk mp tp vsp vsn VDD VSS cw_dstage
XS0 tp m0 t0 vsp vsn VDD VSS cw_dstage
XS1 t0 m1 t1 vsp vsn VDD VSS cw_dstage
XS2 t1 m2 t2 vsp vsn VDD VSS cw_dstage
XS3 t2 m3 t3 vsp vsn VDD VSS cw_dstage
* ---- window and clear drivers of taps 0-2, and tap 3's as m2's load (cw_vcdl's XT0-XT3)
XT0 t0 mp m0 win0 winb0 clr0 vpw vnw VDD VSS cw_tap
XT1 t1 m0 m1 win1 winb1 clr1 vpw vnw VDD VSS cw_tap
XT2 t2 m1 m2 win2 winb2 clr2 vpw vnw VDD VSS cw_tap
XT3 t3 m2 m3 dwin dwinb dclr vpw vnw VDD VSS cw_tap
* ---- cw_vcdl's estimated wires on these taps and inner nodes
Cw_t0 t0 VSS 3f
Cw_t1 t1 VSS 3f
Cw_t2 t2 VSS 3f
Cw_t3 t3 VSS 3f
Cw_mp mp VSS 2f
Cw_m0 m0 VSS 2f
Cw_m1 m1 VSS 2f
Cw_m2 m2 VSS 2f
Cw_m3 m3 VSS 2f
* ---- three sampling cells on taps 0-2
XC0 in h0 win0 winb0 clr0 vclr VDD VSS cw_sample
XC1 in h1 win1 winb1 clr1 vclr VDD VSS cw_sample
XC2 in h2 win2 winb2 clr2 vclr VDD VSS cw_sample
* synchroniser in its run state (q1 = q2 = 0), cells at 0.125 V
.ic v(xsync.a1)=0 v(xsync.a3)=0 v(xsync.q1)=0 v(xsync.c1)=0 v(xsync.c3)=0 v(xsync.q2)=0
+ v(xsync.a2)={vdd} v(xsync.b1)={vdd} v(xsync.b3)={vdd} v(xsync.c2)={vdd} v(xsync.d1)={vdd}
+ v(xsync.d3)={vdd} v(h0)=0.125 v(h1)=0.125 v(h2)=0.125
.options method=gear
.control
set num_threads=1
save t0 t2 gclk h0 h1 h2 xsync.q2
* Crossings of vh are found with vector operations (a loop over the time points runs slowly with
* the circuit loaded): for a signal x, up and dn mark the intervals in which it rises and falls
* through vh, tc is each interval's crossing time by linear interpolation, and tr and tf hold the
* rising and falling crossing times with 10 s in every other place. Shell variables carry the
* state across runs: each tran makes a new plot.
* ---- the clock: VCTRL for 500 ps a stage. RUN stays high (trf = 1 us); one WCLK pulse.
set vc = 1.0
set vca = 0
set dla = 0
set nsearch = 0
set stage = 0
set found = 0
while $found = 0
  alterparam vct = $vc
  alterparam trf = 1u
  reset
  tran 10p 8n
  let vh = 0.5*v(VDD)[0]
  let np = length(time)
  let ta = time[0,np-2]
  let tb = time[1,np-1]
  foreach k 0 2
    let a = v(t$k)[0,np-2]
    let b = v(t$k)[1,np-1]
    let dn = (a ge vh)*(b lt vh)
    let tc = ta + (tb - ta)*(a - vh)/((a - b)*dn + (1 - dn))
    let f$k = vecmin(dn*tc + (1 - dn)*10)
  end
  let dl = (f2 - f0)/2*1e12
  let ns = $nsearch + 1
  set nsearch = "$&ns"
  set stage = "$&dl"
  echo "clock search: VCTRL $vc V, $&dl ps a stage"
  let vcn = $vc
  if f0 ge 5 or f2 ge 5 or f2 le f0
    set found = -1
  else
    if abs(dl - 500) le 5
      set found = 1
    else
      if ns ge 6
        set found = -1
      else
        if ns = 1
          * the rate taken as proportional to VCTRL - 0.6 V (as the channel benches' search)
          let step = ($vc - 0.6)*(dl/500 - 1)
          if step gt 0.3
            let step = 0.3
          end
          if step lt -0.3
            let step = -0.3
          end
          let vcn = $vc + step
        else
          * secant on the stage rate (1 / delay), linear in VCTRL above the V-to-I's knee
          let ra = 1/$dla
          let rb = 1/dl
          let vcn = $vca + (1/500 - ra)*($vc - $vca)/(rb - ra)
        end
        if vcn gt 1.4
          let vcn = 1.4
        end
        if vcn lt 0.6
          let vcn = 0.6
        end
        set vca = "$vc"
        set dla = "$&dl"
        set vc = "$&vcn"
      end
    end
  end
  destroy all
end
* ---- the sweep: accumulators for all runs and for each edge's runs
set rwmin = 1
set gwmin = 1
set nearmax = -1
set nsmin = 100
set nsmax = -1
set wrmin = 100
set nopen = 0
set nruns = 0
if $found = 1
foreach edge 0 1
  set rwe = 1
  set gwe = 1
  set nme = -1
  set nsmine = 100
  set nsmaxe = -1
  * WCLK's first rising edge at 1.0 ns (50 % point), its falling edge 4.25 ns later; the run
  * ends 3 ns after the falling edge of the last pulse that can pass: pulse 1 about the rising
  * edge, pulse 2 about the falling edge
  let tstop = 1.0e-9 + 8e-9 + 4.25e-9 + 3e-9 + 8e-9*$edge
  set tstops = "$&tstop"
  set phs = -300
  while $phs le 300
    let trf = 1.0e-9 + 4.25e-9*$edge + $phs*1e-12
    set trfs = "$&trf"
    alterparam vct = $vc
    alterparam trf = $trfs
    reset
    tran 50p $tstops
    let vh = 0.5*v(VDD)[0]
    let np = length(time)
    let nl = np - 1
    * cells left near vclr, and cells written with the input, at the end
    let nnear = 0
    let nwr = 0
    foreach k 0 1 2
      let hk = v(h$k)[nl]
      let nnear = nnear + (abs(hk - 0.325) lt 0.05)
      let nwr = nwr + (abs(hk - 0.475) lt 0.05)
    end
    if nnear gt $nme
      set nme = "$&nnear"
    end
    if nwr lt $wrmin
      set wrmin = "$&nwr"
    end
    * the gate shut at the end: second flop high, gate output low
    let q2 = v(xsync.q2)[nl]
    let gk = v(gclk)[nl]
    set shut = yes
    if q2 lt vh or gk gt vh
      set shut = no
      let no = $nopen + 1
      set nopen = "$&no"
    end
    * node 0 (tap 0) and the gate's output: shortest high pulse (a rise, then the first fall
    * after it), and the gate's rises after RUN fell
    let ta = time[0,np-2]
    let tb = time[1,np-1]
    foreach sig t0 gclk
      let a = v($sig)[0,np-2]
      let b = v($sig)[1,np-1]
      let up = (a lt vh)*(b ge vh)
      let dn = (a ge vh)*(b lt vh)
      let tc = ta + (tb - ta)*(vh - a)/((b - a)*(up + dn) + (1 - up - dn))
      let tr = up*tc + (1 - up)*10
      let tf = dn*tc + (1 - dn)*10
      let w_$sig = 1
      let rk = vecmin(tr)
      let npl = 0
      while rk lt 5 and npl lt 50
        let fk = vecmin(tf + 10*(tf le rk))
        if fk lt 5 and fk - rk lt w_$sig
          let w_$sig = fk - rk
        end
        let tr = tr + 10*(tr le fk)
        let rk = vecmin(tr)
        let npl = npl + 1
      end
      let na_$sig = floor(mean(up*(tc gt $trfs))*(np - 1) + 0.5)
    end
    let rwrun = w_t0
    let gwrun = w_gclk
    let nafter = na_gclk
    if rwrun lt $rwe
      set rwe = "$&rwrun"
    end
    if gwrun lt $gwe
      set gwe = "$&gwrun"
    end
    if nafter lt $nsmine
      set nsmine = "$&nafter"
    end
    if nafter gt $nsmaxe
      set nsmaxe = "$&nafter"
    end
    let nr = $nruns + 1
    set nruns = "$&nr"
    let rwps = rwrun*1e12
    let gwps = gwrun*1e12
    echo "run edge $edge phase $phs ps: node 0 shortest $&rwps ps, gate $&gwps ps, pulses after RUN fell $&nafter, cells near vclr $&nnear, written $&nwr, gate shut $shut"
    destroy all
    let phn = $phs + 5
    set phs = "$&phn"
  end
  * this edge's figures, and the whole sweep's
  let rwps = $rwe*1e12
  let gwps = $gwe*1e12
  if $edge = 0
    set e0_runt = "$&rwps"
    set e0_gclk = "$&gwps"
    set e0_near = "$nme"
    set e0_smin = "$nsmine"
    set e0_smax = "$nsmaxe"
  else
    set e1_runt = "$&rwps"
    set e1_gclk = "$&gwps"
    set e1_near = "$nme"
    set e1_smin = "$nsmine"
    set e1_smax = "$nsmaxe"
  end
  if $rwe lt $rwmin
    set rwmin = "$rwe"
  end
  if $gwe lt $gwmin
    set gwmin = "$gwe"
  end
  if $nme gt $nearmax
    set nearmax = "$nme"
  end
  if $nsmine lt $nsmin
    set nsmin = "$nsmine"
  end
  if $nsmaxe gt $nsmax
    set nsmax = "$nsmaxe"
  end
  destroy all
end
end
let ok = 0
if $found = 1 and $nruns = 242 and $rwmin lt 1 and $gwmin lt 1 and $nearmax ge 0
  let ok = 1
end
if ok = 1
  let runt_min_ps = $rwmin*1e12
  let gclk_min_ps = $gwmin*1e12
  echo "vctrl_v = $vc"
  echo "stage_ps = $stage"
  echo "runt_min_ps = $&runt_min_ps"
  echo "gclk_min_ps = $&gclk_min_ps"
  echo "near_vclr_max = $nearmax"
  echo "stop_edges_min = $nsmin"
  echo "stop_edges_max = $nsmax"
  echo "runt_min_rise_ps = $e0_runt"
  echo "runt_min_fall_ps = $e1_runt"
  echo "gclk_min_rise_ps = $e0_gclk"
  echo "gclk_min_fall_ps = $e1_gclk"
  echo "near_vclr_rise = $e0_near"
  echo "near_vclr_fall = $e1_near"
  echo "stop_edges_rise_min = $e0_smin"
  echo "stop_edges_rise_max = $e0_smax"
  echo "stop_edges_fall_min = $e1_smin"
  echo "stop_edges_fall_max = $e1_smax"
  echo "written_min = $wrmin"
  echo "gate_open_runs = $nopen"
else
  echo "runphase: the clock search, a run or a measure failed"
end
.endc
.end
