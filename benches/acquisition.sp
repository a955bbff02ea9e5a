brimatch idle node through a run of long pulses and the return to lock, whole circuit
.include ../spice/brimatch.spice
.include pfd.spice
.include loop_filter.spice
.include acquisition_stimulus.inc

* SUPPLIES
vdd vdd 0 pwl(0 0 200n {vdd})
vbench vbench 0 pwl(0 0 200n {vdd})
iref vdd iref 100u

* CLOCKS
* The shifted clock leads, then lags, then sits on the regular one. At the
* bottom of the range it drives DIV, so UP comes first and OUT runs up into
* the range. At the top it drives REF, so DN comes first. The unused links are
* 1 TOhm, since .if cannot see the corner's parameters.
.param up_first = {vout < 1.5}
rref_regular regular ref {up_first ? 1k : 1e12}
rref_shifted shifted ref {up_first ? 1e12 : 1k}
rdiv_shifted shifted div {up_first ? 1k : 1e12}
rdiv_regular regular div {up_first ? 1e12 : 1k}
xpfd ref div up dn vbench 0 pfd

* LOOP FILTER
* The filter starts 0.2 V inside the range, which the two runs of pulses
* overshoot by about as much on their way back, so that lock returns near vout.
.param vstart = {up_first ? vout + 0.2 : vout - 0.2}
xfilter out_filter 0 loop_filter vinit={vstart}

* JOIN
* As in the charge-per-cycle bench, OUT is joined to the precharged filter
* once the supply is up. An NMOS alone stops passing near 2.3 V, so a PMOS
* joins as well. Its well sits on a steady source of its own, because a well
* on the ramping supply would discharge the filter through the drain junction.
vwell well 0 {vdd}
vjoin join 0 pwl(0 0 250n 0 251n {vdd})
vjoin_b join_b 0 pwl(0 {vdd} 250n {vdd} 251n 0)
xjoin out join meter 0 sg13_hv_nmos w=200u l=0.45u ng=20 m=1 as=41p ad=38p ps=228.2u pd=207.6u
xjoin_p out join_b meter well sg13_hv_pmos w=200u l=0.45u ng=20 m=1 as=41p ad=38p ps=228.2u pd=207.6u
vmeter meter out_filter 0

xdut vdd 0 iref up dn out brimatch

.option method=gear reltol=3e-4 abstol=1e-12 chgtol=1e-16
.control
set num_threads=1

* SEQUENCE
tran 20p $&tstop_run 0 100p uic

* WAVEFORMS
let idle = v(xdut.idle)
set wr_singlescale
set wr_vecnames
wrdata acquisition.dat i(vmeter) idle v(out)
.endc
.csparam tstop_run = {tstop}
.end
