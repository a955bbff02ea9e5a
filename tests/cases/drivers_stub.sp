switch gates with known overlaps for the drivers bench measurement

* SUPPLIES
vdd vdd 0 3.3

* REQUESTS
{up}
vdn dn 0 0

* GATES
.subckt stub_gates VSS
{gates}
.ends stub_gates

.subckt stub_top VSS
xopen VSS stub_gates
.ends stub_top

xdut 0 stub_top
