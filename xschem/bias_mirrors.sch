v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_mirrors} 40 -640 0 0 0.6 0.6 {}
T {REFERENCE DIODE} 240 -560 0 0 0.4 0.4 {}
T {VBN FILTER} 700 -560 0 0 0.4 0.4 {}
T {PMOS REFERENCE BRANCH} 1360 -560 0 0 0.4 0.4 {}
T {POWER-ON TIMER} 1900 -560 0 0 0.4 0.4 {}
T {reference diode, eight units in
parallel, each a unit of the sink
array, 1:1 with IREF} 40 -60 0 0 0.2 0.2 {layer=10}
T {82 kOhm unit, four in series give
330 kOhm, corner 100 kHz or less
at bcs and 125 C} 780 -300 0 0 0.2 0.2 {layer=10}
T {30 um unit, eight give 10.8 pF} 960 50 0 0 0.2 0.2 {layer=10}
T {start-up bypass of RF1 to RF4} 1220 -170 0 0 0.2 0.2 {layer=10}
T {dummy on STB_B, takes back the
charge that MBY leaves on VBN} 1220 -140 0 0 0.2 0.2 {layer=10}
T {two source units in parallel,
gm/ID 8.1 at L=2.5u, tt} 1290 -420 0 0 0.2 0.2 {layer=10}
T {two sink units
in parallel, 25 uA} 1620 -20 0 0 0.2 0.2 {layer=10}
T {2.6 uA, 5/24 of
a source unit} 1870 -430 0 0 0.2 0.2 {layer=10}
T {1.4 pF, STB falls about 0.9 us
after a fast supply ramp, once
IDLE has settled} 1820 -110 0 0 0.2 0.2 {layer=10}
T {inverter, long channel limits
crossover current} 2080 -460 0 0 0.2 0.2 {layer=10}
T {minimum inverter} 2330 20 0 0 0.2 0.2 {layer=10}
N 40 -480 2060 -480 {}
N 40 120 2260 120 {}
N 120 -320 1100 -320 {}
N 460 -320 460 -110 {}
N 460 -80 460 120 {}
N 620 -320 620 -300 {}
N 620 -240 620 -220 {}
N 620 -160 620 -140 {}
N 620 -80 620 -60 {}
N 620 0 620 20 {}
N 620 20 1460 20 {}
N 700 20 700 40 {}
N 700 100 700 120 {}
N 1100 -320 1100 -180 {}
N 1100 -120 1100 20 {}
N 1100 -150 1160 -150 {}
N 1300 -70 1300 -100 {}
N 1300 -10 1300 20 {}
N 1300 -40 1360 -40 {}
N 1600 -380 1600 -480 {}
N 1560 -380 1540 -380 {}
N 1540 -380 1540 -300 {}
N 1540 -300 1600 -300 {}
N 1600 -300 1700 -300 {}
N 1600 -350 1600 -110 {}
N 1600 -200 1660 -200 {}
N 1600 -80 1600 120 {}
N 1700 -300 1700 -380 {}
N 1700 -380 1760 -380 {}
N 1800 -380 1800 -480 {}
N 1800 -350 1800 -200 {}
N 1800 -140 1800 120 {}
N 1800 -250 2000 -250 {}
N 2020 -340 2000 -340 {}
N 2020 -160 2000 -160 {}
N 2000 -340 2000 -160 {}
N 2060 -340 2060 -480 {}
N 2060 -310 2060 -190 {}
N 2060 -160 2060 120 {}
N 2060 -250 2460 -250 {}
N 2200 -250 2200 10 {}
N 2220 -130 2200 -130 {}
N 2220 10 2200 10 {}
N 2260 -130 2260 -180 {}
N 2260 -100 2260 -20 {}
N 2260 -60 2460 -60 {}
N 2260 10 2260 120 {}
C {devices/iopin.sym} 40 -480 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 120 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 120 -320 0 0 {name=p3 lab=IREF}
C {devices/opin.sym} 1460 20 0 0 {name=p4 lab=VBN}
C {devices/opin.sym} 1660 -200 0 0 {name=p5 lab=PBIAS}
C {devices/opin.sym} 2460 -250 0 0 {name=p6 lab=STB}
C {devices/opin.sym} 2460 -60 0 0 {name=p7 lab=STB_B}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 -80 0 0 {name=MD1,MD2,MD3,MD4,MD5,MD6,MD7,MD8 w=14u l=2.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -80 0 0 {name=l1 lab=IREF}
C {sg13g2_pr/rhigh.sym} 620 -270 0 0 {name=RF1 w=0.5u l=27.5u model=rhigh body=VSS spiceprefix=X b=0 m=1 value=81.6k}
C {devices/lab_wire.sym} 620 -230 0 0 {name=l2 lab=F1}
C {sg13g2_pr/rhigh.sym} 620 -190 0 0 {name=RF2 w=0.5u l=27.5u model=rhigh body=VSS spiceprefix=X b=0 m=1 value=81.6k}
C {devices/lab_wire.sym} 620 -150 0 0 {name=l3 lab=F2}
C {sg13g2_pr/rhigh.sym} 620 -110 0 0 {name=RF3 w=0.5u l=27.5u model=rhigh body=VSS spiceprefix=X b=0 m=1 value=81.6k}
C {devices/lab_wire.sym} 620 -70 0 0 {name=l4 lab=F3}
C {sg13g2_pr/rhigh.sym} 620 -30 0 0 {name=RF4 w=0.5u l=27.5u model=rhigh body=VSS spiceprefix=X b=0 m=1 value=81.6k}
C {sg13g2_pr/cap_cmim.sym} 700 70 0 0 {name=CF1,CF2,CF3,CF4,CF5,CF6,CF7,CF8 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 -150 0 0 {name=MBY w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 -150 0 0 {name=l5 lab=STB}
C {devices/lab_pin.sym} 1160 -150 0 1 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 -40 0 0 {name=MBYD w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 -40 0 0 {name=l7 lab=STB_B}
C {devices/lab_pin.sym} 1300 -100 0 1 {name=l8 lab=VBN}
C {devices/lab_pin.sym} 1360 -40 0 1 {name=l9 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1580 -380 0 0 {name=MQ1,MQ2 w=48u l=2.5u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1580 -80 0 0 {name=MR1,MR2 w=14u l=2.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 -80 0 0 {name=l10 lab=IREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 -380 0 0 {name=MT w=10u l=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1800 -170 0 0 {name=CT model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_wire.sym} 1900 -250 0 0 {name=l11 lab=PORC}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 -340 0 0 {name=MI1P w=2u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 -160 0 0 {name=MI1N w=1u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 -130 0 0 {name=MI2P w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 -180 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 10 0 0 {name=MI2N w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
