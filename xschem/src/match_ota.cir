.subckt match_ota VDD VSS INP CC OUT PGATE NBIAS PBIAS STB STB_B
* SENSE LOW-PASS
XRS OUT INM VSS rhigh w=0.5u l=147u b=0 ; 435 kOhm with the kit's head and width terms
XCS INM VSS cap_cmim w=63.2u l=63.2u ; 6 pF, 2.6 us with XRS, 2 us or more at bcs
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
XRZ PGATE CX VSS rhigh w=2u l=3.7u b=0 ; 2.5 kOhm, twice 1/gm of the source array
XCC CX CC cap_cmim w=73u l=73u ; 8 pF, loop GBW near 3 MHz
* START-UP CLAMP
XM15 TC PBIAS VDD VDD sg13_hv_pmos w=16u l=2.5u ng=2 ; 4 uA tail, 1/3 of a source unit
XM16 DC INM TC TC sg13_hv_pmos w=10u l=1u ng=1 ; conducts while the sensed OUT is below VR
XM17 VSS VR TC TC sg13_hv_pmos w=10u l=1u ng=1 ; same as XM16
XM18 DC DC VSS VSS sg13_hv_nmos w=2u l=2u ng=1 ; clamp diode
XM19 PGATE DC VSS VSS sg13_hv_nmos w=30u l=2u ng=4 ; 15 times XM18, 60 uA pulls PGATE down
XRU1 VDD VR1 VSS rhigh w=0.5u l=27.5u b=0 ; 82 kOhm unit, VR = VDD/11 tracks no resistor corner
XRU2 VR1 VR2 VSS rhigh w=0.5u l=27.5u b=0 ; unit 2 of 10
XRU3 VR2 VR3 VSS rhigh w=0.5u l=27.5u b=0 ; unit 3 of 10
XRU4 VR3 VR4 VSS rhigh w=0.5u l=27.5u b=0 ; unit 4 of 10
XRU5 VR4 VR5 VSS rhigh w=0.5u l=27.5u b=0 ; unit 5 of 10
XRU6 VR5 VR6 VSS rhigh w=0.5u l=27.5u b=0 ; unit 6 of 10
XRU7 VR6 VR7 VSS rhigh w=0.5u l=27.5u b=0 ; unit 7 of 10
XRU8 VR7 VR8 VSS rhigh w=0.5u l=27.5u b=0 ; unit 8 of 10
XRU9 VR8 VR9 VSS rhigh w=0.5u l=27.5u b=0 ; unit 9 of 10
XRU10 VR9 VR VSS rhigh w=0.5u l=27.5u b=0 ; unit 10 of 10
XRL VR VSS VSS rhigh w=0.5u l=27.5u b=0 ; lower unit of the VR divider, 3.7 uA
.ends
