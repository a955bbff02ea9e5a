pump_core capacitance of P and N as seen at OUT
* Three copies of the core hold the idle, UP and DN switch states. C_P and
* C_N are what UP or DN alone adds at OUT over the idle state, the closed
* switch's channel included.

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

* LONE SWITCHES
* A switch of each pair alone, source tied to drain, on and off. The
* difference is the channel capacitance that a closed switch adds, so the
* node capacitances of P and N can be told from the switch channels.
vchannel_p_on channel_p_on 0 1.5 ac 1
vchannel_p_off channel_p_off 0 1.5 ac 1
vchannel_n_on channel_n_on 0 1.5 ac 1
vchannel_n_off channel_n_off 0 1.5 ac 1
rgate_p_on 0 gate_p_on 1k
rgate_p_off high gate_p_off 1k
rgate_n_on high gate_n_on 1k
rgate_n_off 0 gate_n_off 1k
xchannel_p_on channel_p_on gate_p_on channel_p_on vdd sg13_hv_pmos w=40u l=0.45u ng=4
xchannel_p_off channel_p_off gate_p_off channel_p_off vdd sg13_hv_pmos w=40u l=0.45u ng=4
xchannel_n_on channel_n_on gate_n_on channel_n_on 0 sg13_hv_nmos w=10u l=0.45u ng=2
xchannel_n_off channel_n_off gate_n_off channel_n_off 0 sg13_hv_nmos w=10u l=0.45u ng=2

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
let c_channel_p = (imag(i(vchannel_p_off)) - imag(i(vchannel_p_on))) / omega
let c_channel_n = (imag(i(vchannel_n_off)) - imag(i(vchannel_n_on))) / omega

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

* NODE CAPACITANCES
* The rows above count the closed switch's channel, as a held switch does.
let channel_p_ff = 1e15 * c_channel_p
let channel_n_ff = 1e15 * c_channel_n
let node_p_ff = cp_ff - channel_p_ff
let node_n_ff = cn_ff - channel_n_ff
let node_signed_ff = node_p_ff - node_n_ff
echo "channel_p_ff = $&channel_p_ff"
echo "channel_n_ff = $&channel_n_ff"
echo "node_p_ff = $&node_p_ff"
echo "node_n_ff = $&node_n_ff"
echo "node_signed_difference_ff = $&node_signed_ff"
.endc
.end
