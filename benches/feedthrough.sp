cuewave feedthrough: a held sample's move when the input steps after its window closes
* The 16 cells track 0.325 V at IN, their windows close 0.5 ns apart from 5 ns, and at 20 ns
* the generator steps IN by about +0.2 V (100 ps edge), then by -0.4 V at 40 ns. busy is low:
* the comparators follow their holds and the ramp line is parked at VDD through ~1 kohm.
* A second run without the steps is subtracted, so the holds' own settling after the close
* does not count. Figure: feedthrough_pct, the largest |move of a hold| / |move of IN| over
* the 16 cells and both steps, 15 ns after each step.
.param amp=1
Vdd vdd 0 {vdd}
XB vbp vbn vbpc vdd 0 cw_bias
XBC vbn vbpa vdd 0 cw_bcopy

* input: 50 ohm generator into the termination, the line's wire to the array
Vcm vcm0 0 0.325
Rcm vcm0 vcm 0.5
Vg gen 0 pwl(0 0.325 20n 0.325 20.1n {0.325+0.4*amp} 40n {0.325+0.4*amp} 40.1n {0.325-0.4*amp})
Rg gen in 50
XT in vcm cw_term
Rw_in in in_a 2
Cw_in in_a 0 20f

* clear reference, ramp line parked, busy low
Vclr vclr0 0 0.325
Rclr vclr0 vclr 10
Vpk pks 0 {vdd}
Rpk pks ramp 1k
Vbz busy 0 0

* windows close with 50 ps edges through 100 ohm tap drivers; clears off
Vw0 vw0 0 pwl(0 {vdd} 5.0n {vdd} 5.05n 0)
Rw0 vw0 win0 100
Vb0 vb0 0 pwl(0 0 5.0n 0 5.05n {vdd})
Rb0 vb0 winb0 100
Vw1 vw1 0 pwl(0 {vdd} 5.5n {vdd} 5.55n 0)
Rw1 vw1 win1 100
Vb1 vb1 0 pwl(0 0 5.5n 0 5.55n {vdd})
Rb1 vb1 winb1 100
Vw2 vw2 0 pwl(0 {vdd} 6.0n {vdd} 6.05n 0)
Rw2 vw2 win2 100
Vb2 vb2 0 pwl(0 0 6.0n 0 6.05n {vdd})
Rb2 vb2 winb2 100
Vw3 vw3 0 pwl(0 {vdd} 6.5n {vdd} 6.55n 0)
Rw3 vw3 win3 100
Vb3 vb3 0 pwl(0 0 6.5n 0 6.55n {vdd})
Rb3 vb3 winb3 100
Vw4 vw4 0 pwl(0 {vdd} 7.0n {vdd} 7.05n 0)
Rw4 vw4 win4 100
Vb4 vb4 0 pwl(0 0 7.0n 0 7.05n {vdd})
Rb4 vb4 winb4 100
Vw5 vw5 0 pwl(0 {vdd} 7.5n {vdd} 7.55n 0)
Rw5 vw5 win5 100
Vb5 vb5 0 pwl(0 0 7.5n 0 7.55n {vdd})
Rb5 vb5 winb5 100
Vw6 vw6 0 pwl(0 {vdd} 8.0n {vdd} 8.05n 0)
Rw6 vw6 win6 100
Vb6 vb6 0 pwl(0 0 8.0n 0 8.05n {vdd})
Rb6 vb6 winb6 100
Vw7 vw7 0 pwl(0 {vdd} 8.5n {vdd} 8.55n 0)
Rw7 vw7 win7 100
Vb7 vb7 0 pwl(0 0 8.5n 0 8.55n {vdd})
Rb7 vb7 winb7 100
Vw8 vw8 0 pwl(0 {vdd} 9.0n {vdd} 9.05n 0)
Rw8 vw8 win8 100
Vb8 vb8 0 pwl(0 0 9.0n 0 9.05n {vdd})
Rb8 vb8 winb8 100
Vw9 vw9 0 pwl(0 {vdd} 9.5n {vdd} 9.55n 0)
Rw9 vw9 win9 100
Vb9 vb9 0 pwl(0 0 9.5n 0 9.55n {vdd})
Rb9 vb9 winb9 100
Vw10 vw10 0 pwl(0 {vdd} 10.0n {vdd} 10.05n 0)
Rw10 vw10 win10 100
Vb10 vb10 0 pwl(0 0 10.0n 0 10.05n {vdd})
Rb10 vb10 winb10 100
Vw11 vw11 0 pwl(0 {vdd} 10.5n {vdd} 10.55n 0)
Rw11 vw11 win11 100
Vb11 vb11 0 pwl(0 0 10.5n 0 10.55n {vdd})
Rb11 vb11 winb11 100
Vw12 vw12 0 pwl(0 {vdd} 11.0n {vdd} 11.05n 0)
Rw12 vw12 win12 100
Vb12 vb12 0 pwl(0 0 11.0n 0 11.05n {vdd})
Rb12 vb12 winb12 100
Vw13 vw13 0 pwl(0 {vdd} 11.5n {vdd} 11.55n 0)
Rw13 vw13 win13 100
Vb13 vb13 0 pwl(0 0 11.5n 0 11.55n {vdd})
Rb13 vb13 winb13 100
Vw14 vw14 0 pwl(0 {vdd} 12.0n {vdd} 12.05n 0)
Rw14 vw14 win14 100
Vb14 vb14 0 pwl(0 0 12.0n 0 12.05n {vdd})
Rb14 vb14 winb14 100
Vw15 vw15 0 pwl(0 {vdd} 12.5n {vdd} 12.55n 0)
Rw15 vw15 win15 100
Vb15 vb15 0 pwl(0 0 12.5n 0 12.55n {vdd})
Rb15 vb15 winb15 100
Vc clr 0 0

XA in_a vclr ramp vbpa busy
+ win0 win1 win2 win3 win4 win5 win6 win7 win8 win9 win10 win11 win12 win13 win14 win15
+ winb0 winb1 winb2 winb3 winb4 winb5 winb6 winb7 winb8 winb9 winb10 winb11 winb12 winb13 winb14 winb15
+ clr clr clr clr clr clr clr clr clr clr clr clr clr clr clr clr
+ comp0 comp1 comp2 comp3 comp4 comp5 comp6 comp7 comp8 comp9 comp10 comp11 comp12 comp13 comp14 comp15 vdd 0 cw_array

.control
set num_threads=1
save in xa.hold0 xa.hold1 xa.hold2 xa.hold3 xa.hold4 xa.hold5 xa.hold6 xa.hold7 xa.hold8 xa.hold9 xa.hold10 xa.hold11 xa.hold12 xa.hold13 xa.hold14 xa.hold15
tran 0.1n 56n
meas tran in0 find v(in) at=19n
meas tran in1 find v(in) at=35n
meas tran in2 find v(in) at=55n
meas tran a0_0 find v(xa.hold0) at=19n
meas tran a0_1 find v(xa.hold0) at=35n
meas tran a0_2 find v(xa.hold0) at=55n
meas tran a1_0 find v(xa.hold1) at=19n
meas tran a1_1 find v(xa.hold1) at=35n
meas tran a1_2 find v(xa.hold1) at=55n
meas tran a2_0 find v(xa.hold2) at=19n
meas tran a2_1 find v(xa.hold2) at=35n
meas tran a2_2 find v(xa.hold2) at=55n
meas tran a3_0 find v(xa.hold3) at=19n
meas tran a3_1 find v(xa.hold3) at=35n
meas tran a3_2 find v(xa.hold3) at=55n
meas tran a4_0 find v(xa.hold4) at=19n
meas tran a4_1 find v(xa.hold4) at=35n
meas tran a4_2 find v(xa.hold4) at=55n
meas tran a5_0 find v(xa.hold5) at=19n
meas tran a5_1 find v(xa.hold5) at=35n
meas tran a5_2 find v(xa.hold5) at=55n
meas tran a6_0 find v(xa.hold6) at=19n
meas tran a6_1 find v(xa.hold6) at=35n
meas tran a6_2 find v(xa.hold6) at=55n
meas tran a7_0 find v(xa.hold7) at=19n
meas tran a7_1 find v(xa.hold7) at=35n
meas tran a7_2 find v(xa.hold7) at=55n
meas tran a8_0 find v(xa.hold8) at=19n
meas tran a8_1 find v(xa.hold8) at=35n
meas tran a8_2 find v(xa.hold8) at=55n
meas tran a9_0 find v(xa.hold9) at=19n
meas tran a9_1 find v(xa.hold9) at=35n
meas tran a9_2 find v(xa.hold9) at=55n
meas tran a10_0 find v(xa.hold10) at=19n
meas tran a10_1 find v(xa.hold10) at=35n
meas tran a10_2 find v(xa.hold10) at=55n
meas tran a11_0 find v(xa.hold11) at=19n
meas tran a11_1 find v(xa.hold11) at=35n
meas tran a11_2 find v(xa.hold11) at=55n
meas tran a12_0 find v(xa.hold12) at=19n
meas tran a12_1 find v(xa.hold12) at=35n
meas tran a12_2 find v(xa.hold12) at=55n
meas tran a13_0 find v(xa.hold13) at=19n
meas tran a13_1 find v(xa.hold13) at=35n
meas tran a13_2 find v(xa.hold13) at=55n
meas tran a14_0 find v(xa.hold14) at=19n
meas tran a14_1 find v(xa.hold14) at=35n
meas tran a14_2 find v(xa.hold14) at=55n
meas tran a15_0 find v(xa.hold15) at=19n
meas tran a15_1 find v(xa.hold15) at=35n
meas tran a15_2 find v(xa.hold15) at=55n
alterparam amp=0
reset
tran 0.1n 56n
meas tran b0_0 find v(xa.hold0) at=19n
meas tran b0_1 find v(xa.hold0) at=35n
meas tran b0_2 find v(xa.hold0) at=55n
meas tran b1_0 find v(xa.hold1) at=19n
meas tran b1_1 find v(xa.hold1) at=35n
meas tran b1_2 find v(xa.hold1) at=55n
meas tran b2_0 find v(xa.hold2) at=19n
meas tran b2_1 find v(xa.hold2) at=35n
meas tran b2_2 find v(xa.hold2) at=55n
meas tran b3_0 find v(xa.hold3) at=19n
meas tran b3_1 find v(xa.hold3) at=35n
meas tran b3_2 find v(xa.hold3) at=55n
meas tran b4_0 find v(xa.hold4) at=19n
meas tran b4_1 find v(xa.hold4) at=35n
meas tran b4_2 find v(xa.hold4) at=55n
meas tran b5_0 find v(xa.hold5) at=19n
meas tran b5_1 find v(xa.hold5) at=35n
meas tran b5_2 find v(xa.hold5) at=55n
meas tran b6_0 find v(xa.hold6) at=19n
meas tran b6_1 find v(xa.hold6) at=35n
meas tran b6_2 find v(xa.hold6) at=55n
meas tran b7_0 find v(xa.hold7) at=19n
meas tran b7_1 find v(xa.hold7) at=35n
meas tran b7_2 find v(xa.hold7) at=55n
meas tran b8_0 find v(xa.hold8) at=19n
meas tran b8_1 find v(xa.hold8) at=35n
meas tran b8_2 find v(xa.hold8) at=55n
meas tran b9_0 find v(xa.hold9) at=19n
meas tran b9_1 find v(xa.hold9) at=35n
meas tran b9_2 find v(xa.hold9) at=55n
meas tran b10_0 find v(xa.hold10) at=19n
meas tran b10_1 find v(xa.hold10) at=35n
meas tran b10_2 find v(xa.hold10) at=55n
meas tran b11_0 find v(xa.hold11) at=19n
meas tran b11_1 find v(xa.hold11) at=35n
meas tran b11_2 find v(xa.hold11) at=55n
meas tran b12_0 find v(xa.hold12) at=19n
meas tran b12_1 find v(xa.hold12) at=35n
meas tran b12_2 find v(xa.hold12) at=55n
meas tran b13_0 find v(xa.hold13) at=19n
meas tran b13_1 find v(xa.hold13) at=35n
meas tran b13_2 find v(xa.hold13) at=55n
meas tran b14_0 find v(xa.hold14) at=19n
meas tran b14_1 find v(xa.hold14) at=35n
meas tran b14_2 find v(xa.hold14) at=55n
meas tran b15_0 find v(xa.hold15) at=19n
meas tran b15_1 find v(xa.hold15) at=35n
meas tran b15_2 find v(xa.hold15) at=55n
* the first run's measures stay in its plot, tran1
* the moves in the first run less those of the flat run
let worst = 0
let up = tran1.in1 - tran1.in0
let down = tran1.in2 - tran1.in1
let f1 = abs((tran1.a0_1 - tran1.a0_0) - (b0_1 - b0_0)) / abs(up)
let f2 = abs((tran1.a0_2 - tran1.a0_1) - (b0_2 - b0_1)) / abs(down)
if f1 > worst
  let worst = f1
end
if f2 > worst
  let worst = f2
end
let f1 = abs((tran1.a1_1 - tran1.a1_0) - (b1_1 - b1_0)) / abs(up)
let f2 = abs((tran1.a1_2 - tran1.a1_1) - (b1_2 - b1_1)) / abs(down)
if f1 > worst
  let worst = f1
end
if f2 > worst
  let worst = f2
end
let f1 = abs((tran1.a2_1 - tran1.a2_0) - (b2_1 - b2_0)) / abs(up)
let f2 = abs((tran1.a2_2 - tran1.a2_1) - (b2_2 - b2_1)) / abs(down)
if f1 > worst
  let worst = f1
end
if f2 > worst
  let worst = f2
end
let f1 = abs((tran1.a3_1 - tran1.a3_0) - (b3_1 - b3_0)) / abs(up)
let f2 = abs((tran1.a3_2 - tran1.a3_1) - (b3_2 - b3_1)) / abs(down)
if f1 > worst
  let worst = f1
end
if f2 > worst
  let worst = f2
end
let f1 = abs((tran1.a4_1 - tran1.a4_0) - (b4_1 - b4_0)) / abs(up)
let f2 = abs((tran1.a4_2 - tran1.a4_1) - (b4_2 - b4_1)) / abs(down)
if f1 > worst
  let worst = f1
end
if f2 > worst
  let worst = f2
end
let f1 = abs((tran1.a5_1 - tran1.a5_0) - (b5_1 - b5_0)) / abs(up)
let f2 = abs((tran1.a5_2 - tran1.a5_1) - (b5_2 - b5_1)) / abs(down)
if f1 > worst
  let worst = f1
end
if f2 > worst
  let worst = f2
end
let f1 = abs((tran1.a6_1 - tran1.a6_0) - (b6_1 - b6_0)) / abs(up)
let f2 = abs((tran1.a6_2 - tran1.a6_1) - (b6_2 - b6_1)) / abs(down)
if f1 > worst
  let worst = f1
end
if f2 > worst
  let worst = f2
end
let f1 = abs((tran1.a7_1 - tran1.a7_0) - (b7_1 - b7_0)) / abs(up)
let f2 = abs((tran1.a7_2 - tran1.a7_1) - (b7_2 - b7_1)) / abs(down)
if f1 > worst
  let worst = f1
end
if f2 > worst
  let worst = f2
end
let f1 = abs((tran1.a8_1 - tran1.a8_0) - (b8_1 - b8_0)) / abs(up)
let f2 = abs((tran1.a8_2 - tran1.a8_1) - (b8_2 - b8_1)) / abs(down)
if f1 > worst
  let worst = f1
end
if f2 > worst
  let worst = f2
end
let f1 = abs((tran1.a9_1 - tran1.a9_0) - (b9_1 - b9_0)) / abs(up)
let f2 = abs((tran1.a9_2 - tran1.a9_1) - (b9_2 - b9_1)) / abs(down)
if f1 > worst
  let worst = f1
end
if f2 > worst
  let worst = f2
end
let f1 = abs((tran1.a10_1 - tran1.a10_0) - (b10_1 - b10_0)) / abs(up)
let f2 = abs((tran1.a10_2 - tran1.a10_1) - (b10_2 - b10_1)) / abs(down)
if f1 > worst
  let worst = f1
end
if f2 > worst
  let worst = f2
end
let f1 = abs((tran1.a11_1 - tran1.a11_0) - (b11_1 - b11_0)) / abs(up)
let f2 = abs((tran1.a11_2 - tran1.a11_1) - (b11_2 - b11_1)) / abs(down)
if f1 > worst
  let worst = f1
end
if f2 > worst
  let worst = f2
end
let f1 = abs((tran1.a12_1 - tran1.a12_0) - (b12_1 - b12_0)) / abs(up)
let f2 = abs((tran1.a12_2 - tran1.a12_1) - (b12_2 - b12_1)) / abs(down)
if f1 > worst
  let worst = f1
end
if f2 > worst
  let worst = f2
end
let f1 = abs((tran1.a13_1 - tran1.a13_0) - (b13_1 - b13_0)) / abs(up)
let f2 = abs((tran1.a13_2 - tran1.a13_1) - (b13_2 - b13_1)) / abs(down)
if f1 > worst
  let worst = f1
end
if f2 > worst
  let worst = f2
end
let f1 = abs((tran1.a14_1 - tran1.a14_0) - (b14_1 - b14_0)) / abs(up)
let f2 = abs((tran1.a14_2 - tran1.a14_1) - (b14_2 - b14_1)) / abs(down)
if f1 > worst
  let worst = f1
end
if f2 > worst
  let worst = f2
end
let f1 = abs((tran1.a15_1 - tran1.a15_0) - (b15_1 - b15_0)) / abs(up)
let f2 = abs((tran1.a15_2 - tran1.a15_1) - (b15_2 - b15_1)) / abs(down)
if f1 > worst
  let worst = f1
end
if f2 > worst
  let worst = f2
end
let pct = worst * 100
let upmv = up * 1000
echo "step_up_mv = $&upmv"
echo "feedthrough_pct = $&pct"
.endc
.end
