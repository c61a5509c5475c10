* bandwidth: -3 dB bandwidth from a 50 ohm source to each held sample, track mode
* The whole array on its input line behind the 50 ohm termination (cw_term to VCM),
* all 16 windows open, every hold node loaded by its comparator. The source is a
* 50 ohm generator, so the DC gain to hold is 1/2; the -3 dB point is taken against
* each node's own low-frequency gain. Input levels 0.125, 0.325 and 0.525 V at IN
* (generator EMF = 2 x level - VCM); the worst cell at the worst level is the figure.
Vdd vdd 0 {vdd}
* busy low: the array tracks in its recording mode
Vbusy busy_s 0 0
Rbusy busy_s busy 1k
Vcm vcm 0 0.325
Vclr vclr0 0 0.325
Rclr vclr0 vclr 100
* generator: EMF, 50 ohm
Vg gen 0 dc -0.075 ac 1
Rg gen IN 50
XT IN vcm cw_term
* windows held open by the tap drivers' levels (100 ohm driver resistance)
Vwin von 0 {vdd}
Rwin von wonx 100
Vwb voff 0 0
Rwb voff woffx 100
* ramp line parked at VDD through the buffer's park switch (recording mode)
Vr rsrc 0 {vdd}
Rr rsrc ramp 1k
* comparator tail bias from the bias reference
XB vbp vbn vbpc vdd 0 cw_bias
XA IN vclr ramp vbp busy
+ wonx wonx wonx wonx wonx wonx wonx wonx wonx wonx wonx wonx wonx wonx wonx wonx
+ woffx woffx woffx woffx woffx woffx woffx woffx woffx woffx woffx woffx woffx woffx woffx woffx
+ woffx woffx woffx woffx woffx woffx woffx woffx woffx woffx woffx woffx woffx woffx woffx woffx
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ vdd 0 cw_array
.control
set num_threads=1
let worst = 1e12
let levels = vector(3)
let levels[0] = -0.075
let levels[1] = 0.325
let levels[2] = 0.725
let nok = 0
let j = 0
* the response of cells 0 and 15 at each level, one after the other, for the datasheet's plot
set appendwrite
while j < 3
  alter vg dc = levels[j]
  ac dec 40 1e6 1e11
  wrdata bandwidth_ac.txt vdb(xa.hold0) vdb(xa.hold15)
  let k = 0
  while k < 16
    let mag = vdb(xa.hold$&k)
    let ref = mag[0]
    let lim = ref - 3
    meas ac fc when mag=lim fall=1
    if fc > 0
      let nok = nok + 1
      if fc < worst
        let worst = fc
      end
    end
    let fc = -1
    let k = k + 1
  end
  let j = j + 1
end
if nok = 48
  let f3db_mhz = worst/1e6
  echo "f3db_mhz = $&f3db_mhz"
else
  echo "bandwidth: only $&nok of 48 cell-level points measured"
end
.endc
.end
