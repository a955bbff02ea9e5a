.subckt idle_buffer VDD VSS INP FB IDLE NBIAS PBIAS
* NMOS INPUT PAIR
XM1 A INP TN VSS sg13_hv_nmos w=20u l=1u ng=2 ; gm/ID 18 at 6.25 uA, L=1u, tt
XM2 C FB TN VSS sg13_hv_nmos w=20u l=1u ng=2 ; same as XM1
XM5 TN NBIAS VSS VSS sg13_hv_nmos w=14u l=2.5u ng=2 ; one sink unit, 12.5 uA tail
* PMOS INPUT PAIR
XM3 B INP TP TP sg13_hv_pmos w=40u l=1u ng=4 ; gm/ID 15 at 6.25 uA, L=1u, tt, own well
XM4 D FB TP TP sg13_hv_pmos w=40u l=1u ng=4 ; same as XM3
XM6 TP PBIAS VDD VDD sg13_hv_pmos w=48u l=2.5u ng=4 ; one source unit, 12.5 uA tail
* PMOS MIRRORS
XM7 A A VDD VDD sg13_hv_pmos w=40u l=2u ng=4 ; 12.5 uA, gm/ID 8 at L=2u, tt
XM8 C C VDD VDD sg13_hv_pmos w=20u l=2u ng=2 ; 6.25 uA, half of XM7
XM9 B C VDD VDD sg13_hv_pmos w=20u l=2u ng=2 ; copies XM8 into B
XM13a IDLE A VDD VDD sg13_hv_pmos w=40u l=2u ng=4 ; output source, 2:1 with XM7
XM13b IDLE A VDD VDD sg13_hv_pmos w=40u l=2u ng=4 ; output source
* NMOS MIRRORS
XM10 B B VSS VSS sg13_hv_nmos w=12u l=2u ng=2 ; 12.5 uA, gm/ID 8.4 at L=2u, tt
XM11 D D VSS VSS sg13_hv_nmos w=6u l=2u ng=1 ; 6.25 uA, half of XM10
XM12 A D VSS VSS sg13_hv_nmos w=6u l=2u ng=1 ; copies XM11 into A
XM14a IDLE B VSS VSS sg13_hv_nmos w=12u l=2u ng=2 ; output sink, 2:1 with XM10
XM14b IDLE B VSS VSS sg13_hv_nmos w=12u l=2u ng=2 ; output sink
* IDLE HOLD
XCI1 IDLE VSS cap_cmim w=57.7u l=57.7u ; 5 pF, four units give 20 pF
XCI2 IDLE VSS cap_cmim w=57.7u l=57.7u ; unit 2 of 4
XCI3 IDLE VSS cap_cmim w=57.7u l=57.7u ; unit 3 of 4
XCI4 IDLE VSS cap_cmim w=57.7u l=57.7u ; unit 4 of 4
.ends
