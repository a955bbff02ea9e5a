brimatch charge per cycle against phase error at one output voltage, whole circuit
.include ../spice/brimatch.spice
.include pfd.spice
.include loop_filter.spice
.include charge_stimulus.inc

* SUPPLIES
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
iref vdd iref 100u

* CLOCKS
* REF and DIV come from charge_stimulus.inc, with 150 ps edges.
rref ref_src ref 1k
rdiv div_src div 1k
xpfd ref div up dn vbench 0 pfd

* Start both flops clear, as in the drivers bench.
.nodeset v(xpfd.ref_q)=0 v(xpfd.div_q)=0

* LOOP FILTER AT VOUT
* The operating point holds OUT at vout and lets it go at the start of the
* transient. The filter's capacitors are open at DC, so both sit at vout too.
vmeter out out_filter 0
xfilter out_filter 0 loop_filter
.ic v(out)={vout}

xdut vdd 0 iref up dn out brimatch

* The pump bench's tolerances, which resolve about 0.1 fC a cycle.
.option method=gear reltol=3e-4 abstol=1e-12 chgtol=1e-16
.control
set num_threads=1

* SEQUENCE
tran 20p $&tstop_run 0 100p

* START STATE
* A failed operating point falls back to a transient one, which can leave a
* flop set or OUT away from vout. Such a run is voided here.
let supply = v(vdd)[0]
let half = supply / 2
if v(up)[0] gt half or v(dn)[0] gt half
  echo "error: the phase detector came up with UP or DN set"
  quit 1
end
let start_error = abs(v(out)[0] - $&vout_run)
if start_error gt 1e-3
  echo "error: OUT did not start at vout"
  quit 1
end

* WAVEFORMS
let idle = v(xdut.idle)
let vbn = v(xdut.xopen.vbn)
let power = -i(vdd) * v(vdd)
set wr_singlescale
set wr_vecnames
wrdata charge.dat i(vmeter) idle v(out) vbn power
.endc
.csparam tstop_run = {tstop}
.csparam vout_run = {vout}
.end
