brimatch first cycles after OUT has sat at a rail
.include ../spice/brimatch.spice
.include pfd.spice
.include loop_filter.spice

* SUPPLIES
vdd vdd 0 pwl(0 0 200n {vdd})
vbench vbench 0 pwl(0 0 200n {vdd})
vwell vwell 0 {vdd}
iref vdd iref 100u

* CLOCKS
* DIV leads REF by 2 ns from the first edge, so every cycle asks for down.
.param tclock=2u period=25n lead=2n edge=150p
vref_src ref_src 0 pulse(0 {vdd} {tclock} {edge} {edge} {period/2-edge} {period})
vdiv_src div_src 0 pulse(0 {vdd} {tclock-lead} {edge} {edge} {period/2-edge} {period})
rref ref_src ref 1k
rdiv div_src div 1k
xpfd ref div up dn vbench 0 pfd

* LOOP FILTER AT A RAIL
* top = 0 starts OUT at 0.1 V, top = 1 at VDD - 30 mV. The filter is joined
* once the supply is up, through a transmission gate whose well sits at the
* final VDD from the start, so neither the IP's nor the gate's junctions
* discharge it during the ramp.
.param rail={top}
.param vstart={0.1 + rail * (vdd - 0.13)}
vjoin join 0 pwl(0 0 250n 0 251n {vdd})
vjoin_b join_b 0 pwl(0 {vdd} 250n {vdd} 251n 0)
xjoinn out join meter 0 sg13_hv_nmos w=200u l=0.45u ng=20 m=1 as=41p ad=38p ps=228.2u pd=207.6u
xjoinp out join_b meter vwell sg13_hv_pmos w=200u l=0.45u ng=20 m=1 as=41p ad=38p ps=228.2u pd=207.6u
vmeter meter out_filter 0
xfilter out_filter 0 loop_filter vinit={vstart}

* RAIL HOLD
* Charging the sense filter through the bypass takes about 20 pC from the
* loop filter. A source at the starting voltage returns it through 250 Ohm,
* on the filter's side of the ammeter, and keeps OUT at the rail through
* the few measured cycles.
vhold hold 0 {vstart}
rhold hold out_filter 250

xdut vdd 0 iref up dn out brimatch

.option method=gear reltol=3e-4 abstol=1e-12 chgtol=1e-16
.control
set num_threads=1

* SEQUENCE
* The power-on bypass settles the sense filter at OUT, then the floor or
* the ceiling holds it, before the first clock edge at 2 us.
tran 20p 2.2u 0 1n uic

* WAVEFORMS
meas tran start_v find v(out) at=1.99u
meas tran hold_v find v(hold) at=1.99u
let start_offset = (start_v - hold_v) * 1e3
echo "start_offset_mv = $&start_offset"
set wr_singlescale
set wr_vecnames
wrdata recovery.dat i(vmeter) v(ref)
.endc
.end
