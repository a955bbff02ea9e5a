v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {switch_drivers} 120 -640 0 0 0.6 0.6 {}
T {UP PATH} 120 -530 0 0 0.4 0.4 {}
T {DN PATH} 120 -20 0 0 0.4 0.4 {}
T {input inverter} 240 -460 0 0 0.25 0.25 {}
T {true branch} 580 -460 0 0 0.25 0.25 {}
T {pass gate} 920 -460 0 0 0.25 0.25 {}
T {cross-coupled pair} 1420 -460 0 0 0.25 0.25 {}
T {output to SU_B} 1940 -460 0 0 0.25 0.25 {}
T {output to SI_B} 2280 -460 0 0 0.25 0.25 {}
T {input inverter} 240 40 0 0 0.25 0.25 {}
T {true branch} 580 40 0 0 0.25 0.25 {}
T {pass gate} 920 40 0 0 0.25 0.25 {}
T {cross-coupled pair} 1420 40 0 0 0.25 0.25 {}
T {output to SI} 1940 40 0 0 0.25 0.25 {}
T {output to SD} 2280 40 0 0 0.25 0.25 {}
T {input inverter, twice the NMOS for
a near-symmetric threshold} 330 -392 0 0 0.2 0.2 {layer=10}
T {input inverter, 4.5 um of gate is
well within the 20 fF the phase
detector drives} 330 -142 0 0 0.2 0.2 {layer=10}
T {true branch, same ratio as the
input inverter} 670 -392 0 0 0.2 0.2 {layer=10}
T {true branch, sized so its delays
match the output stage and corner
shifts cancel between the two paths} 670 -142 0 0 0.2 0.2 {layer=10}
T {pass gate, 15% smaller would put
the two UP edges 11 ps apart} 1010 -392 0 0 0.2 0.2 {layer=10}
T {always-on pass gate in place of an
inverter, 0.93 of the true branch
gives both UP edges the same overlap} 1010 -142 0 0 0.2 0.2 {layer=10}
T {cross-coupled pair, half of MP2} 1350 -392 0 0 0.2 0.2 {layer=10}
T {cross-coupled pair at half the
branch drive, aligns the two
branch nodes} 1350 -142 0 0 0.2 0.2 {layer=10}
T {cross-coupled pair, mirror of MP4} 1690 -392 0 0 0.2 0.2 {layer=10}
T {cross-coupled pair, mirror of MN4} 1690 -142 0 0 0.2 0.2 {layer=10}
T {output, sets the P overlap, 0.1 um
more takes about 3 ps off it} 2030 -392 0 0 0.2 0.2 {layer=10}
T {output into the 32 um PMOS switch
and 8 fF of wire, NMOS strong so
the falling output leads} 2030 -142 0 0 0.2 0.2 {layer=10}
T {same as MP6} 2370 -392 0 0 0.2 0.2 {layer=10}
T {same as MN6, so both P switch
gates see the same edge} 2370 -142 0 0 0.2 0.2 {layer=10}
T {input inverter, scaled with MN8} 330 108 0 0 0.2 0.2 {layer=10}
T {two thirds of the UP path here and
in the branches, as the 8 um NMOS
switches load the outputs less} 330 358 0 0 0.2 0.2 {layer=10}
T {true branch, same ratio as the
input inverter} 670 108 0 0 0.2 0.2 {layer=10}
T {true branch, delays matched to the
output stage as in the UP path} 670 358 0 0 0.2 0.2 {layer=10}
T {pass gate, scaled with MN10} 1010 108 0 0 0.2 0.2 {layer=10}
T {always-on pass gate, 0.95 of the
true branch gives both DN edges
the same overlap} 1010 358 0 0 0.2 0.2 {layer=10}
T {cross-coupled pair, half of MP9} 1350 108 0 0 0.2 0.2 {layer=10}
T {cross-coupled pair at half the
branch drive} 1350 358 0 0 0.2 0.2 {layer=10}
T {cross-coupled pair, mirror of MP11} 1690 108 0 0 0.2 0.2 {layer=10}
T {cross-coupled pair, mirror of MN11} 1690 358 0 0 0.2 0.2 {layer=10}
T {output, PMOS strong so the rising
output leads} 2030 108 0 0 0.2 0.2 {layer=10}
T {output into the 8 um NMOS switch
and 8 fF of wire, sets the N overlap,
0.05 um less adds about 3 ps} 2030 358 0 0 0.2 0.2 {layer=10}
T {same as MP13} 2370 108 0 0 0.2 0.2 {layer=10}
T {same as MN13, so both N switch
gates see the same edge} 2370 358 0 0 0.2 0.2 {layer=10}
N 120 -400 2360 -400 {}
N 120 -80 2360 -80 {}
N 120 100 2360 100 {}
N 120 420 2360 420 {}
N 320 -300 320 -400 {}
N 320 -180 320 -80 {}
N 320 -270 320 -210 {}
N 280 -300 260 -300 {}
N 280 -180 260 -180 {}
N 260 -300 260 -180 {}
N 180 -240 260 -240 {}
N 320 -240 600 -240 {}
N 660 -300 660 -400 {}
N 660 -180 660 -80 {}
N 660 -270 660 -210 {}
N 620 -300 600 -300 {}
N 620 -180 600 -180 {}
N 600 -300 600 -180 {}
N 660 -240 700 -240 {}
N 1000 -270 1000 -210 {}
N 1000 -330 1000 -350 {}
N 1000 -150 1000 -130 {}
N 1000 -300 1060 -300 {}
N 1000 -180 1060 -180 {}
N 1000 -240 1040 -240 {}
N 1340 -300 1340 -400 {}
N 1340 -180 1340 -80 {}
N 1340 -270 1340 -210 {}
N 1300 -300 1280 -300 {}
N 1300 -180 1280 -180 {}
N 1280 -300 1280 -180 {}
N 1280 -240 1240 -240 {}
N 1340 -240 1620 -240 {}
N 1680 -300 1680 -400 {}
N 1680 -180 1680 -80 {}
N 1680 -270 1680 -210 {}
N 1640 -300 1620 -300 {}
N 1640 -180 1620 -180 {}
N 1620 -300 1620 -180 {}
N 1680 -240 1960 -240 {}
N 2020 -300 2020 -400 {}
N 2020 -180 2020 -80 {}
N 2020 -270 2020 -210 {}
N 1980 -300 1960 -300 {}
N 1980 -180 1960 -180 {}
N 1960 -300 1960 -180 {}
N 2020 -240 2080 -240 {}
N 2360 -300 2360 -400 {}
N 2360 -180 2360 -80 {}
N 2360 -270 2360 -210 {}
N 2320 -300 2300 -300 {}
N 2320 -180 2300 -180 {}
N 2300 -300 2300 -180 {}
N 2300 -240 2260 -240 {}
N 2360 -240 2420 -240 {}
N 320 200 320 100 {}
N 320 320 320 420 {}
N 320 230 320 290 {}
N 280 200 260 200 {}
N 280 320 260 320 {}
N 260 200 260 320 {}
N 180 260 260 260 {}
N 320 260 600 260 {}
N 660 200 660 100 {}
N 660 320 660 420 {}
N 660 230 660 290 {}
N 620 200 600 200 {}
N 620 320 600 320 {}
N 600 200 600 320 {}
N 660 260 700 260 {}
N 1000 230 1000 290 {}
N 1000 170 1000 150 {}
N 1000 350 1000 370 {}
N 1000 200 1060 200 {}
N 1000 320 1060 320 {}
N 1000 260 1040 260 {}
N 1340 200 1340 100 {}
N 1340 320 1340 420 {}
N 1340 230 1340 290 {}
N 1300 200 1280 200 {}
N 1300 320 1280 320 {}
N 1280 200 1280 320 {}
N 1280 260 1240 260 {}
N 1340 260 1620 260 {}
N 1680 200 1680 100 {}
N 1680 320 1680 420 {}
N 1680 230 1680 290 {}
N 1640 200 1620 200 {}
N 1640 320 1620 320 {}
N 1620 200 1620 320 {}
N 1680 260 1960 260 {}
N 2020 200 2020 100 {}
N 2020 320 2020 420 {}
N 2020 230 2020 290 {}
N 1980 200 1960 200 {}
N 1980 320 1960 320 {}
N 1960 200 1960 320 {}
N 2020 260 2080 260 {}
N 2360 200 2360 100 {}
N 2360 320 2360 420 {}
N 2360 230 2360 290 {}
N 2320 200 2300 200 {}
N 2320 320 2300 320 {}
N 2300 200 2300 320 {}
N 2300 260 2260 260 {}
N 2360 260 2420 260 {}
C {devices/iopin.sym} 120 -400 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 120 -80 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 180 -240 0 0 {name=p3 lab=UP}
C {devices/ipin.sym} 180 260 0 0 {name=p4 lab=DN}
C {devices/opin.sym} 2080 -240 0 0 {name=p5 lab=SU_B}
C {devices/opin.sym} 2420 -240 0 0 {name=p6 lab=SI_B}
C {devices/opin.sym} 2420 260 0 0 {name=p7 lab=SD}
C {devices/opin.sym} 2080 260 0 0 {name=p8 lab=SI}
C {devices/lab_pin.sym} 120 100 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 120 420 0 0 {name=l2 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -300 0 0 {name=MP1 w=3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -180 0 0 {name=MN1 w=1.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 470 -240 0 0 {name=l3 lab=up_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -300 0 0 {name=MP2 w=3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -180 0 0 {name=MN2 w=1.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 700 -240 0 1 {name=l4 lab=up_even}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 -300 0 0 {name=MP3 w=2.8u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 -180 0 0 {name=MN3 w=1.4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 960 -300 0 0 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 960 -180 0 0 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 1000 -350 0 0 {name=l7 lab=up_b}
C {devices/lab_pin.sym} 1000 -130 0 0 {name=l8 lab=up_b}
C {devices/lab_pin.sym} 1060 -300 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 1060 -180 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 1040 -240 0 1 {name=l11 lab=up_odd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 -300 0 0 {name=MP4 w=1.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 -180 0 0 {name=MN4 w=0.75u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 -240 0 0 {name=l12 lab=up_even}
C {devices/lab_wire.sym} 1480 -240 0 0 {name=l13 lab=up_odd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 -300 0 0 {name=MP5 w=1.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 -180 0 0 {name=MN5 w=0.75u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 1820 -240 0 0 {name=l14 lab=up_even}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -300 0 0 {name=MP6 w=4.1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -180 0 0 {name=MN6 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 -300 0 0 {name=MP7 w=4.1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 -180 0 0 {name=MN7 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 -240 0 0 {name=l15 lab=up_odd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 200 0 0 {name=MP8 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 320 0 0 {name=MN8 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 470 260 0 0 {name=l16 lab=dn_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 200 0 0 {name=MP9 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 320 0 0 {name=MN9 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 700 260 0 1 {name=l17 lab=dn_even}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 200 0 0 {name=MP10 w=1.9u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 320 0 0 {name=MN10 w=0.95u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 960 200 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 960 320 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 1000 150 0 0 {name=l20 lab=dn_b}
C {devices/lab_pin.sym} 1000 370 0 0 {name=l21 lab=dn_b}
C {devices/lab_pin.sym} 1060 200 0 1 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 1060 320 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1040 260 0 1 {name=l24 lab=dn_odd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 200 0 0 {name=MP11 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 320 0 0 {name=MN11 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 260 0 0 {name=l25 lab=dn_even}
C {devices/lab_wire.sym} 1480 260 0 0 {name=l26 lab=dn_odd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 200 0 0 {name=MP12 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 320 0 0 {name=MN12 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 1820 260 0 0 {name=l27 lab=dn_even}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 200 0 0 {name=MP13 w=2.4u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 320 0 0 {name=MN13 w=1.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 200 0 0 {name=MP14 w=2.4u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 320 0 0 {name=MN14 w=1.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 260 0 0 {name=l28 lab=dn_odd}
