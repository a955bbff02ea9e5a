.subckt match_ota VDD VSS INP CC OUT PGATE NBIAS PBIAS STB STB_B
* SENSE LOW-PASS
XRS1 OUT S1 VSS rhigh w=0.5u l=27.5u b=0 ; 82 kOhm unit, eight give 650 kOhm, 2 us or more at bcs and 125 C
XRS2 S1 S2 VSS rhigh w=0.5u l=27.5u b=0 ; unit 2 of 8
XRS3 S2 S3 VSS rhigh w=0.5u l=27.5u b=0 ; unit 3 of 8
XRS4 S3 S4 VSS rhigh w=0.5u l=27.5u b=0 ; unit 4 of 8
XRS5 S4 S5 VSS rhigh w=0.5u l=27.5u b=0 ; unit 5 of 8
XRS6 S5 S6 VSS rhigh w=0.5u l=27.5u b=0 ; unit 6 of 8
XRS7 S6 S7 VSS rhigh w=0.5u l=27.5u b=0 ; unit 7 of 8
XRS8 S7 INM VSS rhigh w=0.5u l=27.5u b=0 ; unit 8 of 8
XCS1 INM VSS cap_cmim w=30u l=30u ; 30 um unit, five give 6.9 pF, near 4.5 us with XRS at tt
XCS2 INM VSS cap_cmim w=30u l=30u ; unit 2 of 5
XCS3 INM VSS cap_cmim w=30u l=30u ; unit 3 of 5
XCS4 INM VSS cap_cmim w=30u l=30u ; unit 4 of 5
XCS5 INM VSS cap_cmim w=30u l=30u ; unit 5 of 5
XBN OUT STB INM VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; start-up bypass of XRS
XBP OUT STB_B INM VDD sg13_hv_pmos w=2u l=0.45u ng=1 ; start-up bypass of XRS
* NMOS INPUT PAIR
XM1 A INP TN VSS sg13_hv_nmos w=20u l=1u ng=2 ; gm/ID 18 at 6.25 uA, L=1u, tt
XM2 C INM TN VSS sg13_hv_nmos w=20u l=1u ng=2 ; same as XM1
XM5 TN NBIAS VSS VSS sg13_hv_nmos w=14u l=2.5u ng=2 ; one sink unit, 12.5 uA tail
* PMOS INPUT PAIR
XM3 B INP TP TP sg13_hv_pmos w=40u l=1u ng=4 ; gm/ID 15 at 6.25 uA, L=1u, tt, own well
XM4 D INM TP TP sg13_hv_pmos w=40u l=1u ng=4 ; same as XM3
XM6 TP PBIAS VDD VDD sg13_hv_pmos w=48u l=2.5u ng=4 ; one source unit, 12.5 uA tail
* PMOS MIRRORS
XM7 A A VDD VDD sg13_hv_pmos w=40u l=2u ng=4 ; 12.5 uA, gm/ID 8 at L=2u, tt
XM8 C C VDD VDD sg13_hv_pmos w=20u l=2u ng=2 ; 6.25 uA, half of XM7
XM9 B C VDD VDD sg13_hv_pmos w=20u l=2u ng=2 ; copies XM8 into B
XM13a PGATE A VDD VDD sg13_hv_pmos w=40u l=2u ng=4 ; output source, 1:1 with XM7
* NMOS MIRRORS
XM10 B B VSS VSS sg13_hv_nmos w=12u l=2u ng=2 ; 12.5 uA, gm/ID 8.4 at L=2u, tt
XM11 D D VSS VSS sg13_hv_nmos w=6u l=2u ng=1 ; 6.25 uA, half of XM10
XM12 A D VSS VSS sg13_hv_nmos w=6u l=2u ng=1 ; copies XM11 into A
XM14a PGATE B VSS VSS sg13_hv_nmos w=12u l=2u ng=2 ; output sink, 1:1 with XM10
* MILLER NETWORK
XRZ PGATE CX VSS rppd w=1u l=14u b=0 ; 3.7 kOhm, three times 1/gm of the replica source, rppd holds it at 125 C
XCC1 CX CC cap_cmim w=30u l=30u ; 30 um unit, six give 8.3 pF, loop GBW near 3 MHz
XCC2 CX CC cap_cmim w=30u l=30u ; unit 2 of 6
XCC3 CX CC cap_cmim w=30u l=30u ; unit 3 of 6
XCC4 CX CC cap_cmim w=30u l=30u ; unit 4 of 6
XCC5 CX CC cap_cmim w=30u l=30u ; unit 5 of 6
XCC6 CX CC cap_cmim w=30u l=30u ; unit 6 of 6
* FLOOR ON THE SENSED OUT
XMFL VDD GL INM VSS sg13_hv_nmos w=2u l=1u ng=1 ; follower, a tenth of XMGL, holds INM near VL below the range
XMGL GL GL VL VSS sg13_hv_nmos w=20u l=1u ng=2 ; divider diode in weak inversion, GL = VL + VGS
XRL1 VDD FL1 VSS rhigh w=0.5u l=27.5u b=0 ; 82 kOhm unit, VL = (VDD - VGS) / 11, 0.20 to 0.27 V
XRL2 FL1 FL2 VSS rhigh w=0.5u l=27.5u b=0 ; unit 2 of 10 above GL
XRL3 FL2 FL3 VSS rhigh w=0.5u l=27.5u b=0 ; unit 3 of 10 above GL
XRL4 FL3 FL4 VSS rhigh w=0.5u l=27.5u b=0 ; unit 4 of 10 above GL
XRL5 FL4 FL5 VSS rhigh w=0.5u l=27.5u b=0 ; unit 5 of 10 above GL
XRL6 FL5 FL6 VSS rhigh w=0.5u l=27.5u b=0 ; unit 6 of 10 above GL
XRL7 FL6 FL7 VSS rhigh w=0.5u l=27.5u b=0 ; unit 7 of 10 above GL
XRL8 FL7 FL8 VSS rhigh w=0.5u l=27.5u b=0 ; unit 8 of 10 above GL
XRL9 FL8 FL9 VSS rhigh w=0.5u l=27.5u b=0 ; unit 9 of 10 above GL
XRL10 FL9 GL VSS rhigh w=0.5u l=27.5u b=0 ; unit 10 of 10 above GL
XRL11 VL VSS VSS rhigh w=0.5u l=27.5u b=0 ; unit below the diode
* CEILING ON THE SENSED OUT
XMFH VSS GH INM INM sg13_hv_pmos w=2u l=1u ng=1 ; follower in its own well, a tenth of XMGH, holds INM near VH above the range
XMGH GH GH VH VH sg13_hv_pmos w=20u l=1u ng=2 ; divider diode in its own well, GH = VH - VSG
XRH11 VDD VH VSS rhigh w=0.5u l=27.5u b=0 ; unit above the diode
XRH1 GH CH1 VSS rhigh w=0.5u l=27.5u b=0 ; 82 kOhm unit, VDD - VH = (VDD - VSG) / 11
XRH2 CH1 CH2 VSS rhigh w=0.5u l=27.5u b=0 ; unit 2 of 10 below GH
XRH3 CH2 CH3 VSS rhigh w=0.5u l=27.5u b=0 ; unit 3 of 10 below GH
XRH4 CH3 CH4 VSS rhigh w=0.5u l=27.5u b=0 ; unit 4 of 10 below GH
XRH5 CH4 CH5 VSS rhigh w=0.5u l=27.5u b=0 ; unit 5 of 10 below GH
XRH6 CH5 CH6 VSS rhigh w=0.5u l=27.5u b=0 ; unit 6 of 10 below GH
XRH7 CH6 CH7 VSS rhigh w=0.5u l=27.5u b=0 ; unit 7 of 10 below GH
XRH8 CH7 CH8 VSS rhigh w=0.5u l=27.5u b=0 ; unit 8 of 10 below GH
XRH9 CH8 CH9 VSS rhigh w=0.5u l=27.5u b=0 ; unit 9 of 10 below GH
XRH10 CH9 VSS VSS rhigh w=0.5u l=27.5u b=0 ; unit 10 of 10 below GH
.ends
