.subckt switch_drivers UP DN SU_B SI_B SD SI VDD VSS
* UP PATH, INPUT
XMN1 up_b UP VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; input inverter, 3 um of gate is well within the 20 fF the phase detector drives
XMP1 up_b UP VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 ; input inverter, twice the NMOS for a near-symmetric threshold

* UP PATH, GATE OF XSU
XMN2 su_nor UP VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; NOR of UP and SI_B, so SU_B rises only once SI_B is low and XSI conducts
XMN3 su_nor SI_B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; NOR input from SI_B
XMP2 su_stack UP VDD VDD sg13_hv_pmos w=3u l=0.45u ng=1 ; series pull-up, three times the NMOS so the NOR rises as fast as it falls
XMP3 su_nor SI_B su_stack VDD sg13_hv_pmos w=3u l=0.45u ng=1 ; series pull-up
XMN4 su_mid su_nor VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 ; buffer, first inverter
XMP4 su_mid su_nor VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 ; buffer, first inverter
XMN5 SU_B su_mid VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 ; output into the 40 um PMOS switch and 8 fF of wire
XMP5 SU_B su_mid VDD VDD sg13_hv_pmos w=8u l=0.45u ng=1 ; output, twice the NMOS

* UP PATH, GATE OF XSI
XMN6 sib_nor up_b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; NOR of UP_B and SU_B, so SI_B rises only once SU_B is low and XSU conducts
XMN7 sib_nor SU_B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; same as XMN3
XMP6 sib_stack up_b VDD VDD sg13_hv_pmos w=3u l=0.45u ng=1 ; same as XMP2
XMP7 sib_nor SU_B sib_stack VDD sg13_hv_pmos w=3u l=0.45u ng=1 ; same as XMP3
XMN8 sib_mid sib_nor VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 ; same as XMN4
XMP8 sib_mid sib_nor VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 ; same as XMP4
XMN9 SI_B sib_mid VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 ; same as XMN5
XMP9 SI_B sib_mid VDD VDD sg13_hv_pmos w=8u l=0.45u ng=1 ; same as XMP5

* DN PATH, INPUT
XMN10 dn_b DN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; input inverter, as in the UP path
XMP10 dn_b DN VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 ; input inverter

* DN PATH, GATE OF XSD
XMP11 sd_nand dn_b VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 ; NAND of DN_B and SI, so SD falls only once SI is high and XSN conducts
XMP12 sd_nand SI VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 ; NAND input from SI
XMN11 sd_nand dn_b sd_stack VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 ; series pull-down, 1.5 um each so the NAND falls about as fast as it rises
XMN12 sd_stack SI VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 ; series pull-down
XMN13 sd_mid sd_nand VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 ; buffer, first inverter
XMP13 sd_mid sd_nand VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 ; buffer, first inverter
XMN14 SD sd_mid VSS VSS sg13_hv_nmos w=2.6u l=0.45u ng=1 ; output into the 10 um NMOS switch and 8 fF of wire
XMP14 SD sd_mid VDD VDD sg13_hv_pmos w=5.2u l=0.45u ng=1 ; output, twice the NMOS

* DN PATH, GATE OF XSN
XMP15 sn_nand DN VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 ; NAND of DN and SD, so SI falls only once SD is high and XSD conducts
XMP16 sn_nand SD VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 ; same as XMP12
XMN15 sn_nand DN sn_stack VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 ; same as XMN11
XMN16 sn_stack SD VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 ; same as XMN12
XMN17 sn_mid sn_nand VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 ; same as XMN13
XMP17 sn_mid sn_nand VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 ; same as XMP13
XMN18 SI sn_mid VSS VSS sg13_hv_nmos w=2.6u l=0.45u ng=1 ; same as XMN14
XMP18 SI sn_mid VDD VDD sg13_hv_pmos w=5.2u l=0.45u ng=1 ; same as XMP14
.ends switch_drivers
