brimatch idle buffer loop gain in each request state, broken at its feedback input, beside a closed copy
.include ../spice/brimatch.spice

* SUPPLIES
vdd vdd 0 {vdd}
iref vdd iref 100u
iref_closed vdd iref_closed 100u

* REQUESTS
* request = 0 holds UP and DN low, 1 UP alone, 2 DN alone and 3 both. Without
* it the bench runs all four states and prints the margin of each under
* pm_deg, so that a row on pm_deg holds the worst of them.
.param request = -1
.csparam request = {request}
.csparam high = {vdd}
vup up_src 0 {vdd}
vdn dn_src 0 {vdd}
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
* 1 TOhm link leaves the loop-gain runs untouched.
vhold hold 0 {vout}
rhold hold idle 1e12
.csparam idle_low = {vout - 0.05}
.csparam idle_high = {vout + 0.05}

xdut vdd 0 iref up dn out rep rep feedback idle brimatch_open

* CLOSED COPY
* The whole circuit once more, with its own reference and OUT, UP and DN as
* in the mismatch bench. A failed operating point falls back to a transient
* one, which the break's large L and C would leave far from DC, so the two
* copies' IDLE are compared in every state.
xclosed vdd 0 iref_closed up dn out brimatch

* STARTING POINT
* Both copies' IDLE start from OUT, where the buffer holds them. Without this
* hint some operating points at -40 C were not found, with both requests low
* at slow_cold and with IDLE held 50 mV off OUT at the typical crossings.
.nodeset v(idle)={vout} v(xclosed.idle)={vout}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* REQUEST STATES
* Both high comes first, as the state of the rest figures.
foreach state 3 0 1 2
  if request < 0 or request = $state
    set name = both
    if $state = 0
      set name = neither
    end
    if $state = 1
      set name = up
    end
    if $state = 2
      set name = down
    end
    let up_level = high * ($state - 2 * floor($state / 2))
    let down_level = high * floor($state / 2)
    alter vup dc = $&up_level
    alter vdn dc = $&down_level

    * operating point
    op
    let closed_offset = abs(v(idle) - v(xclosed.idle)) * 1e3
    let idle_offset = (v(xclosed.idle) - v(out)) * 1e3
    let idle_offset_abs = abs(idle_offset)
    echo "closed_offset_mv = $&closed_offset"
    echo "idle_offset_{$name}_mv = $&idle_offset"
    if $state = 3
      echo "idle_offset_mv = $&idle_offset"
      echo "idle_offset_abs_mv = $&idle_offset_abs"
    end

    * open loop
    ac dec 40 1k 1g
    let gain = -v(idle) / v(feedback)
    let gain_db = db(gain)
    let phase = cph(gain) * 180 / pi
    meas ac crossover when gain_db=0 fall=1
    meas ac phase_at find phase at=crossover
    let margin = 180 + phase_at
    let crossover_mhz = crossover / 1e6
    echo "pm_deg = $&margin"
    echo "pm_{$name}_deg = $&margin"
    echo "crossover_{$name}_mhz = $&crossover_mhz"
    set file = buffer_gain_{$name}.dat
    if $state = 3
      set file = buffer_gain.dat
    end
    wrdata $file gain_db phase
  end
end

* OUTPUT CURRENT AT 50 MV OF ERROR
* IDLE, and through the break the feedback input with it, is held 50 mV below
* and then above OUT. Moving OUT instead would bring in the other input pair
* at the range ends. UP and DN are high, so the pump's currents flow in OUT
* and the holding source reads the buffer alone.
if request < 0
  alter vup dc = $&high
  alter vdn dc = $&high
  alter rhold = 1
  alter vhold dc = $&idle_low
  op
  let source_ua = i(vhold) * 1e6
  echo "source_50mv_ua = $&source_ua"
  alter vhold dc = $&idle_high
  op
  let sink_ua = -i(vhold) * 1e6
  echo "sink_50mv_ua = $&sink_ua"
end
.endc
.end
