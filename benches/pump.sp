brimatch charge per cycle against phase error, whole circuit
.include ../spice/brimatch.spice
.include pfd.spice
.include loop_filter.spice
.include pump_stimulus.inc

* SUPPLIES
* The IP and the bench helpers ramp up together over 200 ns.
vdd vdd 0 pwl(0 0 200n {vdd})
vbench vbench 0 pwl(0 0 200n {vdd})
iref vdd iref 100u

* CLOCKS
* REF and DIV come from pump_stimulus.inc, with 150 ps edges.
rref ref_src ref 1k
rdiv div_src div 1k
xpfd ref div up dn vbench 0 pfd

* LOOP FILTER AT 1.5 V
* An NMOS switch joins OUT to the precharged filter once the supply is up.
* Joined from the start, the filter discharged into VDD through the drain
* junctions of the source switches while VDD was still below OUT. It is wide,
* so that its drop at 100 uA stays near 1 mV.
vjoin join 0 pwl(0 0 250n 0 251n {vdd})
xjoin out join meter 0 sg13_hv_nmos w=200u l=0.45u ng=20 m=1 as=41p ad=38p ps=228.2u pd=207.6u
vmeter meter out_filter 0
xfilter out_filter 0 loop_filter vinit=1.5

* OUT HELD UNTIL THE WINDOW
* A 1.5 V bench source holds OUT through a second switch while IDLE and the
* bias settle, and lets go at 0.9 us, before the windows begin at 0.99 us. Without
* it the changeovers of the first cycles, with IDLE still far from OUT, left
* OUT near 1.45 V when the window opened.
vhold hold_src 0 1.5
vrelease release 0 pwl(0 0 250n 0 251n {vdd} 900n {vdd} 901n 0)
xhold out release hold_src 0 sg13_hv_nmos w=20u l=0.45u ng=2

xdut vdd 0 iref up dn out brimatch

* 0.1 fC a cycle needs a charge tolerance far below the 10 fC default.
* Against reltol=1e-4 and chgtol=1e-17 these settings moved the net charge of
* a cycle by under 0.1 fC and take 0.6 of the time.
.option method=gear reltol=3e-4 abstol=1e-12 chgtol=1e-16
.control
set num_threads=1

* SEQUENCE
tran 20p 3225n 0 100p uic

* WAVEFORMS
let idle = v(xdut.idle)
let vbn = v(xdut.xopen.vbn)
let power = -i(vdd) * v(vdd)
set wr_singlescale
set wr_vecnames
wrdata pump.dat i(vmeter) idle v(out) vbn power
.endc
.end
