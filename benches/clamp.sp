brimatch source current outside the output range with UP alone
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
* The sweeps use the DC value. The transient starts with OUT and the sensed
* OUT settled just below VDD and drops OUT to the bottom of the range, as a
* synthesizer does when it comes back from the rail.
vout out 0 dc 0 pwl(0 {vdd - 0.03} 100n {vdd - 0.03} 200n 0.5 8u 0.5)

* OTA OFFSET
* SENSE sits this far above REP, so the loop holds REP below OUT by as much.
* At OUT = 0 V a positive offset asks for REP below ground.
voffset sense rep dc 0

xdut vdd 0 iref up dn out sense rep idle idle brimatch_open

.control
set num_threads=1
let supply = @vdd[dc]

* SWEEPS BELOW AND ABOVE THE RANGE
foreach offset 0 10m -10m
  alter voffset dc=$offset
  dc vout 0 0.5 0.01
  dc vout 2.5 $&supply 0.01
end

* SENSED OUT INSIDE THE RANGE
* INM sits above OUT by whatever the floor or the ceiling still passes
* through XRS, which the loop copies onto REP.
alter voffset dc=0
dc vout 0.5 2.5 0.01
let shift = (v(xdut.xota.inm) - v(out)) * 1e3
let shift_max = vecmax(shift)
let shift_min = vecmin(shift)

* BACK FROM THE TOP RAIL
* Steps are held to 1 ns. OUT falls 28 mV/ns, and with 20 ns steps ngspice
* stopped on a step too small during or just after the fall at some corners.
tran 2n 8u 0 1n
let source_return = i(vout) * 1e6
meas tran return_max max source_return from=0.2u to=8u
meas tran return_min min source_return from=0.2u to=8u

* FIGURES
* Plots dc1, dc3 and dc5 lie below the range, dc2, dc4 and dc6 above it.
let low_min = vecmin(dc1.i(vout))
let low_max = vecmax(dc1.i(vout))
let high_max = vecmax(dc2.i(vout))
if vecmin(dc3.i(vout)) < low_min
  let low_min = vecmin(dc3.i(vout))
end
if vecmin(dc5.i(vout)) < low_min
  let low_min = vecmin(dc5.i(vout))
end
if vecmax(dc3.i(vout)) > low_max
  let low_max = vecmax(dc3.i(vout))
end
if vecmax(dc5.i(vout)) > low_max
  let low_max = vecmax(dc5.i(vout))
end
if vecmax(dc4.i(vout)) > high_max
  let high_max = vecmax(dc4.i(vout))
end
if vecmax(dc6.i(vout)) > high_max
  let high_max = vecmax(dc6.i(vout))
end
let source_min = low_min * 1e6
let source_max = low_max * 1e6
let source_top_max = high_max * 1e6
echo "source_min_ua = $&source_min"
echo "source_max_ua = $&source_max"
echo "source_top_max_ua = $&source_top_max"
echo "source_return_max_ua = $&return_max"
echo "source_return_min_ua = $&return_min"
echo "sense_shift_max_mv = $&dc7.shift_max"
echo "sense_shift_min_mv = $&dc7.shift_min"
.endc
.end
