v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml_dff_di_1} -780 -440 0 0 0.6 0.6 {}
N -420 110 -420 130 {lab=VCC}
N -480 160 -460 160 {lab=CK}
N -420 160 -400 160 {lab=VSS}
N -420 190 -420 220 {lab=CKL}
N -420 220 -420 250 {lab=CKL}
N -420 220 -380 220 {lab=CKL}
N -420 310 -420 330 {lab=VSS}
N -260 110 -260 130 {lab=VCC}
N -320 160 -300 160 {lab=CK_N}
N -260 160 -240 160 {lab=VSS}
N -260 190 -260 220 {lab=CKL_N}
N -260 220 -260 250 {lab=CKL_N}
N -260 220 -220 220 {lab=CKL_N}
N -260 310 -260 330 {lab=VSS}
N 450 -190 450 -170 {lab=MA}
N 450 -280 450 -250 {lab=VCC}
N 610 -190 610 -170 {lab=MA_N}
N 610 -280 610 -250 {lab=VCC}
N 770 -190 770 -170 {lab=MB}
N 770 -280 770 -250 {lab=VCC}
N 930 -190 930 -170 {lab=MB_N}
N 930 -280 930 -250 {lab=VCC}
N 450 -280 610 -280 {lab=VCC}
N 610 -280 770 -280 {lab=VCC}
N 770 -280 930 -280 {lab=VCC}
N 390 -280 450 -280 {lab=VCC}
N 20 -50 20 -30 {lab=MA_N}
N 140 -50 140 -30 {lab=MA}
N -40 0 -20 0 {lab=D}
N 180 0 200 0 {lab=D_N}
N 20 0 140 0 {lab=VSS}
N 420 -50 420 -30 {lab=MB}
N 540 -50 540 -30 {lab=MB_N}
N 360 0 380 0 {lab=MA_N}
N 580 0 600 0 {lab=MA}
N 420 0 540 0 {lab=VSS}
N 20 30 80 30 {lab=MPA}
N 80 30 140 30 {lab=MPA}
N 420 30 480 30 {lab=MSA}
N 480 30 540 30 {lab=MSA}
N 80 30 80 130 {lab=MPA}
N 480 30 480 130 {lab=MSA}
N 20 160 40 160 {lab=CKL_N}
N 520 160 540 160 {lab=CKL}
N 80 160 100 160 {lab=VSS}
N 460 160 480 160 {lab=VSS}
N 80 190 280 190 {lab=MTA}
N 280 190 480 190 {lab=MTA}
N 280 190 280 250 {lab=MTA}
N 220 280 240 280 {lab=VBIAS}
N 280 280 300 280 {lab=VSS}
N 280 310 280 370 {lab=MEA}
N 280 430 280 450 {lab=VSS}
N 820 -50 820 -30 {lab=MB_N}
N 940 -50 940 -30 {lab=MB}
N 760 0 780 0 {lab=D}
N 980 0 1000 0 {lab=D_N}
N 820 0 940 0 {lab=VSS}
N 1220 -50 1220 -30 {lab=MA}
N 1340 -50 1340 -30 {lab=MA_N}
N 1160 0 1180 0 {lab=MB_N}
N 1380 0 1400 0 {lab=MB}
N 1220 0 1340 0 {lab=VSS}
N 820 30 880 30 {lab=MPB}
N 880 30 940 30 {lab=MPB}
N 1220 30 1280 30 {lab=MSB}
N 1280 30 1340 30 {lab=MSB}
N 880 30 880 130 {lab=MPB}
N 1280 30 1280 130 {lab=MSB}
N 820 160 840 160 {lab=CKL_N}
N 1320 160 1340 160 {lab=CKL}
N 880 160 900 160 {lab=VSS}
N 1260 160 1280 160 {lab=VSS}
N 880 190 1080 190 {lab=MTB}
N 1080 190 1280 190 {lab=MTB}
N 1080 190 1080 250 {lab=MTB}
N 1020 280 1040 280 {lab=VBIAS}
N 1080 280 1100 280 {lab=VSS}
N 1080 310 1080 370 {lab=MEB}
N 1080 430 1080 450 {lab=VSS}
N 2250 -190 2250 -170 {lab=Q}
N 2250 -280 2250 -250 {lab=VCC}
N 2410 -190 2410 -170 {lab=Q_N}
N 2410 -280 2410 -250 {lab=VCC}
N 2570 -190 2570 -170 {lab=SB}
N 2570 -280 2570 -250 {lab=VCC}
N 2730 -190 2730 -170 {lab=SB_N}
N 2730 -280 2730 -250 {lab=VCC}
N 2250 -280 2410 -280 {lab=VCC}
N 2410 -280 2570 -280 {lab=VCC}
N 2570 -280 2730 -280 {lab=VCC}
N 2190 -280 2250 -280 {lab=VCC}
N 1820 -50 1820 -30 {lab=Q_N}
N 1940 -50 1940 -30 {lab=Q}
N 1760 0 1780 0 {lab=MA}
N 1980 0 2000 0 {lab=MA_N}
N 1820 0 1940 0 {lab=VSS}
N 2220 -50 2220 -30 {lab=SB}
N 2340 -50 2340 -30 {lab=SB_N}
N 2160 0 2180 0 {lab=Q_N}
N 2380 0 2400 0 {lab=Q}
N 2220 0 2340 0 {lab=VSS}
N 1820 30 1880 30 {lab=SPA}
N 1880 30 1940 30 {lab=SPA}
N 2220 30 2280 30 {lab=SSA}
N 2280 30 2340 30 {lab=SSA}
N 1880 30 1880 130 {lab=SPA}
N 2280 30 2280 130 {lab=SSA}
N 1820 160 1840 160 {lab=CKL}
N 2320 160 2340 160 {lab=CKL_N}
N 1880 160 1900 160 {lab=VSS}
N 2260 160 2280 160 {lab=VSS}
N 1880 190 2080 190 {lab=STA}
N 2080 190 2280 190 {lab=STA}
N 2080 190 2080 250 {lab=STA}
N 2020 280 2040 280 {lab=VBIAS}
N 2080 280 2100 280 {lab=VSS}
N 2080 310 2080 370 {lab=SEA}
N 2080 430 2080 450 {lab=VSS}
N 2620 -50 2620 -30 {lab=SB_N}
N 2740 -50 2740 -30 {lab=SB}
N 2560 0 2580 0 {lab=MB}
N 2780 0 2800 0 {lab=MB_N}
N 2620 0 2740 0 {lab=VSS}
N 3020 -50 3020 -30 {lab=Q}
N 3140 -50 3140 -30 {lab=Q_N}
N 2960 0 2980 0 {lab=SB_N}
N 3180 0 3200 0 {lab=SB}
N 3020 0 3140 0 {lab=VSS}
N 2620 30 2680 30 {lab=SPB}
N 2680 30 2740 30 {lab=SPB}
N 3020 30 3080 30 {lab=SSB}
N 3080 30 3140 30 {lab=SSB}
N 2680 30 2680 130 {lab=SPB}
N 3080 30 3080 130 {lab=SSB}
N 2620 160 2640 160 {lab=CKL}
N 3120 160 3140 160 {lab=CKL_N}
N 2680 160 2700 160 {lab=VSS}
N 3060 160 3080 160 {lab=VSS}
N 2680 190 2880 190 {lab=STB}
N 2880 190 3080 190 {lab=STB}
N 2880 190 2880 250 {lab=STB}
N 2820 280 2840 280 {lab=VBIAS}
N 2880 280 2900 280 {lab=VSS}
N 2880 310 2880 370 {lab=SEB}
N 2880 430 2880 450 {lab=VSS}
C {devices/ipin.sym} -700 -300 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -700 -260 0 0 {name=p2 lab=D_N}
C {devices/ipin.sym} -700 -220 0 0 {name=p3 lab=CK}
C {devices/ipin.sym} -700 -180 0 0 {name=p4 lab=CK_N}
C {devices/opin.sym} 3320 -300 0 0 {name=p5 lab=Q}
C {devices/opin.sym} 3320 -260 0 0 {name=p6 lab=Q_N}
C {devices/iopin.sym} -700 -100 0 1 {name=p7 lab=VCC}
C {devices/iopin.sym} -700 -60 0 1 {name=p8 lab=VSS}
C {devices/ipin.sym} -700 -20 0 0 {name=p9 lab=VBIAS}
C {sg13g2_pr/npn13G2.sym} -440 160 0 0 {name=QE1
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} -420 110 1 0 {name=l1 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} -480 160 0 0 {name=l2 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} -400 160 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} -420 280 0 0 {name=RE1
w=0.5u
l=22u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} -380 220 0 1 {name=l4 sig_type=std_logic lab=CKL}
C {devices/lab_pin.sym} -420 330 3 0 {name=l5 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -280 160 0 0 {name=QE2
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} -260 110 1 0 {name=l6 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} -320 160 0 0 {name=l7 sig_type=std_logic lab=CK_N}
C {devices/lab_pin.sym} -240 160 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} -260 280 0 0 {name=RE2
w=0.5u
l=22u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} -220 220 0 1 {name=l9 sig_type=std_logic lab=CKL_N}
C {devices/lab_pin.sym} -260 330 3 0 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 450 -220 0 0 {name=RM1
w=1u
l=2.05u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 450 -170 3 0 {name=l11 sig_type=std_logic lab=MA}
C {sg13g2_pr/rppd.sym} 610 -220 0 0 {name=RM2
w=1u
l=2.05u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 610 -170 3 0 {name=l12 sig_type=std_logic lab=MA_N}
C {sg13g2_pr/rppd.sym} 770 -220 0 0 {name=RM3
w=1u
l=2.05u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 770 -170 3 0 {name=l13 sig_type=std_logic lab=MB}
C {sg13g2_pr/rppd.sym} 930 -220 0 0 {name=RM4
w=1u
l=2.05u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 930 -170 3 0 {name=l14 sig_type=std_logic lab=MB_N}
C {devices/lab_pin.sym} 390 -280 0 0 {name=l15 sig_type=std_logic lab=VCC}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QM1
model=npn13G2
spiceprefix=X
Nx=1}
C {sg13g2_pr/npn13G2.sym} 160 0 0 1 {name=QM2
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 20 -50 1 0 {name=l16 sig_type=std_logic lab=MA_N}
C {devices/lab_pin.sym} 140 -50 1 0 {name=l17 sig_type=std_logic lab=MA}
C {devices/lab_pin.sym} -40 0 0 0 {name=l18 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 200 0 0 1 {name=l19 sig_type=std_logic lab=D_N}
C {devices/lab_wire.sym} 80 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=QM5
model=npn13G2
spiceprefix=X
Nx=1}
C {sg13g2_pr/npn13G2.sym} 560 0 0 1 {name=QM6
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 420 -50 1 0 {name=l21 sig_type=std_logic lab=MB}
C {devices/lab_pin.sym} 540 -50 1 0 {name=l22 sig_type=std_logic lab=MB_N}
C {devices/lab_pin.sym} 360 0 0 0 {name=l23 sig_type=std_logic lab=MA_N}
C {devices/lab_pin.sym} 600 0 0 1 {name=l24 sig_type=std_logic lab=MA}
C {devices/lab_wire.sym} 480 0 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 80 80 0 0 {name=l26 sig_type=std_logic lab=MPA}
C {devices/lab_wire.sym} 480 80 0 0 {name=l27 sig_type=std_logic lab=MSA}
C {sg13g2_pr/npn13G2.sym} 60 160 0 0 {name=QM9
model=npn13G2
spiceprefix=X
Nx=1}
C {sg13g2_pr/npn13G2.sym} 500 160 0 1 {name=QM10
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 20 160 0 0 {name=l28 sig_type=std_logic lab=CKL_N}
C {devices/lab_pin.sym} 540 160 0 1 {name=l29 sig_type=std_logic lab=CKL}
C {devices/lab_pin.sym} 100 160 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 160 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 240 190 0 0 {name=l32 sig_type=std_logic lab=MTA}
C {sg13g2_pr/npn13G2.sym} 260 280 0 0 {name=QM13
model=npn13G2
spiceprefix=X
Nx=2}
C {devices/lab_pin.sym} 220 280 0 0 {name=l33 sig_type=std_logic lab=VBIAS}
C {devices/lab_pin.sym} 300 280 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 280 400 0 0 {name=RM5
w=1u
l=3.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_wire.sym} 280 350 0 0 {name=l35 sig_type=std_logic lab=MEA}
C {devices/lab_pin.sym} 280 450 3 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=QM3
model=npn13G2
spiceprefix=X
Nx=1}
C {sg13g2_pr/npn13G2.sym} 960 0 0 1 {name=QM4
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 820 -50 1 0 {name=l37 sig_type=std_logic lab=MB_N}
C {devices/lab_pin.sym} 940 -50 1 0 {name=l38 sig_type=std_logic lab=MB}
C {devices/lab_pin.sym} 760 0 0 0 {name=l39 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1000 0 0 1 {name=l40 sig_type=std_logic lab=D_N}
C {devices/lab_wire.sym} 880 0 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=QM7
model=npn13G2
spiceprefix=X
Nx=1}
C {sg13g2_pr/npn13G2.sym} 1360 0 0 1 {name=QM8
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 1220 -50 1 0 {name=l42 sig_type=std_logic lab=MA}
C {devices/lab_pin.sym} 1340 -50 1 0 {name=l43 sig_type=std_logic lab=MA_N}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l44 sig_type=std_logic lab=MB_N}
C {devices/lab_pin.sym} 1400 0 0 1 {name=l45 sig_type=std_logic lab=MB}
C {devices/lab_wire.sym} 1280 0 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 880 80 0 0 {name=l47 sig_type=std_logic lab=MPB}
C {devices/lab_wire.sym} 1280 80 0 0 {name=l48 sig_type=std_logic lab=MSB}
C {sg13g2_pr/npn13G2.sym} 860 160 0 0 {name=QM11
model=npn13G2
spiceprefix=X
Nx=1}
C {sg13g2_pr/npn13G2.sym} 1300 160 0 1 {name=QM12
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 820 160 0 0 {name=l49 sig_type=std_logic lab=CKL_N}
C {devices/lab_pin.sym} 1340 160 0 1 {name=l50 sig_type=std_logic lab=CKL}
C {devices/lab_pin.sym} 900 160 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 160 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1040 190 0 0 {name=l53 sig_type=std_logic lab=MTB}
C {sg13g2_pr/npn13G2.sym} 1060 280 0 0 {name=QM14
model=npn13G2
spiceprefix=X
Nx=2}
C {devices/lab_pin.sym} 1020 280 0 0 {name=l54 sig_type=std_logic lab=VBIAS}
C {devices/lab_pin.sym} 1100 280 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1080 400 0 0 {name=RM6
w=1u
l=3.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_wire.sym} 1080 350 0 0 {name=l56 sig_type=std_logic lab=MEB}
C {devices/lab_pin.sym} 1080 450 3 0 {name=l57 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 2250 -220 0 0 {name=RS1
w=1u
l=2.05u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 2250 -170 3 0 {name=l58 sig_type=std_logic lab=Q}
C {sg13g2_pr/rppd.sym} 2410 -220 0 0 {name=RS2
w=1u
l=2.05u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 2410 -170 3 0 {name=l59 sig_type=std_logic lab=Q_N}
C {sg13g2_pr/rppd.sym} 2570 -220 0 0 {name=RS3
w=1u
l=2.05u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 2570 -170 3 0 {name=l60 sig_type=std_logic lab=SB}
C {sg13g2_pr/rppd.sym} 2730 -220 0 0 {name=RS4
w=1u
l=2.05u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 2730 -170 3 0 {name=l61 sig_type=std_logic lab=SB_N}
C {devices/lab_pin.sym} 2190 -280 0 0 {name=l62 sig_type=std_logic lab=VCC}
C {sg13g2_pr/npn13G2.sym} 1800 0 0 0 {name=QS1
model=npn13G2
spiceprefix=X
Nx=1}
C {sg13g2_pr/npn13G2.sym} 1960 0 0 1 {name=QS2
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 1820 -50 1 0 {name=l63 sig_type=std_logic lab=Q_N}
C {devices/lab_pin.sym} 1940 -50 1 0 {name=l64 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1760 0 0 0 {name=l65 sig_type=std_logic lab=MA}
C {devices/lab_pin.sym} 2000 0 0 1 {name=l66 sig_type=std_logic lab=MA_N}
C {devices/lab_wire.sym} 1880 0 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2200 0 0 0 {name=QS5
model=npn13G2
spiceprefix=X
Nx=1}
C {sg13g2_pr/npn13G2.sym} 2360 0 0 1 {name=QS6
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 2220 -50 1 0 {name=l68 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 2340 -50 1 0 {name=l69 sig_type=std_logic lab=SB_N}
C {devices/lab_pin.sym} 2160 0 0 0 {name=l70 sig_type=std_logic lab=Q_N}
C {devices/lab_pin.sym} 2400 0 0 1 {name=l71 sig_type=std_logic lab=Q}
C {devices/lab_wire.sym} 2280 0 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1880 80 0 0 {name=l73 sig_type=std_logic lab=SPA}
C {devices/lab_wire.sym} 2280 80 0 0 {name=l74 sig_type=std_logic lab=SSA}
C {sg13g2_pr/npn13G2.sym} 1860 160 0 0 {name=QS9
model=npn13G2
spiceprefix=X
Nx=1}
C {sg13g2_pr/npn13G2.sym} 2300 160 0 1 {name=QS10
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 1820 160 0 0 {name=l75 sig_type=std_logic lab=CKL}
C {devices/lab_pin.sym} 2340 160 0 1 {name=l76 sig_type=std_logic lab=CKL_N}
C {devices/lab_pin.sym} 1900 160 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2260 160 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 2040 190 0 0 {name=l79 sig_type=std_logic lab=STA}
C {sg13g2_pr/npn13G2.sym} 2060 280 0 0 {name=QS13
model=npn13G2
spiceprefix=X
Nx=2}
C {devices/lab_pin.sym} 2020 280 0 0 {name=l80 sig_type=std_logic lab=VBIAS}
C {devices/lab_pin.sym} 2100 280 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 2080 400 0 0 {name=RS5
w=1u
l=3.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_wire.sym} 2080 350 0 0 {name=l82 sig_type=std_logic lab=SEA}
C {devices/lab_pin.sym} 2080 450 3 0 {name=l83 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2600 0 0 0 {name=QS3
model=npn13G2
spiceprefix=X
Nx=1}
C {sg13g2_pr/npn13G2.sym} 2760 0 0 1 {name=QS4
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 2620 -50 1 0 {name=l84 sig_type=std_logic lab=SB_N}
C {devices/lab_pin.sym} 2740 -50 1 0 {name=l85 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 2560 0 0 0 {name=l86 sig_type=std_logic lab=MB}
C {devices/lab_pin.sym} 2800 0 0 1 {name=l87 sig_type=std_logic lab=MB_N}
C {devices/lab_wire.sym} 2680 0 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3000 0 0 0 {name=QS7
model=npn13G2
spiceprefix=X
Nx=1}
C {sg13g2_pr/npn13G2.sym} 3160 0 0 1 {name=QS8
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 3020 -50 1 0 {name=l89 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 3140 -50 1 0 {name=l90 sig_type=std_logic lab=Q_N}
C {devices/lab_pin.sym} 2960 0 0 0 {name=l91 sig_type=std_logic lab=SB_N}
C {devices/lab_pin.sym} 3200 0 0 1 {name=l92 sig_type=std_logic lab=SB}
C {devices/lab_wire.sym} 3080 0 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 2680 80 0 0 {name=l94 sig_type=std_logic lab=SPB}
C {devices/lab_wire.sym} 3080 80 0 0 {name=l95 sig_type=std_logic lab=SSB}
C {sg13g2_pr/npn13G2.sym} 2660 160 0 0 {name=QS11
model=npn13G2
spiceprefix=X
Nx=1}
C {sg13g2_pr/npn13G2.sym} 3100 160 0 1 {name=QS12
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 2620 160 0 0 {name=l96 sig_type=std_logic lab=CKL}
C {devices/lab_pin.sym} 3140 160 0 1 {name=l97 sig_type=std_logic lab=CKL_N}
C {devices/lab_pin.sym} 2700 160 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3060 160 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 2840 190 0 0 {name=l100 sig_type=std_logic lab=STB}
C {sg13g2_pr/npn13G2.sym} 2860 280 0 0 {name=QS14
model=npn13G2
spiceprefix=X
Nx=2}
C {devices/lab_pin.sym} 2820 280 0 0 {name=l101 sig_type=std_logic lab=VBIAS}
C {devices/lab_pin.sym} 2900 280 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 2880 400 0 0 {name=RS6
w=1u
l=3.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_wire.sym} 2880 350 0 0 {name=l103 sig_type=std_logic lab=SEB}
C {devices/lab_pin.sym} 2880 450 3 0 {name=l104 sig_type=std_logic lab=VSS}
