brimatch current-cell headroom at both ends of the output range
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
vout out 0 0.5

xdut vdd 0 iref up dn out brimatch

* CELL PROBES
* Bench copies of one sink unit and one source unit, with their terminals
* copied from the circuit's nodes. They read V_DSAT and gm/ID where the
* extracted core has no device names to probe, and load nothing.
esink_gate sink_gate 0 xdut.xopen.vbn 0 1
esink_main sink_main 0 xdut.xopen.xcore.n 0 1
esink_replica sink_replica 0 xdut.xopen.xcore.nr 0 1
xsink_main sink_main sink_gate 0 0 sg13_hv_nmos w=14u l=2.5u ng=2
xsink_replica sink_replica sink_gate 0 0 sg13_hv_nmos w=14u l=2.5u ng=2
esource_gate source_gate 0 xdut.xopen.pgate 0 1
esource_main source_main 0 xdut.xopen.xcore.p 0 1
esource_replica source_replica 0 xdut.xopen.xcore.pr 0 1
xsource_main source_main source_gate vdd vdd sg13_hv_pmos w=48u l=2.5u ng=4
xsource_replica source_replica source_gate vdd vdd sg13_hv_pmos w=48u l=2.5u ng=4

.control
set num_threads=1

* BOTTOM OF THE RANGE
op
let sink_main = @n.xsink_main.nsg13_hv_nmos[vds] - @n.xsink_main.nsg13_hv_nmos[vdss]
let sink_replica = @n.xsink_replica.nsg13_hv_nmos[vds] - @n.xsink_replica.nsg13_hv_nmos[vdss]
let source_main = @n.xsource_main.nsg13_hv_pmos[vds] - @n.xsource_main.nsg13_hv_pmos[vdss]
let source_replica = @n.xsource_replica.nsg13_hv_pmos[vds] - @n.xsource_replica.nsg13_hv_pmos[vdss]
let sink_drop = (v(out) - v(xdut.xopen.xcore.n)) * 1e3
let sink_gmid = @n.xsink_main.nsg13_hv_nmos[gm] / @n.xsink_main.nsg13_hv_nmos[ids]

* TOP OF THE RANGE
alter vout dc=2.5
op
let sink_main = @n.xsink_main.nsg13_hv_nmos[vds] - @n.xsink_main.nsg13_hv_nmos[vdss]
let sink_replica = @n.xsink_replica.nsg13_hv_nmos[vds] - @n.xsink_replica.nsg13_hv_nmos[vdss]
let source_main = @n.xsource_main.nsg13_hv_pmos[vds] - @n.xsource_main.nsg13_hv_pmos[vdss]
let source_replica = @n.xsource_replica.nsg13_hv_pmos[vds] - @n.xsource_replica.nsg13_hv_pmos[vdss]
let source_drop = (v(xdut.xopen.xcore.p) - v(out)) * 1e3
let source_gmid = @n.xsource_main.nsg13_hv_pmos[gm] / @n.xsource_main.nsg13_hv_pmos[ids]

* FIGURES
* The rows hold each cell at the end of the range where it has least
* headroom. The other end is printed for the datasheet.
echo "sink_main_v = $&op1.sink_main"
echo "sink_replica_v = $&op1.sink_replica"
echo "sink_switch_mv = $&op1.sink_drop"
echo "sink_gmid = $&op1.sink_gmid"
echo "source_main_v = $&op2.source_main"
echo "source_replica_v = $&op2.source_replica"
echo "source_switch_mv = $&op2.source_drop"
echo "source_gmid = $&op2.source_gmid"
echo "sink_main_top_v = $&op2.sink_main"
echo "sink_replica_top_v = $&op2.sink_replica"
echo "source_main_bottom_v = $&op1.source_main"
echo "source_replica_bottom_v = $&op1.source_replica"
.endc
.end
