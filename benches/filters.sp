brimatch sense and VBN filters in place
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
vout out 0 dc 1.5 ac 1

* VBN FILTER DRIVE
* A second run drives the diode's end of the VBN filter alone, because OUT
* reaches VBN through the sink arrays' gate-drain capacitance.
iref_ac iref 0 dc 0 ac 0

xdut vdd 0 iref up dn out brimatch

.control
set num_threads=1

* SENSE FILTER
ac dec 100 100 100meg
let sense = v(xdut.xopen.xota.inm) / v(out)
let sense_db = db(sense)
let sense_flat = sense_db[0]
meas ac sense_corner when sense_db=sense_flat-3.0103 fall=1
let sense_tau = 1e6 / (2 * pi * sense_corner)
let sense_flat_db = sense_flat

* VBN FILTER
alter vout acmag=0
alter iref_ac acmag=1u
ac dec 100 100 100meg
let vbn = v(xdut.xopen.vbn) / v(iref)
let vbn_db = db(vbn)
let vbn_flat = vbn_db[0]
meas ac vbn_corner when vbn_db=vbn_flat-3.0103 fall=1

* FIGURES
let vbn_corner_khz = vbn_corner / 1e3
let vbn_flat_db = vbn_flat
echo "sense_tau_us = $&ac1.sense_tau"
echo "sense_flat_db = $&ac1.sense_flat_db"
echo "vbn_corner_khz = $&vbn_corner_khz"
echo "vbn_flat_db = $&vbn_flat_db"
.endc
.end
