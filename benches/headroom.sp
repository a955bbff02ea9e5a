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

.control
set num_threads=1

* LOW END, SINK SIDE
op
let sink_main = @n.xdut.xopen.xcore.xmn1.nsg13_hv_nmos[vds] - @n.xdut.xopen.xcore.xmn1.nsg13_hv_nmos[vdss]
let sink_replica = @n.xdut.xopen.xcore.xmnr1.nsg13_hv_nmos[vds] - @n.xdut.xopen.xcore.xmnr1.nsg13_hv_nmos[vdss]
let sink_drop = (v(out) - v(xdut.xopen.xcore.n)) * 1e3
let sink_gmid = @n.xdut.xopen.xcore.xmn1.nsg13_hv_nmos[gm] / @n.xdut.xopen.xcore.xmn1.nsg13_hv_nmos[ids]

* HIGH END, SOURCE SIDE
alter vout dc=2.5
op
let source_main = @n.xdut.xopen.xcore.xmp1.nsg13_hv_pmos[vds] - @n.xdut.xopen.xcore.xmp1.nsg13_hv_pmos[vdss]
let source_replica = @n.xdut.xopen.xcore.xmpr1.nsg13_hv_pmos[vds] - @n.xdut.xopen.xcore.xmpr1.nsg13_hv_pmos[vdss]
let source_drop = (v(xdut.xopen.xcore.p) - v(out)) * 1e3
let source_gmid = @n.xdut.xopen.xcore.xmp1.nsg13_hv_pmos[gm] / @n.xdut.xopen.xcore.xmp1.nsg13_hv_pmos[ids]

* FIGURES
echo "sink_main_v = $&op1.sink_main"
echo "sink_replica_v = $&op1.sink_replica"
echo "sink_switch_mv = $&op1.sink_drop"
echo "sink_gmid = $&op1.sink_gmid"
echo "source_main_v = $&source_main"
echo "source_replica_v = $&source_replica"
echo "source_switch_mv = $&source_drop"
echo "source_gmid = $&source_gmid"
.endc
.end
