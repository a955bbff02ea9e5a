.subckt switch_drivers UP DN SU_B SI_B SD SI VDD VSS
* UP PATH
XMN1 up_b UP VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 ; input inverter, 4.5 um of gate is well within the 20 fF the phase detector drives
XMP1 up_b UP VDD VDD sg13_hv_pmos w=3u l=0.45u ng=1 ; input inverter, twice the NMOS for a near-symmetric threshold
XMN2 up_even up_b VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 ; true branch, sized so its delays match the output stage and corner shifts cancel between the two paths
XMP2 up_even up_b VDD VDD sg13_hv_pmos w=3u l=0.45u ng=1 ; true branch, same ratio as the input inverter
XMN3 up_odd VDD up_b VSS sg13_hv_nmos w=1.4u l=0.45u ng=1 ; always-on pass gate in place of an inverter, 0.93 of the true branch gives both UP edges the same overlap
XMP3 up_odd VSS up_b VDD sg13_hv_pmos w=2.8u l=0.45u ng=1 ; pass gate, 15% smaller would put the two UP edges 11 ps apart
XMN4 up_odd up_even VSS VSS sg13_hv_nmos w=0.75u l=0.45u ng=1 ; cross-coupled pair at half the branch drive, aligns the two branch nodes
XMP4 up_odd up_even VDD VDD sg13_hv_pmos w=1.5u l=0.45u ng=1 ; cross-coupled pair, half of XMP2
XMN5 up_even up_odd VSS VSS sg13_hv_nmos w=0.75u l=0.45u ng=1 ; cross-coupled pair, mirror of XMN4
XMP5 up_even up_odd VDD VDD sg13_hv_pmos w=1.5u l=0.45u ng=1 ; cross-coupled pair, mirror of XMP4
XMN6 SU_B up_even VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 ; output into the 32 um PMOS switch and 8 fF of wire, NMOS strong so the falling output leads
XMP6 SU_B up_even VDD VDD sg13_hv_pmos w=4.1u l=0.45u ng=1 ; output, sets the P overlap, 0.1 um more takes about 3 ps off it
XMN7 SI_B up_odd VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 ; same as XMN6, so both P switch gates see the same edge
XMP7 SI_B up_odd VDD VDD sg13_hv_pmos w=4.1u l=0.45u ng=1 ; same as XMP6

* DN PATH
XMN8 dn_b DN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; two thirds of the UP path here and in the branches, as the 8 um NMOS switches load the outputs less
XMP8 dn_b DN VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 ; input inverter, scaled with XMN8
XMN9 dn_even dn_b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; true branch, delays matched to the output stage as in the UP path
XMP9 dn_even dn_b VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 ; true branch, same ratio as the input inverter
XMN10 dn_odd VDD dn_b VSS sg13_hv_nmos w=0.95u l=0.45u ng=1 ; always-on pass gate, 0.95 of the true branch gives both DN edges the same overlap
XMP10 dn_odd VSS dn_b VDD sg13_hv_pmos w=1.9u l=0.45u ng=1 ; pass gate, scaled with XMN10
XMN11 dn_odd dn_even VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; cross-coupled pair at half the branch drive
XMP11 dn_odd dn_even VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 ; cross-coupled pair, half of XMP9
XMN12 dn_even dn_odd VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; cross-coupled pair, mirror of XMN11
XMP12 dn_even dn_odd VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 ; cross-coupled pair, mirror of XMP11
XMN13 SI dn_even VSS VSS sg13_hv_nmos w=1.3u l=0.45u ng=1 ; output into the 8 um NMOS switch and 8 fF of wire, sets the N overlap, 0.05 um less adds about 3 ps
XMP13 SI dn_even VDD VDD sg13_hv_pmos w=2.4u l=0.45u ng=1 ; output, PMOS strong so the rising output leads
XMN14 SD dn_odd VSS VSS sg13_hv_nmos w=1.3u l=0.45u ng=1 ; same as XMN13, so both N switch gates see the same edge
XMP14 SD dn_odd VDD VDD sg13_hv_pmos w=2.4u l=0.45u ng=1 ; same as XMP13
.ends switch_drivers
