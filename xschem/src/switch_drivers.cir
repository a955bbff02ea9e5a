.subckt switch_drivers UP DN SU_B SI_B SD SI VDD VSS
* UP PATH
XMN1 up_b UP VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; input inverter, 3 um of gate keeps the phase detector load near 5 fF
XMP1 up_b UP VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 ; input inverter, twice the NMOS for a near-symmetric threshold
XMN2 up_even up_b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; true branch, fan-out of about 2 into the output stage and latch
XMP2 up_even up_b VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 ; true branch, same ratio as the input inverter
XMN3 up_odd VDD up_b VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; always-on pass gate balancing the true branch delay, passes the falling edge
XMP3 up_odd VSS up_b VDD sg13_hv_pmos w=2u l=0.45u ng=1 ; pass gate, this N to P ratio gives equal overlap on both UP edges
XMN4 up_odd up_even VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; cross-coupled pair at half the branch drive aligns the complements
XMP4 up_odd up_even VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 ; cross-coupled pair, weak enough to add under 100 ps of delay
XMN5 up_even up_odd VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; cross-coupled pair, mirror of XMN4
XMP5 up_even up_odd VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 ; cross-coupled pair, mirror of XMP4
XMN6 SU_B up_even VSS VSS sg13_hv_nmos w=1.3u l=0.45u ng=1 ; output into 20 fF, NMOS strong so the falling output leads (make before break)
XMP6 SU_B up_even VDD VDD sg13_hv_pmos w=2.4u l=0.45u ng=1 ; output into 20 fF, rising edge about 190 ps at tt
XMN7 SI_B up_odd VSS VSS sg13_hv_nmos w=1.3u l=0.45u ng=1 ; same as XMN6, so both P switch gates see the same edge
XMP7 SI_B up_odd VDD VDD sg13_hv_pmos w=2.4u l=0.45u ng=1 ; same as XMP6

* DN PATH
XMN8 dn_b DN VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1 ; 0.8 of the UP path here and in the branches, as the N pair drives 15 fF against 20 fF
XMP8 dn_b DN VDD VDD sg13_hv_pmos w=1.6u l=0.45u ng=1 ; input inverter, scaled with XMN8
XMN9 dn_even dn_b VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1 ; true branch, scaled for equal UP and DN delay
XMP9 dn_even dn_b VDD VDD sg13_hv_pmos w=1.6u l=0.45u ng=1 ; true branch, scaled for equal UP and DN delay
XMN10 dn_odd VDD dn_b VSS sg13_hv_nmos w=0.8u l=0.45u ng=1 ; always-on pass gate, scaled like XMN3
XMP10 dn_odd VSS dn_b VDD sg13_hv_pmos w=1.6u l=0.45u ng=1 ; pass gate, scaled like XMP3
XMN11 dn_odd dn_even VSS VSS sg13_hv_nmos w=0.4u l=0.45u ng=1 ; cross-coupled pair, scaled like XMN4
XMP11 dn_odd dn_even VDD VDD sg13_hv_pmos w=0.8u l=0.45u ng=1 ; cross-coupled pair, scaled like XMP4
XMN12 dn_even dn_odd VSS VSS sg13_hv_nmos w=0.4u l=0.45u ng=1 ; cross-coupled pair, mirror of XMN11
XMP12 dn_even dn_odd VDD VDD sg13_hv_pmos w=0.8u l=0.45u ng=1 ; cross-coupled pair, mirror of XMP11
XMN13 SI dn_even VSS VSS sg13_hv_nmos w=0.9u l=0.45u ng=1 ; output into 15 fF, NMOS weak so the rising output leads (make before break)
XMP13 SI dn_even VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 ; output into 15 fF, PMOS strong, overlap within 10 ps of the P pair at all corners
XMN14 SD dn_odd VSS VSS sg13_hv_nmos w=0.9u l=0.45u ng=1 ; same as XMN13, so both N switch gates see the same edge
XMP14 SD dn_odd VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 ; same as XMP13
.ends switch_drivers
