pump_core capacitance of P and N as seen at OUT
* Three copies of the core hold the idle, UP and DN switch states. The
* capacitance that a closed switch adds at OUT over the idle state is the
* capacitance of P or N that moves between IDLE and OUT on a pulse.

* SUPPLIES
vdd vdd 0 {vdd}

* CURRENT BIAS
* Each unit's gate is set by a diode-connected unit at 12.5 uA through 1 kOhm.
* The 1 uF capacitors hold the gates at the test frequency. Without them Cgd
* moves the gates, and the units' gm turns that into a false capacitance
* (about 9 Cgd through the diode's 1/gm).
ibn vdd vbn_diode 12.5u
xbn vbn_diode vbn_diode 0 0 sg13_hv_nmos w=14u l=2.5u ng=2
rbn vbn_diode vbn 1k
cbn vbn 0 1u
ibp pgate_diode 0 12.5u
xbp pgate_diode pgate_diode vdd vdd sg13_hv_pmos w=48u l=2.5u ng=4
rbp pgate_diode pgate 1k
cbp pgate vdd 1u

* SWITCH GATES
* Low and high levels through 1 kOhm, as from the driver's last inverter.
vlevel high 0 {vdd}
rsu_idle high su_b_idle 1k
rsi_b_idle 0 si_b_idle 1k
rsd_idle 0 sd_idle 1k
rsi_idle high si_idle 1k
rsu_up 0 su_b_up 1k
rsi_b_up high si_b_up 1k
rsd_up 0 sd_up 1k
rsi_up high si_up 1k
rsu_dn high su_b_dn 1k
rsi_b_dn 0 si_b_dn 1k
rsd_dn high sd_dn 1k
rsi_dn 0 si_dn 1k

* HELD NODES
vidle idle 0 1.5
vrep rep 0 1.5
vout_idle out_idle 0 1.5 ac 1
vout_up out_up 0 1.5 ac 1
vout_dn out_dn 0 1.5 ac 1

xidle vdd 0 pgate vbn out_idle idle rep su_b_idle si_b_idle sd_idle si_idle pump_core
xup vdd 0 pgate vbn out_up idle rep su_b_up si_b_up sd_up si_up pump_core
xdn vdd 0 pgate vbn out_dn idle rep su_b_dn si_b_dn sd_dn si_dn pump_core

.control
set num_threads=1

* SMALL SIGNAL AT OUT
ac lin 1 100k 100k
let omega = 2 * pi * 100e3
let c_idle = -imag(i(vout_idle)) / omega
let c_up = -imag(i(vout_up)) / omega
let c_dn = -imag(i(vout_dn)) / omega

* FIGURES
let idle_ff = 1e15 * c_idle
let cp_ff = 1e15 * (c_up - c_idle)
let cn_ff = 1e15 * (c_dn - c_idle)
let signed_ff = cp_ff - cn_ff
let difference_ff = abs(signed_ff)
echo "idle_ff = $&idle_ff"
echo "cp_ff = $&cp_ff"
echo "cn_ff = $&cn_ff"
echo "signed_difference_ff = $&signed_ff"
echo "difference_ff = $&difference_ff"
.endc
.end
