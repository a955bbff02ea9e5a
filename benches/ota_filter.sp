match_ota sense low-pass time constant on the block alone

* SUPPLIES
vdd vdd 0 {vdd}

* CURRENT BIAS
* Each tail's gate comes from a diode-connected copy of its unit at 12.5 uA.
ibn vdd nbias 12.5u
xbn nbias nbias 0 0 sg13_hv_nmos w=14u l=2.5u ng=2
ibp pbias 0 12.5u
xbp pbias pbias vdd vdd sg13_hv_pmos w=48u l=2.5u ng=4

* BYPASS OFF
* STB low and STB_B high through 1 kOhm, as from the bias block's inverters.
vlevel high 0 {vdd}
rstb 0 stb 1k
rstb_b high stb_b 1k

* OUT STEPS
* OUT takes a 10 mV step up at 2 us and back at 62 us with 1 ns edges,
* through 1 kOhm, at the bottom, middle and top of the regulation range.
* INP and CC sit at the same level, as REP does in the closed loop.
vout_low out_low_src 0 pulse(0.5 0.51 2u 1n 1n 60u 200u)
vout_mid out_mid_src 0 pulse(1.5 1.51 2u 1n 1n 60u 200u)
vout_high out_high_src 0 pulse(2.5 2.51 2u 1n 1n 60u 200u)
rout_low out_low_src out_low 1k
rout_mid out_mid_src out_mid 1k
rout_high out_high_src out_high 1k
vinp_low inp_low 0 0.5
vinp_mid inp_mid 0 1.5
vinp_high inp_high 0 2.5

* PGATE LOAD
* A diode-connected source unit at 12.5 uA holds PGATE at its level in the
* closed loop. Left open, PGATE would swing between the rails on the step,
* and its wiring would couple that swing back into INM. The capacitors stand
* for the gates of the source arrays.
ipgate_low pgate_low 0 12.5u
ipgate_mid pgate_mid 0 12.5u
ipgate_high pgate_high 0 12.5u
xpgate_low pgate_low pgate_low vdd vdd sg13_hv_pmos w=48u l=2.5u ng=4
xpgate_mid pgate_mid pgate_mid vdd vdd sg13_hv_pmos w=48u l=2.5u ng=4
xpgate_high pgate_high pgate_high vdd vdd sg13_hv_pmos w=48u l=2.5u ng=4
cpgate_low pgate_low vdd 1p
cpgate_mid pgate_mid vdd 1p
cpgate_high pgate_high vdd 1p

xlow vdd 0 inp_low inp_low out_low pgate_low nbias pbias stb stb_b match_ota
xmid vdd 0 inp_mid inp_mid out_mid pgate_mid nbias pbias stb stb_b match_ota
xhigh vdd 0 inp_high inp_high out_high pgate_high nbias pbias stb stb_b match_ota

.control
set num_threads=1
tran 10n 122u 0 100n

* TIME CONSTANTS
* The time to 63.2% of each step, between the level held before it and the
* level reached just before the next edge.
let inm_low = v(xlow.inm)
let inm_mid = v(xmid.inm)
let inm_high = v(xhigh.inm)
foreach copy low mid high
  meas tran before_$copy find inm_$copy at=1.99u
  meas tran top_$copy find inm_$copy at=61.99u
  meas tran after_$copy find inm_$copy at=121.99u
  let target_up = before_$copy + 0.632 * (top_$copy - before_$copy)
  let target_down = top_$copy - 0.632 * (top_$copy - after_$copy)
  meas tran cross_up_$copy when inm_$copy=$&target_up rise=1 from=2u
  meas tran cross_down_$copy when inm_$copy=$&target_down fall=1 from=62u
  let tau_up_$copy = 1e6 * (cross_up_$copy - 2u)
  let tau_down_$copy = 1e6 * (cross_down_$copy - 62u)
  let step_up_mv_$copy = 1e3 * (top_$copy - before_$copy)
  let step_down_mv_$copy = 1e3 * (top_$copy - after_$copy)
  print tau_up_$copy tau_down_$copy step_up_mv_$copy step_down_mv_$copy
end

* FIGURES
compose taus values $&tau_up_low $&tau_down_low $&tau_up_mid $&tau_down_mid $&tau_up_high $&tau_down_high
let tau_min = vecmin(taus)
let tau_max = vecmax(taus)
echo "sense_tau_us = $&tau_min"
echo "sense_tau_max_us = $&tau_max"
.endc
.end
