.subckt switch_drivers UP DN SU_B SI_B SD SI VDD VSS
* UP TAPS
XMN1 up_b UP VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; input inverter, 3 um of gate for the phase detector
XMP1 up_b UP VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 ; input inverter
XMN2 up_true up_b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; early tap of the SU_B gate
XMP2 up_true up_b VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 ; early tap
XMN3 up_late_b up_true VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 ; its falling delay is the lead of the switch that turns on, on both UP edges
XMP3 up_late_b up_true VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=1 ; delay stage
XMN4 up_late up_late_b VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 ; same as XMN3, sets the lead on the falling UP edge
XMP4 up_late up_late_b VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=1 ; delay stage

* SU_B GATE
XMN5 su_nor up_true VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; NOR of the early and late taps, low while either is high
XMN6 su_nor up_late VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; NOR, late input
XMP5 su_stack up_true VDD VDD sg13_hv_pmos w=3u l=0.45u ng=1 ; NOR pull-up stack
XMP6 su_nor up_late su_stack VDD sg13_hv_pmos w=3u l=0.45u ng=1 ; NOR pull-up stack
XMN7 su_mid su_nor VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 ; predriver, fanout 3
XMP7 su_mid su_nor VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 ; predriver
XMN8 SU_B su_mid VSS VSS sg13_hv_nmos w=6u l=0.45u ng=1 ; output into the 40 um PMOS switch and 8 fF of wire
XMP8 SU_B su_mid VDD VDD sg13_hv_pmos w=12u l=0.45u ng=1 ; output

* SI_B GATE
* A NOR with one input held low matches the SU_B path's delays.
XMN9 sib_nor up_late_b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; inverts the middle tap
XMN10 sib_nor VSS VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; held off, matches the NOR's drain load
XMP9 sib_stack VSS VDD VDD sg13_hv_pmos w=3u l=0.45u ng=1 ; held on, matches the NOR's stack
XMP10 sib_nor up_late_b sib_stack VDD sg13_hv_pmos w=3u l=0.45u ng=1 ; pull-up stack
XMN11 sib_mid sib_nor VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 ; predriver, same as XMN7
XMP11 sib_mid sib_nor VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 ; predriver
XMN12 SI_B sib_mid VSS VSS sg13_hv_nmos w=6u l=0.45u ng=1 ; output, same as XMN8
XMP12 SI_B sib_mid VDD VDD sg13_hv_pmos w=12u l=0.45u ng=1 ; output

* DN TAPS
XMN13 dn_b DN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; input inverter, early tap of the SD gate
XMP13 dn_b DN VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 ; input inverter
XMN14 dn_true dn_b VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 ; delay stage
XMP14 dn_true dn_b VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 ; its rising delay is the lead of the switch that turns on, on both DN edges
XMN15 dn_late_b dn_true VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 ; delay stage
XMP15 dn_late_b dn_true VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 ; sets the lead on the falling DN edge, half of XMP14 as its load is lighter

* SD GATE
XMP16 sd_nand dn_b VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 ; NAND of the early and late taps, high while either is low
XMP17 sd_nand dn_late_b VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 ; NAND, late input
XMN16 sd_nand dn_b sd_stack VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 ; NAND pull-down stack
XMN17 sd_stack dn_late_b VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 ; NAND pull-down stack
XMN18 sd_mid sd_nand VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; predriver, fanout 3
XMP18 sd_mid sd_nand VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 ; predriver
XMN19 SD sd_mid VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 ; output into the 10 um NMOS switch and 8 fF of wire
XMP19 SD sd_mid VDD VDD sg13_hv_pmos w=6u l=0.45u ng=1 ; output

* SI GATE
* A NAND with one input held high matches the SD path's delays.
XMP20 si_nand dn_true VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 ; inverts the middle tap
XMP21 si_nand VDD VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 ; held off, matches the NAND's drain load
XMN20 si_nand dn_true si_stack VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 ; pull-down stack
XMN21 si_stack VDD VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 ; held on, matches the NAND's stack
XMN22 si_mid si_nand VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; predriver, same as XMN18
XMP22 si_mid si_nand VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 ; predriver
XMN23 SI si_mid VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 ; output, same as XMN19
XMP23 SI si_mid VDD VDD sg13_hv_pmos w=6u l=0.45u ng=1 ; output
.ends switch_drivers
