brimatch idle buffer loop gain, broken at its feedback input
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
* feeds the test signal into the buffer's feedback input.
lbreak idle feedback 1e6
cbreak feedback test 1
vtest test 0 dc 0 ac 1

* OUTPUT CURRENT PROBE
* A source holds IDLE for the overdriven operating points at the end. Its
* 1 TOhm link leaves the loop-gain run untouched.
vhold hold 0 {vout}
rhold hold idle 1e12
.csparam idle_low = {vout - 0.1}
.csparam idle_high = {vout + 0.1}

xdut vdd 0 iref up dn out rep rep feedback idle brimatch_open

.control
set num_threads=1

* BREAK AT DC
* A failed operating point falls back to a transient one, which the break's
* large L and C would leave far from DC, so the break's own offset is printed.
op
let offset = abs(v(idle) - v(feedback)) * 1e3
echo "break_offset_mv = $&offset"

* IDLE AGAINST OUT
* The break is a short at DC, so this is the closed buffer's own offset.
let idle_offset = (v(idle) - v(out)) * 1e3
echo "idle_offset_mv = $&idle_offset"

* OPEN LOOP
ac dec 40 1k 1g
let gain = -v(idle) / v(feedback)
let gain_db = db(gain)
let phase = cph(gain) * 180 / pi
meas ac crossover when gain_db=0 fall=1
meas ac phase_at find phase at=crossover
let margin = 180 + phase_at
let crossover_mhz = crossover / 1e6
echo "pm_deg = $&margin"
echo "crossover_mhz = $&crossover_mhz"
set wr_singlescale
set wr_vecnames
wrdata buffer_gain.dat gain_db phase

* OUTPUT CURRENT AT 100 MV OF ERROR
* IDLE, and through the break the feedback input with it, is held 100 mV below
* and then above OUT, twice the error that a run of long pulses may leave.
* Moving OUT instead would bring in the other input pair at the range ends.
* UP and DN are high, so the pump's currents flow in OUT and the holding
* source reads the buffer alone.
alter rhold = 1
alter vhold dc = $&idle_low
op
let source_ua = i(vhold) * 1e6
echo "source_100mv_ua = $&source_ua"
alter vhold dc = $&idle_high
op
let sink_ua = -i(vhold) * 1e6
echo "sink_100mv_ua = $&sink_ua"
.endc
.end
