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
T {input inverter} 240 40 0 0 0.25 0.25 {}
T {true branch} 580 40 0 0 0.25 0.25 {}
T {pass gate} 920 40 0 0 0.25 0.25 {}
T {cross-coupled pair} 1420 40 0 0 0.25 0.25 {}
T {input inverter, twice the NMOS for
a near-symmetric threshold} 330 -392 0 0 0.2 0.2 {layer=10}
T {input inverter, 3 um of gate is
well within the 20 fF the phase
detector drives} 330 -142 0 0 0.2 0.2 {layer=10}
T {true branch, same ratio as the
input inverter} 670 -392 0 0 0.2 0.2 {layer=10}
T {true branch, drives one pull-down
and two pass-gate halves, 8 um of
gate, sized for the power budget} 670 -142 0 0 0.2 0.2 {layer=10}
T {pass gate, 0.95 of the true branch} 1010 -392 0 0 0.2 0.2 {layer=10}
T {always-on pass gate in place of an
inverter, 0.95 of the true branch
gives both branch nodes the same edge} 1010 -142 0 0 0.2 0.2 {layer=10}
T {cross-coupled pair, half of MP2} 1350 -392 0 0 0.2 0.2 {layer=10}
T {cross-coupled pair at half the
branch drive, aligns the two
branch nodes} 1350 -142 0 0 0.2 0.2 {layer=10}
T {cross-coupled pair, mirror of MP4} 1690 -392 0 0 0.2 0.2 {layer=10}
T {cross-coupled pair, mirror of MN4} 1690 -142 0 0 0.2 0.2 {layer=10}
T {input inverter, scaled with MN8} 330 108 0 0 0.2 0.2 {layer=10}
T {as the UP path, whose output stages
are now as light as these} 330 358 0 0 0.2 0.2 {layer=10}
T {true branch, same ratio as the
input inverter} 670 108 0 0 0.2 0.2 {layer=10}
T {true branch, drives one pull-up
and two pass-gate halves} 670 358 0 0 0.2 0.2 {layer=10}
T {pass gate, scaled with MN10} 1010 108 0 0 0.2 0.2 {layer=10}
T {always-on pass gate, 0.95 of the
true branch} 1010 358 0 0 0.2 0.2 {layer=10}
T {cross-coupled pair, half of MP9} 1350 108 0 0 0.2 0.2 {layer=10}
T {cross-coupled pair at half the
branch drive} 1350 358 0 0 0.2 0.2 {layer=10}
T {cross-coupled pair, mirror of MP11} 1690 108 0 0 0.2 0.2 {layer=10}
T {cross-coupled pair, mirror of MN11} 1690 358 0 0 0.2 0.2 {layer=10}
N 120 -400 1680 -400 {}
N 120 -80 1680 -80 {}
N 120 100 1680 100 {}
N 120 420 1680 420 {}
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
N 1680 -240 1860 -240 {}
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
N 1680 260 1860 260 {}
C {devices/iopin.sym} 120 -400 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 120 -80 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 180 -240 0 0 {name=p3 lab=UP}
C {devices/ipin.sym} 180 260 0 0 {name=p4 lab=DN}
C {devices/lab_pin.sym} 120 100 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 120 420 0 0 {name=l2 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -300 0 0 {name=MP1 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -180 0 0 {name=MN1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 470 -240 0 0 {name=l3 lab=up_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -300 0 0 {name=MP2 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -180 0 0 {name=MN2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 700 -240 0 1 {name=l4 lab=up_even}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 -300 0 0 {name=MP3 w=1.9u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 -180 0 0 {name=MN3 w=0.95u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 960 -300 0 0 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 960 -180 0 0 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 1000 -350 0 0 {name=l7 lab=up_b}
C {devices/lab_pin.sym} 1000 -130 0 0 {name=l8 lab=up_b}
C {devices/lab_pin.sym} 1060 -300 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 1060 -180 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 1040 -240 0 1 {name=l11 lab=up_odd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 -300 0 0 {name=MP4 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 -180 0 0 {name=MN4 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 -240 0 0 {name=l12 lab=up_even}
C {devices/lab_wire.sym} 1480 -240 0 0 {name=l13 lab=up_odd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 -300 0 0 {name=MP5 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 -180 0 0 {name=MN5 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 1820 -240 0 0 {name=l14 lab=up_even}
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
T {P OUTPUTS} 2000 -530 0 0 0.4 0.4 {}
T {N OUTPUTS} 2000 -20 0 0 0.4 0.4 {}
T {SU_B, pass gate to VOP and pull-down} 2000 -460 0 0 0.25 0.25 {}
T {SI_B, pass gate to VOP and pull-down} 2600 -460 0 0 0.25 0.25 {}
T {SD, pull-up and pass gate to VON} 2000 40 0 0 0.25 0.25 {}
T {SI, pull-up and pass gate to VON} 2600 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 -330 0 0 {name=MNU1 w=2.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -330 0 0 {name=l40 lab=up_odd}
C {devices/lab_pin.sym} 2060 -360 0 1 {name=l41 lab=VOP}
C {devices/lab_pin.sym} 2060 -300 0 1 {name=l42 lab=SU_B}
C {devices/lab_pin.sym} 2060 -330 0 1 {name=l43 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -330 0 0 {name=MPU1 w=2.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 -330 0 0 {name=l44 lab=up_even}
C {devices/lab_pin.sym} 2320 -360 0 1 {name=l45 lab=VOP}
C {devices/lab_pin.sym} 2320 -300 0 1 {name=l46 lab=SU_B}
C {devices/lab_pin.sym} 2320 -330 0 1 {name=l47 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 -170 0 0 {name=MND1 w=3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -170 0 0 {name=l48 lab=up_even}
C {devices/lab_pin.sym} 2060 -200 0 1 {name=l49 lab=SU_B}
C {devices/lab_pin.sym} 2060 -140 0 1 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 2060 -170 0 1 {name=l51 lab=VSS}
C {devices/opin.sym} 2440 -200 0 0 {name=p5 lab=SU_B}
T {NMOS half of the pass gate, carries
the gate up to VOP at the bottom of
the range (VOP near 0.5 V)} 2110 -410 0 0 0.2 0.2 {layer=10}
T {PMOS half, carries it near the
top (VOP near 2 V), where the NMOS
has too little gate drive} 2370 -410 0 0 0.2 0.2 {layer=10}
T {pull-down to the on level with full
gate drive through its edge, while the
pass gate loses drive near VOP, so the
switch that turns on leads. 130 fF of
switch and wire} 2110 -250 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_nmos.sym} 2640 -330 0 0 {name=MNU2 w=2.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 -330 0 0 {name=l52 lab=up_even}
C {devices/lab_pin.sym} 2660 -360 0 1 {name=l53 lab=VOP}
C {devices/lab_pin.sym} 2660 -300 0 1 {name=l54 lab=SI_B}
C {devices/lab_pin.sym} 2660 -330 0 1 {name=l55 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 -330 0 0 {name=MPU2 w=2.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2880 -330 0 0 {name=l56 lab=up_odd}
C {devices/lab_pin.sym} 2920 -360 0 1 {name=l57 lab=VOP}
C {devices/lab_pin.sym} 2920 -300 0 1 {name=l58 lab=SI_B}
C {devices/lab_pin.sym} 2920 -330 0 1 {name=l59 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2640 -170 0 0 {name=MND2 w=3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 -170 0 0 {name=l60 lab=up_odd}
C {devices/lab_pin.sym} 2660 -200 0 1 {name=l61 lab=SI_B}
C {devices/lab_pin.sym} 2660 -140 0 1 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 2660 -170 0 1 {name=l63 lab=VSS}
C {devices/opin.sym} 3040 -200 0 0 {name=p6 lab=SI_B}
T {same as MNU1} 2710 -390 0 0 0.2 0.2 {layer=10}
T {same as MPU1} 2970 -390 0 0 0.2 0.2 {layer=10}
T {same as MND1, so both P switch
gates see the same edge} 2710 -250 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 170 0 0 {name=MPH1 w=2.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l64 lab=dn_odd}
C {devices/lab_pin.sym} 2060 140 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 2060 200 0 1 {name=l66 lab=SD}
C {devices/lab_pin.sym} 2060 170 0 1 {name=l67 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 330 0 0 {name=MPL1 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l68 lab=dn_even}
C {devices/lab_pin.sym} 2060 300 0 1 {name=l69 lab=SD}
C {devices/lab_pin.sym} 2060 360 0 1 {name=l70 lab=VON}
C {devices/lab_pin.sym} 2060 330 0 1 {name=l71 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 330 0 0 {name=MNL1 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 330 0 0 {name=l72 lab=dn_odd}
C {devices/lab_pin.sym} 2320 300 0 1 {name=l73 lab=SD}
C {devices/lab_pin.sym} 2320 360 0 1 {name=l74 lab=VON}
C {devices/lab_pin.sym} 2320 330 0 1 {name=l75 lab=VSS}
C {devices/opin.sym} 2440 230 0 0 {name=p7 lab=SD}
T {pull-up to VDD, the on level of the
NMOS switches, with full gate drive
through its edge, 50 fF of switch
and wire} 2110 90 0 0 0.2 0.2 {layer=10}
T {PMOS half of the pass gate to VON,
carries the gate down near the top
of the range (VON near 2.8 V)} 2110 250 0 0 0.2 0.2 {layer=10}
T {NMOS half, carries it at the bottom
(VON near 0.8 V), where the PMOS is
below its threshold} 2370 380 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_pmos.sym} 2640 170 0 0 {name=MPH2 w=2.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 170 0 0 {name=l76 lab=dn_even}
C {devices/lab_pin.sym} 2660 140 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 2660 200 0 1 {name=l78 lab=SI}
C {devices/lab_pin.sym} 2660 170 0 1 {name=l79 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2640 330 0 0 {name=MPL2 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 330 0 0 {name=l80 lab=dn_odd}
C {devices/lab_pin.sym} 2660 300 0 1 {name=l81 lab=SI}
C {devices/lab_pin.sym} 2660 360 0 1 {name=l82 lab=VON}
C {devices/lab_pin.sym} 2660 330 0 1 {name=l83 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 330 0 0 {name=MNL2 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2880 330 0 0 {name=l84 lab=dn_even}
C {devices/lab_pin.sym} 2920 300 0 1 {name=l85 lab=SI}
C {devices/lab_pin.sym} 2920 360 0 1 {name=l86 lab=VON}
C {devices/lab_pin.sym} 2920 330 0 1 {name=l87 lab=VSS}
C {devices/opin.sym} 3040 230 0 0 {name=p8 lab=SI}
T {same as MPH1} 2710 110 0 0 0.2 0.2 {layer=10}
T {same as MPL1} 2710 270 0 0 0.2 0.2 {layer=10}
T {same as MNL1, so both N switch
gates see the same edge} 2970 380 0 0 0.2 0.2 {layer=10}
T {P LEVEL, VOP} 120 560 0 0 0.4 0.4 {}
T {replica of P} 240 620 0 0 0.25 0.25 {}
T {threshold of the PMOS switches} 620 620 0 0 0.25 0.25 {}
T {follower with its own bias} 1020 620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 700 0 0 {name=MRS w=11.5u l=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 700 0 0 {name=l100 lab=PBIAS}
C {devices/lab_pin.sym} 320 670 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 320 730 0 1 {name=l102 lab=PR_L}
C {devices/lab_pin.sym} 320 700 0 1 {name=l103 lab=VDD}
T {3 uA from PBIAS, a quarter of a
source unit, into the replica of P} 370 650 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 860 0 0 {name=MRP w=1.2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 860 0 0 {name=l104 lab=VSS}
C {devices/lab_pin.sym} 320 830 0 1 {name=l105 lab=PR_L}
C {devices/lab_pin.sym} 320 890 0 1 {name=l106 lab=IDLE}
C {devices/lab_pin.sym} 320 860 0 1 {name=l107 lab=VDD}
T {XSU at 3/100, on, at the current
density of the switch, so PR_L
follows P at every OUT. Its drain
goes to IDLE, and the N replica
takes the current back} 370 800 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 860 0 0 {name=MTP w=80u l=0.45u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 680 860 0 0 {name=l108 lab=XP}
C {devices/lab_pin.sym} 720 830 0 1 {name=l109 lab=PR_L}
C {devices/lab_pin.sym} 720 890 0 1 {name=l110 lab=XP}
C {devices/lab_pin.sym} 720 860 0 1 {name=l111 lab=VDD}
T {switch device at twice the width and
0.4 uA, the density at which XSU
passes 0.2 uA, so XP is the gate
level at which the switch lets go} 770 780 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1020 0 0 {name=MXS w=1u l=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 1020 0 0 {name=l112 lab=IREF}
C {devices/lab_pin.sym} 720 990 0 1 {name=l113 lab=XP}
C {devices/lab_pin.sym} 720 1050 0 1 {name=l114 lab=VSS}
C {devices/lab_pin.sym} 720 1020 0 1 {name=l115 lab=VSS}
T {0.9 uA from IREF, the follower's
diode current and the rest
through MTP} 770 990 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 700 0 0 {name=MFS w=2u l=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 700 0 0 {name=l116 lab=PBIAS}
C {devices/lab_pin.sym} 1120 670 0 1 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 1120 730 0 1 {name=l118 lab=GP}
C {devices/lab_pin.sym} 1120 700 0 1 {name=l119 lab=VDD}
T {0.5 uA from PBIAS} 1170 690 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/rhigh.sym} 1120 800 0 0 {name=RP w=0.5u l=70u model=rhigh body=VSS spiceprefix=X b=0 m=1 value=190k}
C {devices/lab_pin.sym} 1120 770 0 1 {name=l120 lab=GP}
C {devices/lab_pin.sym} 1120 830 0 1 {name=l121 lab=BP}
T {0.1 V more off margin for the P
switches, 190 kOhm at 0.5 uA} 1170 780 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 920 0 0 {name=MFD w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 920 0 0 {name=l122 lab=BP}
C {devices/lab_pin.sym} 1120 890 0 1 {name=l123 lab=BP}
C {devices/lab_pin.sym} 1120 950 0 1 {name=l124 lab=XP}
C {devices/lab_pin.sym} 1120 920 0 1 {name=l125 lab=VSS}
T {diode at the follower's current
density under a 40 MHz load, so
VOP sits at XP plus the drop of RP} 1170 900 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 760 0 0 {name=MFO w=40u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 760 0 0 {name=l126 lab=GP}
C {devices/lab_pin.sym} 1520 730 0 1 {name=l127 lab=VDD}
C {devices/lab_pin.sym} 1520 790 0 1 {name=l128 lab=VOP}
C {devices/lab_pin.sym} 1520 760 0 1 {name=l129 lab=VSS}
T {follower, sources the 0.1 to 0.25 pC
that each rising P gate takes} 1570 700 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 920 0 0 {name=MFB w=1.2u l=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 920 0 0 {name=l130 lab=IREF}
C {devices/lab_pin.sym} 1520 890 0 1 {name=l131 lab=VOP}
C {devices/lab_pin.sym} 1520 950 0 1 {name=l132 lab=VSS}
C {devices/lab_pin.sym} 1520 920 0 1 {name=l133 lab=VSS}
T {1.1 uA from IREF, holds VOP
when the gates rest} 1570 900 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/cap_cmim.sym} 1900 860 0 0 {name=CP1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 830 0 1 {name=l134 lab=VOP}
C {devices/lab_pin.sym} 1900 890 0 1 {name=l135 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2000 860 0 0 {name=CP2 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 830 0 1 {name=l136 lab=VOP}
C {devices/lab_pin.sym} 2000 890 0 1 {name=l137 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2100 860 0 0 {name=CP3 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 830 0 1 {name=l138 lab=VOP}
C {devices/lab_pin.sym} 2100 890 0 1 {name=l139 lab=VSS}
T {3 pF on VOP, so the charge of one
rising gate alone would move it by
about 70 mV} 1880 930 0 0 0.2 0.2 {layer=10}
T {N LEVEL, VON} 120 1140 0 0 0.4 0.4 {}
T {replica of N} 240 1200 0 0 0.25 0.25 {}
T {threshold of the NMOS switches} 620 1200 0 0 0.25 0.25 {}
T {follower with its own bias} 1020 1200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1340 0 0 {name=MRR w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 1340 0 0 {name=l140 lab=VDD}
C {devices/lab_pin.sym} 320 1310 0 1 {name=l141 lab=IDLE}
C {devices/lab_pin.sym} 320 1370 0 1 {name=l142 lab=NR_L}
C {devices/lab_pin.sym} 320 1340 0 1 {name=l143 lab=VSS}
T {XSD at 3/100, on, at the current
density of the switch, so NR_L
follows N at every OUT. It takes
from IDLE what MRP puts in} 370 1250 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1500 0 0 {name=MRN w=3.4u l=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l144 lab=IREF}
C {devices/lab_pin.sym} 320 1470 0 1 {name=l145 lab=NR_L}
C {devices/lab_pin.sym} 320 1530 0 1 {name=l146 lab=VSS}
C {devices/lab_pin.sym} 320 1500 0 1 {name=l147 lab=VSS}
T {3 uA from IREF, a quarter of a sink unit} 370 1490 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1260 0 0 {name=MGS w=3.4u l=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 680 1260 0 0 {name=l148 lab=PBIAS}
C {devices/lab_pin.sym} 720 1230 0 1 {name=l149 lab=VDD}
C {devices/lab_pin.sym} 720 1290 0 1 {name=l150 lab=XN}
C {devices/lab_pin.sym} 720 1260 0 1 {name=l151 lab=VDD}
T {0.9 uA from PBIAS, the follower's
diode current and the rest
through MTN} 770 1230 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1420 0 0 {name=MTN w=20u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 1420 0 0 {name=l152 lab=XN}
C {devices/lab_pin.sym} 720 1390 0 1 {name=l153 lab=XN}
C {devices/lab_pin.sym} 720 1450 0 1 {name=l154 lab=NR_L}
C {devices/lab_pin.sym} 720 1420 0 1 {name=l155 lab=VSS}
T {switch device at twice the width and
0.35 uA, the density at which XSD
passes 0.17 uA, so XN is the gate
level at which the switch lets go} 770 1380 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 1340 0 0 {name=MGD w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 1340 0 0 {name=l156 lab=GN}
C {devices/lab_pin.sym} 1120 1310 0 1 {name=l157 lab=XN}
C {devices/lab_pin.sym} 1120 1370 0 1 {name=l158 lab=GN}
C {devices/lab_pin.sym} 1120 1340 0 1 {name=l159 lab=VDD}
T {diode with its well on VDD against the
follower's on its source, so the drop
from XN to VON grows towards the
bottom of the range, where the N
switches are far from their on level} 1170 1280 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 1500 0 0 {name=MGK w=0.6u l=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 1500 0 0 {name=l160 lab=IREF}
C {devices/lab_pin.sym} 1120 1470 0 1 {name=l161 lab=GN}
C {devices/lab_pin.sym} 1120 1530 0 1 {name=l162 lab=VSS}
C {devices/lab_pin.sym} 1120 1500 0 1 {name=l163 lab=VSS}
T {0.54 uA from IREF} 1170 1490 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1260 0 0 {name=MGB w=4u l=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 1260 0 0 {name=l164 lab=PBIAS}
C {devices/lab_pin.sym} 1520 1230 0 1 {name=l165 lab=VDD}
C {devices/lab_pin.sym} 1520 1290 0 1 {name=l166 lab=VON}
C {devices/lab_pin.sym} 1520 1260 0 1 {name=l167 lab=VDD}
T {1 uA from PBIAS, holds VON
when the gates rest} 1570 1240 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1420 0 0 {name=MGO w=40u l=0.45u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 1420 0 0 {name=l168 lab=GN}
C {devices/lab_pin.sym} 1520 1390 0 1 {name=l169 lab=VON}
C {devices/lab_pin.sym} 1520 1450 0 1 {name=l170 lab=VSS}
C {devices/lab_pin.sym} 1520 1420 0 1 {name=l171 lab=VON}
T {follower, sinks the charge of each
falling N gate. Its well on VON keeps
it working down to 0.7 V} 1570 1380 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/cap_cmim.sym} 1900 1420 0 0 {name=CN1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 1390 0 1 {name=l172 lab=VON}
C {devices/lab_pin.sym} 1900 1450 0 1 {name=l173 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2000 1420 0 0 {name=CN2 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 1390 0 1 {name=l174 lab=VON}
C {devices/lab_pin.sym} 2000 1450 0 1 {name=l175 lab=VSS}
T {2 pF on VON} 1880 1490 0 0 0.2 0.2 {layer=10}
C {devices/ipin.sym} 180 600 0 0 {name=p9 lab=PBIAS}
C {devices/ipin.sym} 180 640 0 0 {name=p10 lab=IREF}
C {devices/iopin.sym} 120 1080 0 1 {name=p11 lab=IDLE}
