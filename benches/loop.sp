brimatch matching loop gain, broken at the OTA's sense input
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
vout out 0 {vout}

* LOOP BREAK
* The inductor closes the loop at DC and opens it for AC, and the capacitor
* feeds the test signal into SENSE alone. CC stays on REP, so the Miller path
* is intact.
lbreak rep sense 1e6
cbreak sense test 1
vtest test 0 dc 0 ac 1

xdut vdd 0 iref up dn out sense rep idle idle brimatch_open

* CLOSED COPY
* The whole circuit as the mismatch bench holds it, on its own reference,
* gives the PGATE that the broken loop must reproduce at DC.
iref_closed vdd iref_closed 100u
xclosed vdd 0 iref_closed up dn out brimatch

* At slow_cold with OUT at 2.5 V the operating point failed without a start
* near the closed loop's own, and its transient fallback never settled
* through the break.
.nodeset v(rep)={vout} v(sense)={vout} v(xdut.pgate)={vdd-1}

.control
set num_threads=1

* BREAK AT DC
* Read across the break, the offset is zero whenever the operating point
* converges. A failed one falls back to a transient operating point, which the
* break's large L and C leave far from DC, and moves the broken PGATE off the
* closed copy's.
op
let offset = abs(v(rep) - v(sense)) * 1e3
echo "break_offset_mv = $&offset"
let closed = abs(v(xdut.pgate) - v(xclosed.xopen.pgate)) * 1e3
echo "closed_offset_mv = $&closed"

* OPEN LOOP
ac dec 40 1k 1g
let gain = -v(rep) / v(sense)
let gain_db = db(gain)
let phase = cph(gain) * 180 / pi
meas ac crossover when gain_db=0 fall=1
meas ac phase_at find phase at=crossover
let margin = 180 + phase_at
let crossover_mhz = crossover / 1e6
echo "pm_deg = $&margin"
echo "crossover_mhz = $&crossover_mhz"

* CURVES
set wr_singlescale
set wr_vecnames
wrdata loop_gain.dat gain_db phase
.endc
.end
