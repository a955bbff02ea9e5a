.subckt pfd REF DIV UP DN VDDB VSSB
* FLIP-FLOPS
Xref REF clear_b ref_q VDDB VSSB pfd_flop
Xdiv DIV clear_b div_q VDDB VSSB pfd_flop

* RESET
* The reset gate reads its own copies of the flop outputs. On the flop
* outputs its Miller load would differ between the leading and the lagging
* flop and shift the pulse width by about 10 ps for either sign of phase.
Xref_copy ref_q ref_copy_b VDDB VSSB pfd_inv wn=1u wp=2u l=0.45u
Xdiv_copy div_q div_copy_b VDDB VSSB pfd_inv wn=1u wp=2u l=0.45u
Xboth ref_copy_b div_copy_b reset VDDB VSSB pfd_nor2_balanced
Xdelay1 reset delay1 VDDB VSSB pfd_inv wn=0.5u wp=1u l=0.45u
Xdelay2 delay1 delay2 VDDB VSSB pfd_inv wn=0.5u wp=1u l=0.45u
Xdelay3 delay2 clear_b VDDB VSSB pfd_inv wn=1u wp=2u l=0.45u

* OUTPUT BUFFERS
Xup1 ref_q up_b VDDB VSSB pfd_inv wn=1u wp=2u l=0.45u
Xup2 up_b UP VDDB VSSB pfd_inv wn=2u wp=4u l=0.45u
Xdn1 div_q dn_b VDDB VSSB pfd_inv wn=1u wp=2u l=0.45u
Xdn2 dn_b DN VDDB VSSB pfd_inv wn=2u wp=4u l=0.45u
.ends pfd

* Positive-edge flip-flop with D tied high and an active-low clear, built
* as the six-gate NAND flip-flop so that every node is static.
.subckt pfd_flop CLK CLEAR_B Q VDDB VSSB
Xarm hold set_b arm VDDB VSSB pfd_nand2
Xset arm CLEAR_B CLK set_b VDDB VSSB pfd_nand3
Xrelease set_b CLK hold release_b VDDB VSSB pfd_nand3
Xhold release_b CLEAR_B hold VDDB VSSB pfd_nand2
Xq set_b q_b Q VDDB VSSB pfd_nand2
Xq_b Q release_b CLEAR_B q_b VDDB VSSB pfd_nand3
.ends pfd_flop

.subckt pfd_inv A Y VDDB VSSB wn=1u wp=2u l=0.45u
XMN Y A VSSB VSSB sg13_hv_nmos w={wn} l={l} ng=1 m=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMP Y A VDDB VDDB sg13_hv_pmos w={wp} l={l} ng=1 m=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends pfd_inv

.subckt pfd_nand2 A B Y VDDB VSSB
XMNA Y A mid VSSB sg13_hv_nmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNB mid B VSSB VSSB sg13_hv_nmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPA Y A VDDB VDDB sg13_hv_pmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPB Y B VDDB VDDB sg13_hv_pmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends pfd_nand2

* Two stacks with the inputs in opposite order, so that REF and DIV see the
* same load and the same delay whichever of them arrives last.
.subckt pfd_nor2_balanced A B Y VDDB VSSB
XMNA Y A VSSB VSSB sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNB Y B VSSB VSSB sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPA1 VDDB A mid1 VDDB sg13_hv_pmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPB1 mid1 B Y VDDB sg13_hv_pmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPB2 VDDB B mid2 VDDB sg13_hv_pmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPA2 mid2 A Y VDDB sg13_hv_pmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends pfd_nor2_balanced

.subckt pfd_nand3 A B C Y VDDB VSSB
XMNA Y A mid1 VSSB sg13_hv_nmos w=3u l=0.45u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNB mid1 B mid2 VSSB sg13_hv_nmos w=3u l=0.45u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNC mid2 C VSSB VSSB sg13_hv_nmos w=3u l=0.45u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMPA Y A VDDB VDDB sg13_hv_pmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPB Y B VDDB VDDB sg13_hv_pmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPC Y C VDDB VDDB sg13_hv_pmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends pfd_nand3
