brimatch mismatch of one Monte Carlo sample at one output voltage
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

xdut vdd 0 iref up dn out brimatch

.control
set num_threads=1

* BOTH CURRENTS ON
* A source current above the sink's leaves OUT through vout, so i(vout)
* is Iup - Idn.
op
let both = i(vout)

* SOURCE ALONE
alter edn gain=0
op
let up_alone = i(vout)

* SINK ALONE
alter edn gain=1
alter eup gain=0
op
let dn_alone = -i(vout)

* FIGURES
let mismatch = 100 * op1.both / ((op2.up_alone + op3.dn_alone) / 2)
echo "mismatch_pct = $&mismatch"
.endc
.end
