* cw_array: the error of a held sample when the ramp reaches it
* Every cell tracks the input, then the windows close one after another, 0.5 ns apart as
* in a record, with busy low and the ramp line parked at VDD. At 20 ns busy rises and the
* line falls to its 0.1 V reset level in 0.1 us; once the comparators have settled, the ramp
* rises from there at 2.5 mV/ns. For each cell the figure is its hold node at the moment the
* ramp reaches it (or at the ramp's end, if it never does), less the input line just before
* its window closed: the pedestal, the shift of leaving recording mode, the comparator
* pulling on its input after the close, and the pair coupling the ramp into the hold node.
* Samples at both ends of the span, 0.125 and 0.525 V; the worst cell at the worst level is
* printed.
Vdd vdd 0 {vdd}

* input line: 50 ohm generator and 50 ohm termination to VCM
Vcm vcm 0 0.325
Rt in vcm 50
Vg gen 0 0.725
Rg gen in 50

* clear reference, comparator bias unit at about 5 uA
Vclr vclr0 0 0.325
Rclr vclr0 vclr 100
Rbias vbp 0 110k
XPB vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* busy from the logic, low while the line records
Vbz bzs 0 pwl(0 0 20n 0 20.1n {vdd})
Rbz bzs busy 1k

* ramp line: the buffer's park switch (1 kohm to VDD) while busy is low, then the buffer's
* 200 ohm output, which slews the line down to 0.1 V and releases the ramp at 160 ns
Vpk pks 0 {vdd}
Spk pks ramp vdd busy park
Vr rsrc 0 pwl(0 {vdd} 20n {vdd} 120n 0.1 160n 0.1 360n 0.6)
Sr rsrc ramp busy 0 drive
.model park sw vt=0.9 vh=0 ron=1k roff=1g
.model drive sw vt=0.9 vh=0 ron=200 roff=1g

* windows open from the start, closing with 50 ps edges (100 ohm tap drivers); clear off
Vw0 vw0 0 pwl(0 {vdd} 2.0n {vdd} 2.05n 0)
Rw0 vw0 win0 100
Vb0 vb0 0 pwl(0 0 2.0n 0 2.05n {vdd})
Rb0 vb0 winb0 100
Vw1 vw1 0 pwl(0 {vdd} 2.5n {vdd} 2.55n 0)
Rw1 vw1 win1 100
Vb1 vb1 0 pwl(0 0 2.5n 0 2.55n {vdd})
Rb1 vb1 winb1 100
Vw2 vw2 0 pwl(0 {vdd} 3.0n {vdd} 3.05n 0)
Rw2 vw2 win2 100
Vb2 vb2 0 pwl(0 0 3.0n 0 3.05n {vdd})
Rb2 vb2 winb2 100
Vw3 vw3 0 pwl(0 {vdd} 3.5n {vdd} 3.55n 0)
Rw3 vw3 win3 100
Vb3 vb3 0 pwl(0 0 3.5n 0 3.55n {vdd})
Rb3 vb3 winb3 100
Vw4 vw4 0 pwl(0 {vdd} 4.0n {vdd} 4.05n 0)
Rw4 vw4 win4 100
Vb4 vb4 0 pwl(0 0 4.0n 0 4.05n {vdd})
Rb4 vb4 winb4 100
Vw5 vw5 0 pwl(0 {vdd} 4.5n {vdd} 4.55n 0)
Rw5 vw5 win5 100
Vb5 vb5 0 pwl(0 0 4.5n 0 4.55n {vdd})
Rb5 vb5 winb5 100
Vw6 vw6 0 pwl(0 {vdd} 5.0n {vdd} 5.05n 0)
Rw6 vw6 win6 100
Vb6 vb6 0 pwl(0 0 5.0n 0 5.05n {vdd})
Rb6 vb6 winb6 100
Vw7 vw7 0 pwl(0 {vdd} 5.5n {vdd} 5.55n 0)
Rw7 vw7 win7 100
Vb7 vb7 0 pwl(0 0 5.5n 0 5.55n {vdd})
Rb7 vb7 winb7 100
Vw8 vw8 0 pwl(0 {vdd} 6.0n {vdd} 6.05n 0)
Rw8 vw8 win8 100
Vb8 vb8 0 pwl(0 0 6.0n 0 6.05n {vdd})
Rb8 vb8 winb8 100
Vw9 vw9 0 pwl(0 {vdd} 6.5n {vdd} 6.55n 0)
Rw9 vw9 win9 100
Vb9 vb9 0 pwl(0 0 6.5n 0 6.55n {vdd})
Rb9 vb9 winb9 100
Vw10 vw10 0 pwl(0 {vdd} 7.0n {vdd} 7.05n 0)
Rw10 vw10 win10 100
Vb10 vb10 0 pwl(0 0 7.0n 0 7.05n {vdd})
Rb10 vb10 winb10 100
Vw11 vw11 0 pwl(0 {vdd} 7.5n {vdd} 7.55n 0)
Rw11 vw11 win11 100
Vb11 vb11 0 pwl(0 0 7.5n 0 7.55n {vdd})
Rb11 vb11 winb11 100
Vw12 vw12 0 pwl(0 {vdd} 8.0n {vdd} 8.05n 0)
Rw12 vw12 win12 100
Vb12 vb12 0 pwl(0 0 8.0n 0 8.05n {vdd})
Rb12 vb12 winb12 100
Vw13 vw13 0 pwl(0 {vdd} 8.5n {vdd} 8.55n 0)
Rw13 vw13 win13 100
Vb13 vb13 0 pwl(0 0 8.5n 0 8.55n {vdd})
Rb13 vb13 winb13 100
Vw14 vw14 0 pwl(0 {vdd} 9.0n {vdd} 9.05n 0)
Rw14 vw14 win14 100
Vb14 vb14 0 pwl(0 0 9.0n 0 9.05n {vdd})
Rb14 vb14 winb14 100
Vw15 vw15 0 pwl(0 {vdd} 9.5n {vdd} 9.55n 0)
Rw15 vw15 win15 100
Vb15 vb15 0 pwl(0 0 9.5n 0 9.55n {vdd})
Rb15 vb15 winb15 100
Vc clr 0 0

XA in vclr ramp vbp busy
+ win0 win1 win2 win3 win4 win5 win6 win7 win8 win9 win10 win11 win12 win13 win14 win15
+ winb0 winb1 winb2 winb3 winb4 winb5 winb6 winb7 winb8 winb9 winb10 winb11 winb12 winb13 winb14 winb15
+ clr clr clr clr clr clr clr clr clr clr clr clr clr clr clr clr
+ comp0 comp1 comp2 comp3 comp4 comp5 comp6 comp7 comp8 comp9 comp10 comp11 comp12 comp13 comp14 comp15
+ vdd 0 cw_array

.control
set num_threads=1
save v(in) v(ramp) v(xa.hold0) v(xa.hold1) v(xa.hold2) v(xa.hold3) v(xa.hold4) v(xa.hold5) v(xa.hold6) v(xa.hold7) v(xa.hold8) v(xa.hold9) v(xa.hold10) v(xa.hold11) v(xa.hold12) v(xa.hold13) v(xa.hold14) v(xa.hold15)
let worst = -1
let nok = 0
let err = 0
let j = 0
let emf = vector(2)
let emf[0] = -0.075
let emf[1] = 0.725
while j < 2
  alter vg dc = emf[j]
  tran 0.5n 360n
  let vin = v(in)
  let ramp = v(ramp)
  let n = length(time) - 1
  let k = 0
  while k < 16
    let h = v(xa.hold$&k)
    * the input just before this cell's window closes
    let ic = 0
    while time[ic] < (1.9e-9 + k*0.5e-9)
      let ic = ic + 1
    end
    let i0 = ic
    while time[i0] < 160e-9
      let i0 = i0 + 1
    end
    let i1 = i0
    while i1 < n
      if ramp[i1] >= h[i1]
        break
      end
      let i1 = i1 + 1
    end
    let err = abs(h[i1] - vin[ic]) * 1000
    if err >= 0
      let nok = nok + 1
    end
    if err > worst
      let worst = err
    end
    let k = k + 1
  end
  let j = j + 1
end
if nok = 32
  echo "sample_error_mv = $&worst"
else
  echo "ramp: only $&nok of 32 held samples measured"
end
.endc
.end
