* convert: 0.325 V written into all 16 cells, stop, one 10-bit conversion (offset and power benches)
* The whole channel (cw_channel, every analog block on transistors). IN is fed by a 50 ohm
* generator at 0.325 V; the write clock runs three frames (T = 12 ns, 6.4 ns high, VCTRL =
* 1.0 V) and RUN falls; the ramp is released at t_rel for 1024 counts of 4 ns (10-bit mode,
* trim code 32). The logic's ramp_rst, mode8 and trim levels come from 1 kohm drivers with
* 100 ps edges (the logic itself is not simulated here: its power is not counted).
*   offset: offset_k = ramp at comp_k's rising edge - the input at IN; sigma_mv is the
*           standard deviation (n - 1) over the 16 cells, before pedestal subtraction.
*   power:  convert_mw = average VDD current x VDD over the conversion (termination and
*           logic excluded: the termination returns to VCM, the logic is not on VDD).
.include $ROOT/cells/cw_channel.spice
.param t_rel=100n
.param t_end={t_rel + 4096n}
Vdd vdd 0 {vdd}
Vcm vcm0 0 0.325
Rcm vcm0 vcm 0.5
Vclr vclr0 0 0.325
Rclr vclr0 vclr 10
Vg gen 0 0.325
Rg gen in 50
Vct vcts 0 1.0
Rct vcts vctrl 1k
* WCLK: six periods, then held low once the line has stopped (a clock left running would
* only toggle the stopped line's input stage: tens of uW, left out of convert_mw)
Vw wcs 0 pwl(0 0 2n 0 2.1n {vdd} 8.4n {vdd} 8.5n 0 14n 0 14.1n {vdd} 20.4n {vdd} 20.5n 0
+ 26n 0 26.1n {vdd} 32.4n {vdd} 32.5n 0 38n 0 38.1n {vdd} 44.4n {vdd} 44.5n 0
+ 50n 0 50.1n {vdd} 56.4n {vdd} 56.5n 0 62n 0 62.1n {vdd} 68.4n {vdd} 68.5n 0)
Rw wcs wclk 50
Vrun runs 0 pwl(0 {vdd} 41n {vdd} 41.1n 0)
Rrun runs run 50
Vrr rrs 0 pwl(0 {vdd} {t_rel} {vdd} {t_rel+100p} 0 {t_end} 0 {t_end+100p} {vdd})
Rrr rrs ramp_rst 1k
Vm8 m8s 0 0
Rm8 m8s mode8 1k
Vtlo tlo 0 0
Vthi this 0 {vdd}
Rt0 tlo trim0 1k
Rt1 tlo trim1 1k
Rt2 tlo trim2 1k
Rt3 tlo trim3 1k
Rt4 tlo trim4 1k
Rt5 this trim5 1k
XCH in vcm vclr vctrl wclk run ramp_rst mode8 trim0 trim1 trim2 trim3 trim4 trim5
+ comp0 comp1 comp2 comp3 comp4 comp5 comp6 comp7 comp8 comp9 comp10 comp11 comp12 comp13 comp14 comp15
+ vdd 0 cw_channel
* the logic's comparator inputs: ~10 fF of wire and gate each
Cl0 comp0 0 10f
Cl1 comp1 0 10f
Cl2 comp2 0 10f
Cl3 comp3 0 10f
Cl4 comp4 0 10f
Cl5 comp5 0 10f
Cl6 comp6 0 10f
Cl7 comp7 0 10f
Cl8 comp8 0 10f
Cl9 comp9 0 10f
Cl10 comp10 0 10f
Cl11 comp11 0 10f
Cl12 comp12 0 10f
Cl13 comp13 0 10f
Cl14 comp14 0 10f
Cl15 comp15 0 10f
.control
set num_threads=1
save vdd xch.ramp_a in vdd#branch comp0 comp1 comp2 comp3 comp4 comp5 comp6 comp7 comp8 comp9 comp10 comp11 comp12 comp13 comp14 comp15
tran 1n 4250n
let vh = 0.5*v(vdd)[0]
meas tran vin find v(in) at=90n
let n = 0
let s1 = 0
let s2 = 0
let k = 0
while k < 16
  let tr = -1
  meas tran tr find v(xch.ramp_a) when v(comp$&k)=vh rise=1 td=100n
  if tr > 0
    let off = tr - vin
    let n = n + 1
    let s1 = s1 + off
    let s2 = s2 + off*off
  end
  let k = k + 1
end
meas tran iavg avg i(vdd) from=100n to=4196n
let p = -iavg*v(vdd)[0]*1e3
if n = 16
  let mean = s1/16
  let sigma_mv = sqrt((s2 - 16*mean*mean)/15)*1e3
  let mean_mv = mean*1e3
  echo "mean_mv = $&mean_mv"
  echo "sigma_mv = $&sigma_mv"
  echo "convert_mw = $&p"
else
  echo "convert: only $&n of 16 comparators fired"
end
.endc
.end
