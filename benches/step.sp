brimatch matching loop step response at three output voltages
.include ../spice/brimatch.spice

* SUPPLIES
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
iref vdd iref 100u

* REQUESTS
eup up_src 0 vbench 0 1
edn dn_src 0 vbench 0 1
rup up_src up 1k
rdn dn_src dn 1k

* OUTPUT
vout out 0 1.5

* OFFSET STEP
* A 10 mV step in series with SENSE moves the loop's target for REP by
* 10 mV with a 1 ns edge, the sense low-pass on OUT does not slow it.
voffset sense rep pwl(0 0 1u 0 1.001u 10m)

xdut vdd 0 iref up dn out sense rep idle idle brimatch_open

.control
set num_threads=1

* STEP WITH OUT AT 0.5 V
alter vout dc=0.5
tran 1n 3u 0 2n
let error = v(rep) - v(out)
meas tran before avg error from=0.8u to=1u
meas tran after avg error from=2.6u to=3u
meas tran extreme min error from=1u to=3u
let overshoot = 100 * (extreme - after) / (after - before)
echo "overshoot_low_pct = $&overshoot"

* STEP WITH OUT AT 1.5 V
alter vout dc=1.5
tran 1n 3u 0 2n
let error = v(rep) - v(out)
meas tran before avg error from=0.8u to=1u
meas tran after avg error from=2.6u to=3u
meas tran extreme min error from=1u to=3u
let overshoot = 100 * (extreme - after) / (after - before)
echo "overshoot_mid_pct = $&overshoot"

* STEP WITH OUT AT 2.5 V
alter vout dc=2.5
tran 1n 3u 0 2n
let error = v(rep) - v(out)
meas tran before avg error from=0.8u to=1u
meas tran after avg error from=2.6u to=3u
meas tran extreme min error from=1u to=3u
let overshoot = 100 * (extreme - after) / (after - before)
echo "overshoot_high_pct = $&overshoot"
.endc
.end
