brimatch up/down mismatch over the output range
.include ../spice/brimatch.spice

* SUPPLIES
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
iref vdd iref 100u

* REQUESTS
* UP and DN are held through 1 kOhm, as from the phase detector's output stage.
eup up_src 0 vbench 0 1
edn dn_src 0 vbench 0 1
rup up_src up 1k
rdn dn_src dn 1k

* OUTPUT
vout out 0 1.5

xdut vdd 0 iref up dn out brimatch

.control
set num_threads=1

* BOTH CURRENTS ON
* A source current above the sink's leaves OUT through vout, so i(vout)
* is Iup - Idn.
dc vout 0.5 2.5 0.01
let both = i(vout)

* SOURCE ALONE
alter edn gain=0
dc vout 0.5 2.5 0.01
let up_alone = i(vout)

* SINK ALONE
alter edn gain=1
alter eup gain=0
dc vout 0.5 2.5 0.01
let dn_alone = -i(vout)

* FIGURES
let mismatch = 100 * dc1.both / ((dc2.up_alone + dc3.dn_alone) / 2)
let worst = vecmax(abs(mismatch))
meas dc mid_signed find mismatch at=1.5
meas dc up_at_mid find dc2.up_alone at=1.5
meas dc dn_at_mid find dc3.dn_alone at=1.5
let mid = abs(mid_signed)
let up_mid = up_at_mid * 1e6
let dn_mid = dn_at_mid * 1e6
echo "worst_pct = $&worst"
echo "mid_pct = $&mid"
echo "up_mid_ua = $&up_mid"
echo "dn_mid_ua = $&dn_mid"
.endc
.end
