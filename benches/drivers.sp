brimatch steering switch hand-over in current, whole circuit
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
.nodeset v(xpfd_copy.ref_q)=0 v(xpfd_copy.div_q)=0

* OUTPUT
vout out 0 {vout}

xdut vdd 0 iref up dn out brimatch

* DRIVER POWER
* The drivers share VDD with the rest of the circuit, so their power is read
* from a copy on its own supply. It has its own phase detector on the same
* clock sources, the circuit's PBIAS, IREF and IDLE, and bench copies of the
* four switches with their wire loads, whose channel terminals follow the
* circuit's P, N, OUT and IDLE.
vdd_drivers vdd_drivers 0 {vdd}
rref_copy ref_src ref_copy 1k
rdiv_copy div_src div_copy 1k
xpfd_copy ref_copy div_copy up_copy dn_copy vbench 0 pfd
epbias_copy pbias_copy 0 xdut.xopen.pbias 0 1
eidle_copy idle_copy 0 xdut.idle 0 1
ep_copy p_copy 0 xdut.xopen.xcore.p 0 1
en_copy n_copy 0 xdut.xopen.xcore.n 0 1
xdrivers_copy up_copy dn_copy su_b_copy si_b_copy sd_copy si_copy idle_copy pbias_copy iref vdd_drivers 0
+ switch_drivers
xsu_copy out su_b_copy p_copy vdd sg13_hv_pmos w=40u l=0.45u ng=4
xsi_copy idle_copy si_b_copy p_copy vdd sg13_hv_pmos w=40u l=0.45u ng=4
xsd_copy out sd_copy n_copy 0 sg13_hv_nmos w=10u l=0.45u ng=2
xsn_copy idle_copy si_copy n_copy 0 sg13_hv_nmos w=10u l=0.45u ng=2
xwsu_copy su_b_copy 0 cparasitic c=8f
xwsi_copy si_b_copy 0 cparasitic c=8f
xwsd_copy sd_copy 0 cparasitic c=8f
xwsn_copy si_copy 0 cparasitic c=8f

* SWITCH PROBES
* Bench copies of the steering switches, swept in DC after the transient.
* The post script reads each switch's channel current off these tables at
* the node voltages of the run, since the extracted core has no device
* names to probe.
vpg pg 0 0
vps ps 0 {vout}
vpd pd 0 {vout}
vwell well 0 {vdd}
xprobe_p pd pg ps well sg13_hv_pmos w=40u l=0.45u ng=4
vng ng 0 0
vns ns 0 {vout}
vnd nd 0 {vout}
xprobe_n nd ng ns 0 sg13_hv_nmos w=10u l=0.45u ng=2

* The default reltol moves the edges by up to 8 ps and the overlaps by 2 ps.
* With the phase detector's latches the operating point converges at
* slow_cold only with this shunt (0.4 nA at 3.6 V). Without it ngspice fell
* back to a transient operating point that left a flop set.
.option method=gear reltol=3e-4 rshunt=1e10
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* CYCLES
tran 100p 165n

* START STATE
let supply = v(vdd)[0]
let half = supply / 2
if v(up)[0] gt half or v(dn)[0] gt half
  echo "error: the phase detector came up with UP or DN set"
  quit 1
end
if v(up_copy)[0] gt half or v(dn_copy)[0] gt half
  echo "error: the power copy's phase detector came up with UP or DN set"
  quit 1
end
wrdata drivers.dat v(vdd) v(xdut.xopen.su_b) v(xdut.xopen.si_b) v(xdut.xopen.sd) v(xdut.xopen.si) v(xdut.xopen.xcore.p) v(xdut.xopen.xcore.n) v(out) v(xdut.idle)
wrdata drivers_power.dat v(vdd_drivers) i(vdd_drivers)

* SWITCH TABLES
* Gate from 0.2 V beyond either rail, to cover the overshoot of the edges,
* and source within 1.2 V of OUT, drain at OUT. P and N sit up to 1 V from
* OUT at the ends of the range. The circuit's supplies are turned off
* first, which makes each point of the sweep several times faster.
let center = v(out)[0]
let low = center - 1.2
let high = center + 1.2
let gate_low = -0.2
let gate_high = supply + 0.2
set gate_low = "$&gate_low"
set gate_high = "$&gate_high"
set low = "$&low"
set high = "$&high"
alter vdd dc=0
alter vbench dc=0
alter vdd_drivers dc=0
alter iref dc=0
dc vpg $gate_low $gate_high 0.025 vps $low $high 0.025
wrdata probe_p.dat v(pg) v(ps) v(pd) i(vpd)
dc vng $gate_low $gate_high 0.025 vns $low $high 0.025
wrdata probe_n.dat v(ng) v(ns) v(nd) i(vnd)
.endc
.end
