v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {idle_buffer} 60 -1260 0 0 0.6 0.6 {}
T {PORTS} 60 -1160 0 0 0.4 0.4 {}
T {CASCODED PMOS MIRRORS} 260 -1160 0 0 0.4 0.4 {}
T {INPUT PAIRS AND TAILS} 260 -760 0 0 0.4 0.4 {}
T {CASCODED NMOS MIRRORS} 260 -380 0 0 0.4 0.4 {}
T {CASCODE BIAS} 1560 -1160 0 0 0.4 0.4 {}
T {IDLE HOLD} 1300 -760 0 0 0.4 0.4 {}
T {CLASS AB BOOST} 1900 -1160 0 0 0.4 0.4 {}
T {DIVIDER} 260 80 0 0 0.4 0.4 {}
T {TAIL SWITCHES} 660 80 0 0 0.4 0.4 {}
T {The mirror devices sit at A1, C1, B2 and O1, about 0.4 V below VDD,
whatever OUT is, so the copies into B and IDLE follow neither
OUT nor the end of the range. L=0.5u keeps the poles of A and C
high, and the cascodes at L=1u give the gain.} 1260 -1250 0 0 0.2 0.2 {layer=8}
T {X1 carries (I_A - I_B)/4 less the dead-zone current of MDZ1, and
X2 (I_B - I_A)/4 less that of MDZ2. At rest both are off, so the
boost leaves the offset and the small-signal loop alone. Past about
3 uA of difference in A and B, MX1 and MX4 (or MX2 and MX3) add to
the side that leads and take from the other. Their sum is 2.5 and 3.5
times the rectifier diode, a loop gain of 0.625 and 0.875 through the
quarter copies, so the boost is bounded and cannot latch. A higher
source gain slows its release after runs of DN pulses, and IDLE then
overshoots OUT. A lower sink gain lets IDLE trail a fast fall of OUT.} 1900 -1250 0 0 0.2 0.2 {layer=8}
C {devices/iopin.sym} 80 -1100 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 80 -1060 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 80 -1020 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} 80 -980 0 0 {name=p4 lab=FB}
C {devices/opin.sym} 80 -940 0 0 {name=p5 lab=IDLE}
C {devices/ipin.sym} 80 -900 0 0 {name=p6 lab=NBIAS}
C {devices/ipin.sym} 80 -860 0 0 {name=p7 lab=PBIAS}
C {devices/ipin.sym} 80 -820 0 0 {name=p8 lab=UP}
C {devices/ipin.sym} 80 -780 0 0 {name=p9 lab=DN}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -1060 0 0 {name=M7 w=16u l=0.5u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -1060 0 0 {name=l1 lab=A}
C {devices/lab_pin.sym} 320 -1090 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 320 -1060 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 320 -1030 0 1 {name=l4 lab=A1}
T {12.8 uA, gm/ID 10.5 at
L=0.5u, tt} 360 -1080 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -920 0 0 {name=MC7 w=32u l=1u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -920 0 0 {name=l5 lab=VCP}
C {devices/lab_pin.sym} 320 -950 0 1 {name=l6 lab=A1}
C {devices/lab_pin.sym} 320 -920 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 320 -890 0 1 {name=l8 lab=A}
T {cascode, twice M7's W at
twice its L, gm/ID 10.4} 360 -940 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -1060 0 0 {name=M8 w=12u l=0.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 600 -1060 0 0 {name=l9 lab=C}
C {devices/lab_pin.sym} 640 -1090 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 640 -1060 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 640 -1030 0 1 {name=l12 lab=C1}
T {6.2 uA, gm/ID 12 at
L=0.5u, tt} 680 -1080 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -920 0 0 {name=MC8 w=24u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 600 -920 0 0 {name=l13 lab=VCP}
C {devices/lab_pin.sym} 640 -950 0 1 {name=l14 lab=C1}
C {devices/lab_pin.sym} 640 -920 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 640 -890 0 1 {name=l16 lab=C}
T {cascode, as MC7} 680 -940 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 -1060 0 0 {name=M9 w=12u l=0.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -1060 0 0 {name=l17 lab=C}
C {devices/lab_pin.sym} 960 -1090 0 1 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 960 -1060 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 960 -1030 0 1 {name=l20 lab=B2}
T {copies M8 into B} 1000 -1080 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 -920 0 0 {name=MC9 w=24u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -920 0 0 {name=l21 lab=VCP}
C {devices/lab_pin.sym} 960 -950 0 1 {name=l22 lab=B2}
C {devices/lab_pin.sym} 960 -920 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 960 -890 0 1 {name=l24 lab=B}
T {as MC8} 1000 -940 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 -1060 0 0 {name=M13 w=128u l=0.5u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 -1060 0 0 {name=l25 lab=A}
C {devices/lab_pin.sym} 1280 -1090 0 1 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 1280 -1060 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1280 -1030 0 1 {name=l28 lab=O1}
T {output source, 8 times M7
in equal 4 um fingers, 103 uA} 1320 -1080 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 -920 0 0 {name=MC13 w=256u l=1u ng=64 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 -920 0 0 {name=l29 lab=VCP}
C {devices/lab_pin.sym} 1280 -950 0 1 {name=l30 lab=O1}
C {devices/lab_pin.sym} 1280 -920 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 1280 -890 0 1 {name=l32 lab=IDLE}
T {8 times MC7, shares 0.5 V with
M13 at 2.5 V, slow_cold} 1320 -940 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_pmos.sym} 1580 -1060 0 0 {name=MBP w=1u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 -1060 0 0 {name=l33 lab=VCP}
C {devices/lab_pin.sym} 1600 -1090 0 1 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 1600 -1060 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 1600 -1030 0 1 {name=l36 lab=VCP}
T {gm/ID 2.8 at 1.8 uA, VCP
1.37 V below VDD, tt} 1640 -1080 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_nmos.sym} 1580 -920 0 0 {name=MNB w=2u l=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 -920 0 0 {name=l37 lab=NBIAS}
C {devices/lab_pin.sym} 1600 -950 0 1 {name=l38 lab=VCP}
C {devices/lab_pin.sym} 1600 -920 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1600 -890 0 1 {name=l40 lab=VSS}
T {1/7 of M5, 1.8 uA} 1640 -940 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -680 0 0 {name=M6 w=48u l=2.5u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -680 0 0 {name=l41 lab=PBIAS}
C {devices/lab_pin.sym} 320 -710 0 1 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 320 -680 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 320 -650 0 1 {name=l44 lab=TP}
T {one source unit,
12.5 uA tail} 360 -700 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -680 0 0 {name=M4 w=80u l=0.5u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 600 -680 0 0 {name=l45 lab=FB}
C {devices/lab_pin.sym} 640 -710 0 1 {name=l46 lab=TP}
C {devices/lab_pin.sym} 640 -680 0 1 {name=l47 lab=TP}
C {devices/lab_pin.sym} 640 -650 0 1 {name=l48 lab=D}
T {own well, W/L 160 for gm at
0.5 V, fast_hot, where it holds the
offset. L=0.5u keeps the gate area
small, since IDLE's recovery moves
TP and the gate carries it into OUT} 680 -700 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 -680 0 0 {name=M3 w=80u l=0.5u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -680 0 0 {name=l49 lab=INP}
C {devices/lab_pin.sym} 960 -710 0 1 {name=l50 lab=TP}
C {devices/lab_pin.sym} 960 -680 0 1 {name=l51 lab=TP}
C {devices/lab_pin.sym} 960 -650 0 1 {name=l52 lab=B}
T {same as M4} 1000 -700 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -520 0 0 {name=M5 w=14u l=2.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -520 0 0 {name=l53 lab=NBIAS}
C {devices/lab_pin.sym} 320 -550 0 1 {name=l54 lab=TN}
C {devices/lab_pin.sym} 320 -520 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 320 -490 0 1 {name=l56 lab=VSS}
T {one sink unit,
12.5 uA tail} 360 -540 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 -520 0 0 {name=M2 w=20u l=0.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 600 -520 0 0 {name=l57 lab=FB}
C {devices/lab_pin.sym} 640 -550 0 1 {name=l58 lab=C}
C {devices/lab_pin.sym} 640 -520 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 640 -490 0 1 {name=l60 lab=TN}
T {W/L 40 as at L=1u, a quarter
of the gate area, as M4} 680 -540 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 -520 0 0 {name=M1 w=20u l=0.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -520 0 0 {name=l61 lab=INP}
C {devices/lab_pin.sym} 960 -550 0 1 {name=l62 lab=A}
C {devices/lab_pin.sym} 960 -520 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 960 -490 0 1 {name=l64 lab=TN}
T {same as M2} 1000 -540 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/cap_cmim.sym} 1340 -620 0 0 {name=CI1,CI2,CI3,CI4 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1340 -650 0 1 {name=l65 lab=IDLE}
C {devices/lab_pin.sym} 1340 -590 0 1 {name=l66 lab=VSS}
T {5 pF unit, four give 20 pF} 1380 -640 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -320 0 0 {name=MC11 w=16u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -320 0 0 {name=l67 lab=VCN}
C {devices/lab_pin.sym} 320 -350 0 1 {name=l68 lab=D}
C {devices/lab_pin.sym} 320 -320 0 1 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 320 -290 0 1 {name=l70 lab=D1}
T {cascode, twice M11's W
at twice its L} 360 -340 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -180 0 0 {name=M11 w=8u l=0.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -180 0 0 {name=l71 lab=D}
C {devices/lab_pin.sym} 320 -210 0 1 {name=l72 lab=D1}
C {devices/lab_pin.sym} 320 -180 0 1 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l74 lab=VSS}
T {6.6 uA, gm/ID 17.5, 13 uA
at 0.5 V with the tail doubled} 360 -200 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 -320 0 0 {name=MC12 w=16u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 600 -320 0 0 {name=l75 lab=VCN}
C {devices/lab_pin.sym} 640 -350 0 1 {name=l76 lab=A}
C {devices/lab_pin.sym} 640 -320 0 1 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 640 -290 0 1 {name=l78 lab=A2}
T {as MC11} 680 -340 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 -180 0 0 {name=M12 w=8u l=0.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 600 -180 0 0 {name=l79 lab=D}
C {devices/lab_pin.sym} 640 -210 0 1 {name=l80 lab=A2}
C {devices/lab_pin.sym} 640 -180 0 1 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 640 -150 0 1 {name=l82 lab=VSS}
T {copies M11 into A} 680 -200 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 -320 0 0 {name=MC10 w=32u l=1u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -320 0 0 {name=l83 lab=VCN}
C {devices/lab_pin.sym} 960 -350 0 1 {name=l84 lab=B}
C {devices/lab_pin.sym} 960 -320 0 1 {name=l85 lab=VSS}
C {devices/lab_pin.sym} 960 -290 0 1 {name=l86 lab=B1}
T {cascode, gm/ID 17} 1000 -340 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 -180 0 0 {name=M10 w=8u l=0.5u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -180 0 0 {name=l87 lab=B}
C {devices/lab_pin.sym} 960 -210 0 1 {name=l88 lab=B1}
C {devices/lab_pin.sym} 960 -180 0 1 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 960 -150 0 1 {name=l90 lab=VSS}
T {12.8 uA, gm/ID 15 at
L=0.5u, tt} 1000 -200 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 -320 0 0 {name=MC14 w=256u l=1u ng=128 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 -320 0 0 {name=l91 lab=VCN}
C {devices/lab_pin.sym} 1280 -350 0 1 {name=l92 lab=IDLE}
C {devices/lab_pin.sym} 1280 -320 0 1 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 1280 -290 0 1 {name=l94 lab=O2}
T {8 times MC10, shares 0.5 V
with M14 at 0.5 V} 1320 -340 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 -180 0 0 {name=M14 w=64u l=0.5u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 -180 0 0 {name=l95 lab=B}
C {devices/lab_pin.sym} 1280 -210 0 1 {name=l96 lab=O2}
C {devices/lab_pin.sym} 1280 -180 0 1 {name=l97 lab=VSS}
C {devices/lab_pin.sym} 1280 -150 0 1 {name=l98 lab=VSS}
T {output sink, 8 times M10
in equal 2 um fingers} 1320 -200 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_pmos.sym} 1580 -320 0 0 {name=MPB w=8u l=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 -320 0 0 {name=l99 lab=PBIAS}
C {devices/lab_pin.sym} 1600 -350 0 1 {name=l100 lab=VDD}
C {devices/lab_pin.sym} 1600 -320 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 1600 -290 0 1 {name=l102 lab=VCN}
T {1/6 of M6, 2.2 uA} 1640 -340 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_nmos.sym} 1580 -180 0 0 {name=MBN w=1u l=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 -180 0 0 {name=l103 lab=VCN}
C {devices/lab_pin.sym} 1600 -210 0 1 {name=l104 lab=VCN}
C {devices/lab_pin.sym} 1600 -180 0 1 {name=l105 lab=VSS}
C {devices/lab_pin.sym} 1600 -150 0 1 {name=l106 lab=VSS}
T {gm/ID 3.7 at 2.2 uA, VCN
1.14 V, B1 and O2 at 0.37 V, tt} 1640 -200 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 -1060 0 0 {name=MA1 w=4u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 -1060 0 0 {name=l107 lab=A}
C {devices/lab_pin.sym} 1980 -1090 0 1 {name=l108 lab=VDD}
C {devices/lab_pin.sym} 1980 -1060 0 1 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 1980 -1030 0 1 {name=l110 lab=XA1}
T {one finger of M7,
a quarter of I_A} 2020 -1080 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 -920 0 0 {name=MCA1 w=8u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 -920 0 0 {name=l111 lab=VCP}
C {devices/lab_pin.sym} 1980 -950 0 1 {name=l112 lab=XA1}
C {devices/lab_pin.sym} 1980 -920 0 1 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 1980 -890 0 1 {name=l114 lab=X1}
T {a quarter of MC7} 2020 -940 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 -1060 0 0 {name=MA2 w=4u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 -1060 0 0 {name=l115 lab=A}
C {devices/lab_pin.sym} 2300 -1090 0 1 {name=l116 lab=VDD}
C {devices/lab_pin.sym} 2300 -1060 0 1 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 2300 -1030 0 1 {name=l118 lab=XA2}
T {as MA1} 2340 -1080 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 -920 0 0 {name=MCA2 w=8u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 -920 0 0 {name=l119 lab=VCP}
C {devices/lab_pin.sym} 2300 -950 0 1 {name=l120 lab=XA2}
C {devices/lab_pin.sym} 2300 -920 0 1 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 2300 -890 0 1 {name=l122 lab=X2}
T {as MCA1} 2340 -940 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -1060 0 0 {name=MP2 w=2u l=0.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 -1060 0 0 {name=l123 lab=X2}
C {devices/lab_pin.sym} 2620 -1090 0 1 {name=l124 lab=VDD}
C {devices/lab_pin.sym} 2620 -1060 0 1 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 2620 -1030 0 1 {name=l126 lab=X2}
T {rectifier diode, two 1 um
fingers, the unit of MX2, MX3} 2660 -1080 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_pmos.sym} 2920 -1060 0 0 {name=MX2 w=5u l=0.5u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2900 -1060 0 0 {name=l127 lab=X2}
C {devices/lab_pin.sym} 2940 -1090 0 1 {name=l128 lab=VDD}
C {devices/lab_pin.sym} 2940 -1060 0 1 {name=l129 lab=VDD}
C {devices/lab_pin.sym} 2940 -1030 0 1 {name=l130 lab=B}
T {2.5 times MP2 into B, more sink,
holds the clamp bench's return
current with OUT falling 28 mV/ns} 2980 -1080 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_pmos.sym} 3240 -1060 0 0 {name=MX3 w=2u l=0.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 -1060 0 0 {name=l131 lab=X2}
C {devices/lab_pin.sym} 3260 -1090 0 1 {name=l132 lab=VDD}
C {devices/lab_pin.sym} 3260 -1060 0 1 {name=l133 lab=VDD}
C {devices/lab_pin.sym} 3260 -1030 0 1 {name=l134 lab=A}
T {once MP2 into A, less
source while sinking} 3300 -1080 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_pmos.sym} 3560 -1060 0 0 {name=MDZ2 w=2u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3540 -1060 0 0 {name=l135 lab=PBIAS}
C {devices/lab_pin.sym} 3580 -1090 0 1 {name=l136 lab=VDD}
C {devices/lab_pin.sym} 3580 -1060 0 1 {name=l137 lab=VDD}
C {devices/lab_pin.sym} 3580 -1030 0 1 {name=l138 lab=X2}
T {dead zone, 0.6 uA, tt} 3620 -1080 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 -320 0 0 {name=MCB1 w=8u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 -320 0 0 {name=l139 lab=VCN}
C {devices/lab_pin.sym} 1980 -350 0 1 {name=l140 lab=X1}
C {devices/lab_pin.sym} 1980 -320 0 1 {name=l141 lab=VSS}
C {devices/lab_pin.sym} 1980 -290 0 1 {name=l142 lab=XB1}
T {a quarter of MC10} 2020 -340 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 -180 0 0 {name=MB1 w=2u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 -180 0 0 {name=l143 lab=B}
C {devices/lab_pin.sym} 1980 -210 0 1 {name=l144 lab=XB1}
C {devices/lab_pin.sym} 1980 -180 0 1 {name=l145 lab=VSS}
C {devices/lab_pin.sym} 1980 -150 0 1 {name=l146 lab=VSS}
T {one finger of M10,
a quarter of I_B} 2020 -200 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 -320 0 0 {name=MCB2 w=8u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 -320 0 0 {name=l147 lab=VCN}
C {devices/lab_pin.sym} 2300 -350 0 1 {name=l148 lab=X2}
C {devices/lab_pin.sym} 2300 -320 0 1 {name=l149 lab=VSS}
C {devices/lab_pin.sym} 2300 -290 0 1 {name=l150 lab=XB2}
T {as MCB1} 2340 -340 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 -180 0 0 {name=MB2 w=2u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 -180 0 0 {name=l151 lab=B}
C {devices/lab_pin.sym} 2300 -210 0 1 {name=l152 lab=XB2}
C {devices/lab_pin.sym} 2300 -180 0 1 {name=l153 lab=VSS}
C {devices/lab_pin.sym} 2300 -150 0 1 {name=l154 lab=VSS}
T {as MB1} 2340 -200 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -180 0 0 {name=MD1 w=2u l=0.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 -180 0 0 {name=l155 lab=X1}
C {devices/lab_pin.sym} 2620 -210 0 1 {name=l156 lab=X1}
C {devices/lab_pin.sym} 2620 -180 0 1 {name=l157 lab=VSS}
C {devices/lab_pin.sym} 2620 -150 0 1 {name=l158 lab=VSS}
T {rectifier diode, two 1 um
fingers, the unit of MX1, MX4} 2660 -200 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_nmos.sym} 2920 -180 0 0 {name=MX1 w=3u l=0.5u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2900 -180 0 0 {name=l159 lab=X1}
C {devices/lab_pin.sym} 2940 -210 0 1 {name=l160 lab=A}
C {devices/lab_pin.sym} 2940 -180 0 1 {name=l161 lab=VSS}
C {devices/lab_pin.sym} 2940 -150 0 1 {name=l162 lab=VSS}
T {1.5 times MD1 from A,
more source} 2980 -200 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_nmos.sym} 3240 -180 0 0 {name=MX4 w=2u l=0.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 -180 0 0 {name=l163 lab=X1}
C {devices/lab_pin.sym} 3260 -210 0 1 {name=l164 lab=B}
C {devices/lab_pin.sym} 3260 -180 0 1 {name=l165 lab=VSS}
C {devices/lab_pin.sym} 3260 -150 0 1 {name=l166 lab=VSS}
T {once MD1 from B, less
sink while sourcing} 3300 -200 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_nmos.sym} 3560 -180 0 0 {name=MDZ1 w=1u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3540 -180 0 0 {name=l167 lab=NBIAS}
C {devices/lab_pin.sym} 3580 -210 0 1 {name=l168 lab=X1}
C {devices/lab_pin.sym} 3580 -180 0 1 {name=l169 lab=VSS}
C {devices/lab_pin.sym} 3580 -150 0 1 {name=l170 lab=VSS}
T {dead zone, 0.8 uA, tt} 3620 -200 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/rhigh.sym} 300 180 0 0 {name=RD1 w=0.5u l=186u model=rhigh body=VSS spiceprefix=X b=0 m=1 value=550k}
C {devices/lab_pin.sym} 300 150 0 1 {name=l171 lab=VDD}
C {devices/lab_pin.sym} 300 210 0 1 {name=l172 lab=VRH}
T {550 kOhm unit, a ratio of equal
units tracks no resistor corner} 340 160 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/rhigh.sym} 300 300 0 0 {name=RD2 w=0.5u l=186u model=rhigh body=VSS spiceprefix=X b=0 m=1 value=550k}
C {devices/lab_pin.sym} 300 270 0 1 {name=l173 lab=VRH}
C {devices/lab_pin.sym} 300 330 0 1 {name=l174 lab=VRL}
T {unit 2 of 3} 340 290 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/rhigh.sym} 300 420 0 0 {name=RD3 w=0.5u l=186u model=rhigh body=VSS spiceprefix=X b=0 m=1 value=550k}
C {devices/lab_pin.sym} 300 390 0 1 {name=l175 lab=VRL}
C {devices/lab_pin.sym} 300 450 0 1 {name=l176 lab=VSS}
T {unit 3 of 3} 340 410 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 180 0 0 {name=M15 w=48u l=2.5u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 680 180 0 0 {name=l177 lab=SWN}
C {devices/lab_pin.sym} 720 150 0 1 {name=l178 lab=VDD}
C {devices/lab_pin.sym} 720 180 0 1 {name=l179 lab=VDD}
C {devices/lab_pin.sym} 720 210 0 1 {name=l180 lab=SWN}
T {one source unit} 760 160 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 180 0 0 {name=M16 w=48u l=2.5u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 180 0 0 {name=l181 lab=SWN}
C {devices/lab_pin.sym} 1040 150 0 1 {name=l182 lab=VDD}
C {devices/lab_pin.sym} 1040 180 0 1 {name=l183 lab=VDD}
C {devices/lab_pin.sym} 1040 210 0 1 {name=l184 lab=TP}
T {doubles the PMOS tail at the
bottom of the range} 1080 160 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 180 0 0 {name=MS2 w=40u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 180 0 0 {name=l185 lab=VRH}
C {devices/lab_pin.sym} 1360 150 0 1 {name=l186 lab=TP}
C {devices/lab_pin.sym} 1360 180 0 1 {name=l187 lab=TP}
C {devices/lab_pin.sym} 1360 210 0 1 {name=l188 lab=SWP}
T {takes the PMOS tail once OUT
rises above about 2 VDD/3} 1400 160 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 340 0 0 {name=MS1 w=20u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 340 0 0 {name=l189 lab=VRL}
C {devices/lab_pin.sym} 720 310 0 1 {name=l190 lab=SWN}
C {devices/lab_pin.sym} 720 340 0 1 {name=l191 lab=VSS}
C {devices/lab_pin.sym} 720 370 0 1 {name=l192 lab=TN}
T {takes the NMOS tail once OUT
falls below about VDD/3} 760 320 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 340 0 0 {name=M17 w=14u l=2.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 340 0 0 {name=l193 lab=SWP}
C {devices/lab_pin.sym} 1040 310 0 1 {name=l194 lab=SWP}
C {devices/lab_pin.sym} 1040 340 0 1 {name=l195 lab=VSS}
C {devices/lab_pin.sym} 1040 370 0 1 {name=l196 lab=VSS}
T {one sink unit} 1080 320 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 340 0 0 {name=M18 w=14u l=2.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 340 0 0 {name=l197 lab=SWP}
C {devices/lab_pin.sym} 1360 310 0 1 {name=l198 lab=TN}
C {devices/lab_pin.sym} 1360 340 0 1 {name=l199 lab=VSS}
C {devices/lab_pin.sym} 1360 370 0 1 {name=l200 lab=VSS}
T {doubles the NMOS tail at the
top of the range} 1400 320 0 0 0.2 0.2 {layer=10}
T {PULSE FEED-FORWARD} 260 560 0 0 0.4 0.4 {}
T {While UP alone steers the source to OUT, the sink keeps taking I from IDLE, and while
DN alone steers the sink, the source keeps giving I to IDLE. One tail unit steered into A
or B for that time makes M13 or M14 give eight times it, so the output stage supplies
that current as the pulse starts and the loop corrects only the rest. With both requests
high or both low, each unit flows to its rail through its dump switches and leaves A and B
alone. A unit switched off at its drain would dump its node into A or B when it turns on.} 260 600 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 960 0 0 {name=MIN1 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 960 0 0 {name=l300 lab=DN}
C {devices/lab_pin.sym} 320 930 0 1 {name=l301 lab=DN_B}
C {devices/lab_pin.sym} 320 960 0 1 {name=l302 lab=VSS}
C {devices/lab_pin.sym} 320 990 0 1 {name=l303 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 800 0 0 {name=MIP1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 800 0 0 {name=l304 lab=DN}
C {devices/lab_pin.sym} 320 770 0 1 {name=l305 lab=VDD}
C {devices/lab_pin.sym} 320 800 0 1 {name=l306 lab=VDD}
C {devices/lab_pin.sym} 320 830 0 1 {name=l307 lab=DN_B}
T {inverters on UP and DN, 1.5 um of
gate each on the phase detector} 340 860 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1320 0 0 {name=MIN2 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 1320 0 0 {name=l308 lab=UP}
C {devices/lab_pin.sym} 320 1290 0 1 {name=l309 lab=UP_B}
C {devices/lab_pin.sym} 320 1320 0 1 {name=l310 lab=VSS}
C {devices/lab_pin.sym} 320 1350 0 1 {name=l311 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1160 0 0 {name=MIP2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 1160 0 0 {name=l312 lab=UP}
C {devices/lab_pin.sym} 320 1130 0 1 {name=l313 lab=VDD}
C {devices/lab_pin.sym} 320 1160 0 1 {name=l314 lab=VDD}
C {devices/lab_pin.sym} 320 1190 0 1 {name=l315 lab=UP_B}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 800 0 0 {name=MSN1 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 800 0 0 {name=l316 lab=UP}
C {devices/lab_pin.sym} 720 770 0 1 {name=l317 lab=A}
C {devices/lab_pin.sym} 720 800 0 1 {name=l318 lab=VSS}
C {devices/lab_pin.sym} 720 830 0 1 {name=l319 lab=FN2}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 960 0 0 {name=MSN2 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 960 0 0 {name=l320 lab=DN_B}
C {devices/lab_pin.sym} 720 930 0 1 {name=l321 lab=FN2}
C {devices/lab_pin.sym} 720 960 0 1 {name=l322 lab=VSS}
C {devices/lab_pin.sym} 720 990 0 1 {name=l323 lab=FN}
T {to A while UP is high and DN low} 760 860 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1160 0 0 {name=MFN w=14u l=2.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 1160 0 0 {name=l324 lab=NBIAS}
C {devices/lab_pin.sym} 720 1130 0 1 {name=l325 lab=FN}
C {devices/lab_pin.sym} 720 1160 0 1 {name=l326 lab=VSS}
C {devices/lab_pin.sym} 720 1190 0 1 {name=l327 lab=VSS}
T {one sink unit, as M5, 12.5 uA.
M13 copies its share of A eight
times, 100 uA into IDLE} 760 1140 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 800 0 0 {name=MKN1 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 800 0 0 {name=l328 lab=UP_B}
C {devices/lab_pin.sym} 1120 770 0 1 {name=l329 lab=VDD}
C {devices/lab_pin.sym} 1120 800 0 1 {name=l330 lab=VSS}
C {devices/lab_pin.sym} 1120 830 0 1 {name=l331 lab=FN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 960 0 0 {name=MKN2 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 960 0 0 {name=l332 lab=DN}
C {devices/lab_pin.sym} 1120 930 0 1 {name=l333 lab=VDD}
C {devices/lab_pin.sym} 1120 960 0 1 {name=l334 lab=VSS}
C {devices/lab_pin.sym} 1120 990 0 1 {name=l335 lab=FN}
T {dump to VDD otherwise, so that
the unit keeps its current and
FN is not pulled to a rail} 1160 860 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 800 0 0 {name=MFP w=48u l=2.5u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l336 lab=PBIAS}
C {devices/lab_pin.sym} 1520 770 0 1 {name=l337 lab=VDD}
C {devices/lab_pin.sym} 1520 800 0 1 {name=l338 lab=VDD}
C {devices/lab_pin.sym} 1520 830 0 1 {name=l339 lab=FP}
T {one source unit, as M6, 12.5 uA.
M14 copies its share of B eight
times, 100 uA out of IDLE} 1560 780 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 960 0 0 {name=MSP2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 960 0 0 {name=l340 lab=UP}
C {devices/lab_pin.sym} 1520 930 0 1 {name=l341 lab=FP}
C {devices/lab_pin.sym} 1520 960 0 1 {name=l342 lab=VDD}
C {devices/lab_pin.sym} 1520 990 0 1 {name=l343 lab=FP2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1160 0 0 {name=MSP1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 1160 0 0 {name=l344 lab=DN_B}
C {devices/lab_pin.sym} 1520 1130 0 1 {name=l345 lab=FP2}
C {devices/lab_pin.sym} 1520 1160 0 1 {name=l346 lab=VDD}
C {devices/lab_pin.sym} 1520 1190 0 1 {name=l347 lab=B}
T {to B while DN is high and UP low} 1560 1060 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 960 0 0 {name=MKP1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1880 960 0 0 {name=l348 lab=UP_B}
C {devices/lab_pin.sym} 1920 930 0 1 {name=l349 lab=FP}
C {devices/lab_pin.sym} 1920 960 0 1 {name=l350 lab=VDD}
C {devices/lab_pin.sym} 1920 990 0 1 {name=l351 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 1160 0 0 {name=MKP2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1880 1160 0 0 {name=l352 lab=DN}
C {devices/lab_pin.sym} 1920 1130 0 1 {name=l353 lab=FP}
C {devices/lab_pin.sym} 1920 1160 0 1 {name=l354 lab=VDD}
C {devices/lab_pin.sym} 1920 1190 0 1 {name=l355 lab=VSS}
T {dump to VSS otherwise} 1960 1060 0 0 0.2 0.2 {layer=10}
T {RECTIFIER SHARE OF THE FEED-FORWARD} 2300 560 0 0 0.4 0.4 {}
T {The quarter copies see a feed-forward unit in A or B as a quarter unit of difference, past
the dead zone, and the boost would take it for an error. Its positive loops then raise the
crossover to 24 to 38 MHz, and hold IDLE 20 to 50 mV off OUT for as long as the request
lasts. While UP alone is high, MFX1 takes that quarter out of X1, and while DN alone is high,
MFX2 gives it to X2, with half a quarter more in each. The copies carry twice their resting
current in a lone request, and the wider dead zone keeps the rectifier off under their
mismatch. The other rectifier of each state is pushed off by the unit's quarter.} 2300 600 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 800 0 0 {name=MSX1 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 800 0 0 {name=l356 lab=UP}
C {devices/lab_pin.sym} 2320 770 0 1 {name=l357 lab=X1}
C {devices/lab_pin.sym} 2320 800 0 1 {name=l358 lab=VSS}
C {devices/lab_pin.sym} 2320 830 0 1 {name=l359 lab=FX1A}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 960 0 0 {name=MSX2 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 960 0 0 {name=l360 lab=DN_B}
C {devices/lab_pin.sym} 2320 930 0 1 {name=l361 lab=FX1A}
C {devices/lab_pin.sym} 2320 960 0 1 {name=l362 lab=VSS}
C {devices/lab_pin.sym} 2320 990 0 1 {name=l363 lab=FX1}
T {from X1 while UP is high and DN low} 2360 860 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 1160 0 0 {name=MFX1 w=5.25u l=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 1160 0 0 {name=l364 lab=NBIAS}
C {devices/lab_pin.sym} 2320 1130 0 1 {name=l365 lab=FX1}
C {devices/lab_pin.sym} 2320 1160 0 1 {name=l366 lab=VSS}
C {devices/lab_pin.sym} 2320 1190 0 1 {name=l367 lab=VSS}
T {3/8 of MFN, 4.7 uA, the quarter
of MFN that MA1 copies into X1
and half that again} 2360 1140 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 800 0 0 {name=MKX1 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 800 0 0 {name=l368 lab=UP_B}
C {devices/lab_pin.sym} 2720 770 0 1 {name=l369 lab=VDD}
C {devices/lab_pin.sym} 2720 800 0 1 {name=l370 lab=VSS}
C {devices/lab_pin.sym} 2720 830 0 1 {name=l371 lab=FX1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 960 0 0 {name=MKX2 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 960 0 0 {name=l372 lab=DN}
C {devices/lab_pin.sym} 2720 930 0 1 {name=l373 lab=VDD}
C {devices/lab_pin.sym} 2720 960 0 1 {name=l374 lab=VSS}
C {devices/lab_pin.sym} 2720 990 0 1 {name=l375 lab=FX1}
T {dump to VDD otherwise, as
MKN1 and MKN2} 2760 860 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 800 0 0 {name=MFX2 w=18u l=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3080 800 0 0 {name=l376 lab=PBIAS}
C {devices/lab_pin.sym} 3120 770 0 1 {name=l377 lab=VDD}
C {devices/lab_pin.sym} 3120 800 0 1 {name=l378 lab=VDD}
C {devices/lab_pin.sym} 3120 830 0 1 {name=l379 lab=FX2}
T {3/8 of MFP, 4.7 uA, the quarter
of MFP that MB2 copies out of X2
and half that again} 3160 780 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 960 0 0 {name=MSX4 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3080 960 0 0 {name=l380 lab=UP}
C {devices/lab_pin.sym} 3120 930 0 1 {name=l381 lab=FX2}
C {devices/lab_pin.sym} 3120 960 0 1 {name=l382 lab=VDD}
C {devices/lab_pin.sym} 3120 990 0 1 {name=l383 lab=FX2A}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 1160 0 0 {name=MSX3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3080 1160 0 0 {name=l384 lab=DN_B}
C {devices/lab_pin.sym} 3120 1130 0 1 {name=l385 lab=FX2A}
C {devices/lab_pin.sym} 3120 1160 0 1 {name=l386 lab=VDD}
C {devices/lab_pin.sym} 3120 1190 0 1 {name=l387 lab=X2}
T {to X2 while DN is high and UP low} 3160 1060 0 0 0.2 0.2 {layer=10}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 960 0 0 {name=MKX3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3480 960 0 0 {name=l388 lab=UP_B}
C {devices/lab_pin.sym} 3520 930 0 1 {name=l389 lab=FX2}
C {devices/lab_pin.sym} 3520 960 0 1 {name=l390 lab=VDD}
C {devices/lab_pin.sym} 3520 990 0 1 {name=l391 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 1160 0 0 {name=MKX4 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3480 1160 0 0 {name=l392 lab=DN}
C {devices/lab_pin.sym} 3520 1130 0 1 {name=l393 lab=FX2}
C {devices/lab_pin.sym} 3520 1160 0 1 {name=l394 lab=VDD}
C {devices/lab_pin.sym} 3520 1190 0 1 {name=l395 lab=VSS}
T {dump to VSS otherwise} 3560 1060 0 0 0.2 0.2 {layer=10}
