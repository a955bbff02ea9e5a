.subckt bias_mirrors VDD VSS IREF VBN PBIAS STB STB_B
* REFERENCE DIODE
XMD1 IREF IREF VSS VSS sg13_hv_nmos w=14u l=2.5u ng=2 ; unit of the sink array, 1:1 with IREF
XMD2 IREF IREF VSS VSS sg13_hv_nmos w=14u l=2.5u ng=2 ; unit 2 of 8
XMD3 IREF IREF VSS VSS sg13_hv_nmos w=14u l=2.5u ng=2 ; unit 3 of 8
XMD4 IREF IREF VSS VSS sg13_hv_nmos w=14u l=2.5u ng=2 ; unit 4 of 8
XMD5 IREF IREF VSS VSS sg13_hv_nmos w=14u l=2.5u ng=2 ; unit 5 of 8
XMD6 IREF IREF VSS VSS sg13_hv_nmos w=14u l=2.5u ng=2 ; unit 6 of 8
XMD7 IREF IREF VSS VSS sg13_hv_nmos w=14u l=2.5u ng=2 ; unit 7 of 8
XMD8 IREF IREF VSS VSS sg13_hv_nmos w=14u l=2.5u ng=2 ; unit 8 of 8
* VBN FILTER
XRF1 IREF F1 VSS rhigh w=0.5u l=27.5u b=0 ; 82 kOhm unit, four give 330 kOhm, corner 100 kHz or less at bcs and 125 C
XRF2 F1 F2 VSS rhigh w=0.5u l=27.5u b=0 ; unit 2 of 4
XRF3 F2 F3 VSS rhigh w=0.5u l=27.5u b=0 ; unit 3 of 4
XRF4 F3 VBN VSS rhigh w=0.5u l=27.5u b=0 ; unit 4 of 4
XCF1 VBN VSS cap_cmim w=30u l=30u ; 30 um unit, eight give 11 pF
XCF2 VBN VSS cap_cmim w=30u l=30u ; unit 2 of 8
XCF3 VBN VSS cap_cmim w=30u l=30u ; unit 3 of 8
XCF4 VBN VSS cap_cmim w=30u l=30u ; unit 4 of 8
XCF5 VBN VSS cap_cmim w=30u l=30u ; unit 5 of 8
XCF6 VBN VSS cap_cmim w=30u l=30u ; unit 6 of 8
XCF7 VBN VSS cap_cmim w=30u l=30u ; unit 7 of 8
XCF8 VBN VSS cap_cmim w=30u l=30u ; unit 8 of 8
XMBY IREF STB VBN VSS sg13_hv_nmos w=2u l=0.45u ng=1 ; start-up bypass of XRF
XMBYD VBN STB_B VBN VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; dummy on STB_B, takes back the charge that XMBY leaves on VBN
* PMOS REFERENCE BRANCH
XMR1 PBIAS IREF VSS VSS sg13_hv_nmos w=14u l=2.5u ng=2 ; two sink units, 25 uA
XMR2 PBIAS IREF VSS VSS sg13_hv_nmos w=14u l=2.5u ng=2 ; unit 2 of 2
XMQ1 PBIAS PBIAS VDD VDD sg13_hv_pmos w=48u l=2.5u ng=4 ; two source units, gm/ID 8.1 at L=2.5u, tt
XMQ2 PBIAS PBIAS VDD VDD sg13_hv_pmos w=48u l=2.5u ng=4 ; unit 2 of 2
* POWER-ON TIMER
XMT PORC PBIAS VDD VDD sg13_hv_pmos w=10u l=2.5u ng=1 ; 2.6 uA, 5/24 of a source unit
XCT PORC VSS cap_cmim w=30u l=30u ; 1.4 pF, STB falls about 0.9 us after a fast supply ramp, once IDLE has settled
XMI1N STB PORC VSS VSS sg13_hv_nmos w=1u l=2u ng=1 ; long channel limits crossover current
XMI1P STB PORC VDD VDD sg13_hv_pmos w=2u l=2u ng=1 ; long channel limits crossover current
XMI2N STB_B STB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; minimum inverter
XMI2P STB_B STB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 ; minimum inverter
.ends
