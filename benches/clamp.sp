brimatch source current below the output range with UP alone
.include ../spice/brimatch.spice

* SUPPLIES
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
iref vdd iref 100u

* REQUESTS
eup up_src 0 vbench 0 1
rup up_src up 1k
rdn dn 0 1k

* OUTPUT
vout out 0 0

* OTA OFFSET
* SENSE sits this far above REP, so the loop holds REP below OUT by as much.
* At OUT = 0 V a positive offset asks for REP below ground.
voffset sense rep dc 0

xdut vdd 0 iref up dn out sense rep idle idle brimatch_open

.control
set num_threads=1

* SWEEPS BELOW THE RANGE
dc vout 0 0.5 0.01
let least_zero = vecmin(i(vout)) * 1e6
alter voffset dc=10m
dc vout 0 0.5 0.01
let least_plus = vecmin(i(vout)) * 1e6
alter voffset dc=-10m
dc vout 0 0.5 0.01
let least_minus = vecmin(i(vout)) * 1e6

* FIGURES
let least = dc1.least_zero
if dc2.least_plus < least
  let least = dc2.least_plus
end
if dc3.least_minus < least
  let least = dc3.least_minus
end
echo "source_min_zero_ua = $&dc1.least_zero"
echo "source_min_plus_ua = $&dc2.least_plus"
echo "source_min_minus_ua = $&dc3.least_minus"
echo "source_min_ua = $&least"
.endc
.end
