v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pump_core} 40 -680 0 0 0.6 0.6 {}
T {MAIN BRANCH} 440 -600 0 0 0.4 0.4 {}
T {REPLICA BRANCH} 1200 -600 0 0 0.4 0.4 {}
T {DUMMIES} 1640 -600 0 0 0.4 0.4 {}
T {main source, eight units in parallel
12.5 uA unit, gm/ID 8.1 at L=2.5u,
hv table, tt} 640 -480 0 0 0.2 0.2 {layer=10}
T {steering switch to OUT
drop under 30 mV at 2.5 V out,
ss 3.0 V 125 C} 40 -350 0 0 0.2 0.2 {layer=10}
T {steering switch to IDLE
same as SU} 900 -340 0 0 0.2 0.2 {layer=10}
T {steering switch to OUT
drop under 30 mV at 0.5 V out,
ss 3.0 V 125 C} 40 -230 0 0 0.2 0.2 {layer=10}
T {steering switch to IDLE
same as SD} 900 -210 0 0 0.2 0.2 {layer=10}
T {main sink, eight units in parallel
12.5 uA unit, gm/ID 8.1 at L=2.5u,
hv table, tt} 290 -40 0 0 0.2 0.2 {layer=10}
T {padding on N, gate capacitance,
sets C_N to C_P on the extraction
with the least worst case over
the three corners} 880 -60 0 0 0.2 0.2 {layer=10}
T {replica source, same unit
as the main source} 1380 -480 0 0 0.2 0.2 {layer=10}
T {always on, copies SU} 1440 -340 0 0 0.2 0.2 {layer=10}
T {always on, copies SD} 1440 -220 0 0 0.2 0.2 {layer=10}
T {replica sink, same unit
as the main sink} 1380 -110 0 0 0.2 0.2 {layer=10}
T {array end dummies} 1800 -430 0 0 0.2 0.2 {layer=10}
T {array end dummies} 1800 -90 0 0 0.2 0.2 {layer=10}
N 40 -520 1720 -520 {}
N 40 40 1720 40 {}
N 580 -420 580 -520 {}
N 540 -420 460 -420 {}
N 580 -390 580 -340 {}
N 440 -340 720 -340 {}
N 400 -310 360 -310 {}
N 440 -310 500 -310 {}
N 760 -310 800 -310 {}
N 720 -310 660 -310 {}
N 440 -280 440 -220 {}
N 440 -250 300 -250 {}
N 720 -280 720 -220 {}
N 720 -250 860 -250 {}
N 400 -190 360 -190 {}
N 440 -190 500 -190 {}
N 760 -190 800 -190 {}
N 720 -190 660 -190 {}
N 440 -160 440 -140 {}
N 720 -160 720 -140 {}
N 440 -140 720 -140 {}
N 580 -140 580 -110 {}
N 700 -140 700 -60 {}
N 700 -60 720 -60 {}
N 760 -90 760 40 {}
N 540 -80 460 -80 {}
N 580 -80 580 40 {}
N 1320 -420 1320 -520 {}
N 1320 -390 1320 -340 {}
N 1320 -310 1380 -310 {}
N 1320 -280 1320 -220 {}
N 1320 -250 1460 -250 {}
N 1320 -190 1380 -190 {}
N 1320 -160 1320 -110 {}
N 1320 -80 1320 40 {}
N 1720 -390 1720 -520 {}
N 1720 -110 1720 40 {}
C {devices/iopin.sym} 40 -520 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 40 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 460 -420 0 0 {name=p3 lab=PGATE}
C {devices/ipin.sym} 460 -80 0 0 {name=p4 lab=VBN}
C {devices/opin.sym} 300 -250 0 1 {name=p5 lab=OUT}
C {devices/opin.sym} 860 -250 0 0 {name=p6 lab=IDLE}
C {devices/opin.sym} 1460 -250 0 0 {name=p7 lab=REP}
C {devices/ipin.sym} 360 -310 0 0 {name=p8 lab=SU_B}
C {devices/ipin.sym} 800 -310 0 1 {name=p9 lab=SI_B}
C {devices/ipin.sym} 360 -190 0 0 {name=p10 lab=SD}
C {devices/ipin.sym} 800 -190 0 1 {name=p11 lab=SI}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -420 0 0 {name=MP1,MP2,MP3,MP4,MP5,MP6,MP7,MP8 w=48u l=2.5u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_wire.sym} 520 -340 0 0 {name=l1 lab=P}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -310 0 0 {name=SU w=40u l=0.45u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 -310 0 1 {name=l2 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 -310 0 1 {name=SI w=40u l=0.45u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 -310 0 0 {name=l3 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -190 0 0 {name=SD w=10u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 -190 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 -190 0 1 {name=SN w=10u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 -190 0 0 {name=l5 lab=VSS}
C {devices/lab_wire.sym} 520 -140 0 0 {name=l6 lab=N}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -80 0 0 {name=MN1,MN2,MN3,MN4,MN5,MN6,MN7,MN8 w=14u l=2.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 -60 0 0 {name=CPAD w=2u l=6.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -420 0 0 {name=MPR1,MPR2,MPR3,MPR4,MPR5,MPR6,MPR7,MPR8 w=48u l=2.5u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -420 0 0 {name=l7 lab=PGATE}
C {devices/lab_wire.sym} 1320 -360 0 0 {name=l8 lab=PR}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -310 0 0 {name=RSP w=40u l=0.45u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -310 0 0 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 1380 -310 0 1 {name=l10 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -190 0 0 {name=RSN w=10u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -190 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 1380 -190 0 1 {name=l12 lab=VSS}
C {devices/lab_wire.sym} 1320 -130 0 0 {name=l13 lab=NR}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -80 0 0 {name=MNR1,MNR2,MNR3,MNR4,MNR5,MNR6,MNR7,MNR8 w=14u l=2.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -80 0 0 {name=l14 lab=VBN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -420 0 0 {name=DP1,DP2 w=48u l=2.5u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1680 -420 0 0 {name=l15 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -80 0 0 {name=DN1,DN2 w=14u l=2.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1680 -80 0 0 {name=l16 lab=VSS}
