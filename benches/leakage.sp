brimatch output leakage with both currents off, whole circuit
.include ../spice/brimatch.spice

* SUPPLIES
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
iref vdd iref 100u

* REQUESTS
* UP and DN are held low through 1 kOhm, as from the phase detector's output stage.
vup up_src 0 0
vdn dn_src 0 0
rup up_src up 1k
rdn dn_src dn 1k

* OUTPUT
vout out 0 0.5

xdut vdd 0 iref up dn out brimatch

* The project's shunt of 1 TOhm on every node would draw 44 pS from OUT
* (66 pA at 1.5 V) through the nodes of the sense resistor's eight rhigh units.
* At 1000 TOhm it draws 66 fA, and the operating point still converged at every
* corner.
.option rshunt=1e15
.control
set num_threads=1

* CURRENT OUT OF OUT
* A current that the IP drives out of OUT flows into vout, so i(vout) is
* positive when the leakage charges the loop filter up.
op
let leak = i(vout) * 1e9
let offset = (v(xdut.idle) - v(out)) * 1e3
echo "leak_low_na = $&leak"
echo "idle_offset_low_mv = $&offset"

alter vout dc=1.5
op
let leak = i(vout) * 1e9
let offset = (v(xdut.idle) - v(out)) * 1e3
echo "leak_mid_na = $&leak"
echo "idle_offset_mid_mv = $&offset"

alter vout dc=2.5
op
let leak = i(vout) * 1e9
let offset = (v(xdut.idle) - v(out)) * 1e3
echo "leak_high_na = $&leak"
echo "idle_offset_high_mv = $&offset"
.endc
.end
