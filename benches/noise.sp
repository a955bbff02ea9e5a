brimatch output current noise with both currents on
.include ../spice/brimatch.spice

* SUPPLIES
vdd vdd 0 {vdd}
vbench vbench 0 {vdd} ac 1
iref vdd iref 100u

* REQUESTS
eup up_src 0 vbench 0 1
edn dn_src 0 vbench 0 1
rup up_src up 1k
rdn dn_src dn 1k

* CURRENT READOUT
* OUT is held at 1.5 V and its current is turned into 1 V/A at sense.
vout out 0 1.5
hsense sense 0 vout 1

xdut vdd 0 iref up dn out brimatch

.control
set num_threads=1

* NOISE
* The single point at 1 MHz keeps each device's contribution in noise1.
noise v(sense) vbench lin 1 1meg 1meg 1
setplot noise1
print all > noise_sources.txt
.endc
.end
