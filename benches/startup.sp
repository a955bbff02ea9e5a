brimatch start-up from a supply ramp with UP held high
.include ../spice/brimatch.spice
.include loop_filter.spice

* SUPPLIES
* Both supplies ramp from 0 V over 2 us, the IP's and the bench's.
.param ramp=2u
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vbench vbench 0 pwl(0 0 {ramp} {vdd})
iref vdd iref 100u

* REQUESTS
eup up_src 0 vbench 0 1
rup up_src up 1k
rdn dn 0 1k

* LOOP FILTER FROM 0 V
vmeter out out_filter 0
xfilter out_filter 0 loop_filter

xdut vdd 0 iref up dn out brimatch

.option method=gear reltol=1e-4
.control
set num_threads=1

* START-UP
tran 10n 14u uic
meas tran filter_cross when v(xfilter.zero)=0.5 rise=1
meas tran out_cross when v(out)=0.5 rise=1
let rise = (filter_cross - 2u) * 1e6
let out_rise = (out_cross - 2u) * 1e6

* A crossing while the supply still ramps counts from the end of the ramp.
if rise < 0
  let rise = 0
end
if out_rise < 0
  let out_rise = 0
end
echo "rise_us = $&rise"
echo "out_rise_us = $&out_rise"

* CURVES
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vdd) v(out) v(xfilter.zero)

.endc
.end
