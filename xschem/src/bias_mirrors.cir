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
XRF IREF VBN VSS rhigh w=0.5u l=73u b=0 ; 216 kOhm, corner 67 kHz with 11 pF
XCF1 VBN VSS cap_cmim w=57.7u l=57.7u ; 5 pF
XCF2 VBN VSS cap_cmim w=57.7u l=57.7u ; 5 pF
XMBY IREF STB VBN VSS sg13_hv_nmos w=2u l=0.45u ng=1 ; start-up bypass of XRF
* PMOS REFERENCE BRANCH
XMR1 PBIAS IREF VSS VSS sg13_hv_nmos w=14u l=2.5u ng=2 ; two sink units, 25 uA
XMR2 PBIAS IREF VSS VSS sg13_hv_nmos w=14u l=2.5u ng=2 ; unit 2 of 2
XMQ1 PBIAS PBIAS VDD VDD sg13_hv_pmos w=48u l=2.5u ng=4 ; two source units, gm/ID 8.1 at L=2.5u, tt
XMQ2 PBIAS PBIAS VDD VDD sg13_hv_pmos w=48u l=2.5u ng=4 ; unit 2 of 2
* POWER-ON TIMER
XMT PORC PBIAS VDD VDD sg13_hv_pmos w=8u l=2.5u ng=1 ; 2 uA, 1/6 of a source unit
XCT PORC VSS cap_cmim w=18.3u l=18.3u ; 0.5 pF, STB falls about 0.4 us after the supply
XMI1N STB PORC VSS VSS sg13_hv_nmos w=1u l=2u ng=1 ; long channel limits crossover current
XMI1P STB PORC VDD VDD sg13_hv_pmos w=2u l=2u ng=1 ; long channel limits crossover current
XMI2N STB_B STB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; minimum inverter
XMI2P STB_B STB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 ; minimum inverter
.ends
