.subckt pump_core VDD VSS PGATE VBN OUT IDLE REP SU_B SI_B SD SI
* MAIN SINK
XMN1 N VBN VSS VSS sg13_hv_nmos w=14u l=2.5u ng=2 ; 12.5 uA unit, gm/ID 8.1 at L=2.5u, hv table, tt
XMN2 N VBN VSS VSS sg13_hv_nmos w=14u l=2.5u ng=2 ; unit 2 of 8
XMN3 N VBN VSS VSS sg13_hv_nmos w=14u l=2.5u ng=2 ; unit 3 of 8
XMN4 N VBN VSS VSS sg13_hv_nmos w=14u l=2.5u ng=2 ; unit 4 of 8
XMN5 N VBN VSS VSS sg13_hv_nmos w=14u l=2.5u ng=2 ; unit 5 of 8
XMN6 N VBN VSS VSS sg13_hv_nmos w=14u l=2.5u ng=2 ; unit 6 of 8
XMN7 N VBN VSS VSS sg13_hv_nmos w=14u l=2.5u ng=2 ; unit 7 of 8
XMN8 N VBN VSS VSS sg13_hv_nmos w=14u l=2.5u ng=2 ; unit 8 of 8
* REPLICA SINK
XMNR1 NR VBN VSS VSS sg13_hv_nmos w=14u l=2.5u ng=2 ; same unit as the main sink
XMNR2 NR VBN VSS VSS sg13_hv_nmos w=14u l=2.5u ng=2 ; unit 2 of 8
XMNR3 NR VBN VSS VSS sg13_hv_nmos w=14u l=2.5u ng=2 ; unit 3 of 8
XMNR4 NR VBN VSS VSS sg13_hv_nmos w=14u l=2.5u ng=2 ; unit 4 of 8
XMNR5 NR VBN VSS VSS sg13_hv_nmos w=14u l=2.5u ng=2 ; unit 5 of 8
XMNR6 NR VBN VSS VSS sg13_hv_nmos w=14u l=2.5u ng=2 ; unit 6 of 8
XMNR7 NR VBN VSS VSS sg13_hv_nmos w=14u l=2.5u ng=2 ; unit 7 of 8
XMNR8 NR VBN VSS VSS sg13_hv_nmos w=14u l=2.5u ng=2 ; unit 8 of 8
* MAIN SOURCE
XMP1 P PGATE VDD VDD sg13_hv_pmos w=48u l=2.5u ng=4 ; 12.5 uA unit, gm/ID 8.1 at L=2.5u, hv table, tt
XMP2 P PGATE VDD VDD sg13_hv_pmos w=48u l=2.5u ng=4 ; unit 2 of 8
XMP3 P PGATE VDD VDD sg13_hv_pmos w=48u l=2.5u ng=4 ; unit 3 of 8
XMP4 P PGATE VDD VDD sg13_hv_pmos w=48u l=2.5u ng=4 ; unit 4 of 8
XMP5 P PGATE VDD VDD sg13_hv_pmos w=48u l=2.5u ng=4 ; unit 5 of 8
XMP6 P PGATE VDD VDD sg13_hv_pmos w=48u l=2.5u ng=4 ; unit 6 of 8
XMP7 P PGATE VDD VDD sg13_hv_pmos w=48u l=2.5u ng=4 ; unit 7 of 8
XMP8 P PGATE VDD VDD sg13_hv_pmos w=48u l=2.5u ng=4 ; unit 8 of 8
* REPLICA SOURCE
XMPR1 PR PGATE VDD VDD sg13_hv_pmos w=48u l=2.5u ng=4 ; same unit as the main source
XMPR2 PR PGATE VDD VDD sg13_hv_pmos w=48u l=2.5u ng=4 ; unit 2 of 8
XMPR3 PR PGATE VDD VDD sg13_hv_pmos w=48u l=2.5u ng=4 ; unit 3 of 8
XMPR4 PR PGATE VDD VDD sg13_hv_pmos w=48u l=2.5u ng=4 ; unit 4 of 8
XMPR5 PR PGATE VDD VDD sg13_hv_pmos w=48u l=2.5u ng=4 ; unit 5 of 8
XMPR6 PR PGATE VDD VDD sg13_hv_pmos w=48u l=2.5u ng=4 ; unit 6 of 8
XMPR7 PR PGATE VDD VDD sg13_hv_pmos w=48u l=2.5u ng=4 ; unit 7 of 8
XMPR8 PR PGATE VDD VDD sg13_hv_pmos w=48u l=2.5u ng=4 ; unit 8 of 8
* STEERING SWITCHES
XSU OUT SU_B P VDD sg13_hv_pmos w=40u l=0.45u ng=4 ; drop under 30 mV at 2.5 V out, ss 3.0 V 125 C
XSI IDLE SI_B P VDD sg13_hv_pmos w=40u l=0.45u ng=4 ; same as XSU
XSD OUT SD N VSS sg13_hv_nmos w=10u l=0.45u ng=2 ; drop under 30 mV at 0.5 V out, ss 3.0 V 125 C
XSN IDLE SI N VSS sg13_hv_nmos w=10u l=0.45u ng=2 ; same as XSD
* REPLICA SWITCHES
XRSP REP VSS PR VDD sg13_hv_pmos w=40u l=0.45u ng=4 ; always on, copies XSU
XRSN REP VDD NR VSS sg13_hv_nmos w=10u l=0.45u ng=2 ; always on, copies XSD
* PADDING ON N
XCPAD VSS N VSS VSS sg13_hv_nmos w=12u l=2u ng=2 ; 107 fF at 1.5 V brings C_N to C_P (174 fF), .op at tt, until extracted
* DUMMIES
XDN1 VSS VSS VSS VSS sg13_hv_nmos w=14u l=2.5u ng=2 ; array end dummy
XDN2 VSS VSS VSS VSS sg13_hv_nmos w=14u l=2.5u ng=2 ; array end dummy
XDP1 VDD VDD VDD VDD sg13_hv_pmos w=48u l=2.5u ng=4 ; array end dummy
XDP2 VDD VDD VDD VDD sg13_hv_pmos w=48u l=2.5u ng=4 ; array end dummy
.ends
