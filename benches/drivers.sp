brimatch switch driver overlap at the steering switch gates, whole circuit
.include ../spice/brimatch.spice
.include pfd.spice

* SUPPLIES
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
iref vdd iref 100u

* CLOCKS
* A first cycle at 0 ns is left out of the figures, then two cycles each at
* +5 ns, -5 ns and 0 ns.
vref ref_src 0 pwl(0 0
+ 9.925n 0 10.075n {vdd} 22.425n {vdd} 22.575n 0
+ 34.925n 0 35.075n {vdd} 47.425n {vdd} 47.575n 0
+ 59.925n 0 60.075n {vdd} 72.425n {vdd} 72.575n 0
+ 84.925n 0 85.075n {vdd} 97.425n {vdd} 97.575n 0
+ 109.925n 0 110.075n {vdd} 122.425n {vdd} 122.575n 0
+ 134.925n 0 135.075n {vdd} 147.425n {vdd} 147.575n 0
+ 159.925n 0 160.075n {vdd})
vdiv div_src 0 pwl(0 0
+ 9.925n 0 10.075n {vdd} 22.425n {vdd} 22.575n 0
+ 39.925n 0 40.075n {vdd} 52.425n {vdd} 52.575n 0
+ 64.925n 0 65.075n {vdd} 77.425n {vdd} 77.575n 0
+ 79.925n 0 80.075n {vdd} 92.425n {vdd} 92.575n 0
+ 104.925n 0 105.075n {vdd} 117.425n {vdd} 117.575n 0
+ 134.925n 0 135.075n {vdd} 147.425n {vdd} 147.575n 0
+ 159.925n 0 160.075n {vdd})
rref ref_src ref 1k
rdiv div_src div 1k
xpfd ref div up dn vbench 0 pfd

* Start both flops clear. With UP set at the operating point IDLE sits near
* ground and needs far longer than this run to recover. A hard .ic on the same
* nodes keeps the operating point from converging at slow_cold.
.nodeset v(xpfd.ref_q)=0 v(xpfd.div_q)=0

* OUTPUT
vout out 0 1.5

xdut vdd 0 iref up dn out brimatch

* The default reltol moves the edges by up to 8 ps and the overlaps by 2 ps.
* With the phase detector's latches the operating point converges at
* slow_cold only with this shunt (0.4 nA at 3.6 V). Without it ngspice fell
* back to a transient operating point that left a flop set.
.option method=gear reltol=3e-4 rshunt=1e10
.control
set num_threads=1

* CYCLES
tran 100p 165n

* THRESHOLDS
let settle = 30n
let pulses = 6
let supply = v(vdd)[0]
let half = supply / 2
let low = supply / 10
let high = supply * 9 / 10

* START STATE
if v(up)[0] gt half or v(dn)[0] gt half
  echo "error: the phase detector came up with UP or DN set"
  quit 1
end

* CROSSING COUNT
* Each gate must cross VDD/2 exactly twice a cycle after the settling cycle.
* A glitch or a missed pulse would pair the wrong edges below, so the run
* stops with an error instead.
let settled = time ge settle
foreach gate su_b si_b sd si
  meas tran rest find v(xdut.xopen.$gate) at=$&settle
  let above = (v(xdut.xopen.$gate) gt half) * settled + (rest gt half) * (1 - settled)
  let last = length(above) - 1
  let crossings = mean(abs(above[1,last] - above[0,last - 1])) * last
  if abs(crossings - 2 * pulses) gt 0.5
    echo "error: $gate crosses VDD/2 $&crossings times, not twice in each of $&pulses cycles"
    quit 1
  end
end

* CROSSINGS
let p_overlap = vector(2 * pulses)
let n_overlap = vector(2 * pulses)
let edge = vector(8 * pulses)
let k = 0
while k < pulses
  let n = k + 1

  * P PAIR
  meas tran su_b_fall when v(xdut.xopen.su_b)=$&half fall=$&n td=$&settle
  meas tran si_b_rise when v(xdut.xopen.si_b)=$&half rise=$&n td=$&settle
  meas tran si_b_fall when v(xdut.xopen.si_b)=$&half fall=$&n td=$&settle
  meas tran su_b_rise when v(xdut.xopen.su_b)=$&half rise=$&n td=$&settle
  let p_overlap[2 * k] = si_b_rise - su_b_fall
  let p_overlap[2 * k + 1] = su_b_rise - si_b_fall

  * N PAIR
  meas tran sd_rise when v(xdut.xopen.sd)=$&half rise=$&n td=$&settle
  meas tran si_fall when v(xdut.xopen.si)=$&half fall=$&n td=$&settle
  meas tran si_rise when v(xdut.xopen.si)=$&half rise=$&n td=$&settle
  meas tran sd_fall when v(xdut.xopen.sd)=$&half fall=$&n td=$&settle
  let n_overlap[2 * k] = si_fall - sd_rise
  let n_overlap[2 * k + 1] = sd_fall - si_rise

  * EDGES
  let j = 0
  foreach gate su_b si_b sd si
    meas tran edge_rise trig v(xdut.xopen.$gate) val=$&low rise=$&n td=$&settle targ v(xdut.xopen.$gate) val=$&high rise=$&n td=$&settle
    meas tran edge_fall trig v(xdut.xopen.$gate) val=$&high fall=$&n td=$&settle targ v(xdut.xopen.$gate) val=$&low fall=$&n td=$&settle
    let edge[8 * k + j] = edge_rise
    let edge[8 * k + j + 1] = edge_fall
    let j = j + 2
  end
  let k = k + 1
end

* FIGURES
let p_min = vecmin(p_overlap) * 1e12
let p_max = vecmax(p_overlap) * 1e12
let n_min = vecmin(n_overlap) * 1e12
let n_max = vecmax(n_overlap) * 1e12
let pn_worst = vecmax(abs(p_overlap - n_overlap)) * 1e12
let edge_worst = vecmax(edge) * 1e12
echo "p_overlap_min_ps = $&p_min"
echo "p_overlap_max_ps = $&p_max"
echo "n_overlap_min_ps = $&n_min"
echo "n_overlap_max_ps = $&n_max"
echo "pn_difference_ps = $&pn_worst"
echo "edge_ps = $&edge_worst"
.endc
.end
