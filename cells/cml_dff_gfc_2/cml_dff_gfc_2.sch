v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml_dff_gfc_2} -400 -740 0 0 0.6 0.6 {}
N 20 -30 20 -50 {lab=VCC}
N -20 0 -40 0 {lab=CK}
N 20 30 20 50 {lab=CKB}
N 20 0 40 0 {lab=VSS}
N 0 170 0 150 {lab=CKB}
N 0 230 0 250 {lab=CKC}
N 0 370 0 350 {lab=CKC}
N 0 430 0 450 {lab=VSS}
N 200 -30 200 -50 {lab=VCC}
N 160 0 140 0 {lab=CK_N}
N 200 30 200 50 {lab=CKB_N}
N 200 0 220 0 {lab=VSS}
N 180 170 180 150 {lab=CKB_N}
N 180 230 180 250 {lab=CKC_N}
N 180 370 180 350 {lab=CKC_N}
N 180 430 180 450 {lab=VSS}
N 360 170 360 150 {lab=CKC}
N 360 230 360 250 {lab=CKC_N}
N 720 -430 720 -450 {lab=VCC}
N 720 -370 720 -350 {lab=MA}
N 740 -230 740 -250 {lab=VCC}
N 700 -200 680 -200 {lab=VCC}
N 740 -170 740 -150 {lab=MA}
N 740 -200 760 -200 {lab=VSS}
N 900 -430 900 -450 {lab=VCC}
N 900 -370 900 -350 {lab=MA_N}
N 920 -230 920 -250 {lab=VCC}
N 880 -200 860 -200 {lab=VCC}
N 920 -170 920 -150 {lab=MA_N}
N 920 -200 940 -200 {lab=VSS}
N 1080 -430 1080 -450 {lab=VCC}
N 1080 -370 1080 -350 {lab=MB}
N 1100 -230 1100 -250 {lab=VCC}
N 1060 -200 1040 -200 {lab=VCC}
N 1100 -170 1100 -150 {lab=MB}
N 1100 -200 1120 -200 {lab=VSS}
N 1260 -430 1260 -450 {lab=VCC}
N 1260 -370 1260 -350 {lab=MB_N}
N 1280 -230 1280 -250 {lab=VCC}
N 1240 -200 1220 -200 {lab=VCC}
N 1280 -170 1280 -150 {lab=MB_N}
N 1280 -200 1300 -200 {lab=VSS}
N 1460 -30 1460 -50 {lab=MA_N}
N 1420 0 1400 0 {lab=D}
N 1460 30 1460 50 {lab=MPA}
N 1460 0 1480 0 {lab=VSS}
N 1640 -30 1640 -50 {lab=MA}
N 1600 0 1580 0 {lab=D_N}
N 1640 30 1640 50 {lab=MPA}
N 1640 0 1660 0 {lab=VSS}
N 1460 170 1460 150 {lab=MPA}
N 1420 200 1400 200 {lab=MPA}
N 1460 230 1460 250 {lab=MVA}
N 1460 200 1480 200 {lab=VSS}
N 1820 -230 1820 -250 {lab=MA_N}
N 1780 -200 1760 -200 {lab=VCC}
N 1820 -170 1820 -150 {lab=MKA_N}
N 1820 -200 1840 -200 {lab=VSS}
N 2000 -230 2000 -250 {lab=MA}
N 1960 -200 1940 -200 {lab=VCC}
N 2000 -170 2000 -150 {lab=MKA}
N 2000 -200 2020 -200 {lab=VSS}
N 1820 -30 1820 -50 {lab=MKA_N}
N 1780 0 1760 0 {lab=MF}
N 1820 30 1820 50 {lab=MSA}
N 1820 0 1840 0 {lab=VSS}
N 2000 -30 2000 -50 {lab=MKA}
N 1960 0 1940 0 {lab=MF_N}
N 2000 30 2000 50 {lab=MSA}
N 2000 0 2020 0 {lab=VSS}
N 1460 370 1460 350 {lab=MVA}
N 1420 400 1400 400 {lab=CKC_N}
N 1460 430 1460 450 {lab=MTA}
N 1460 400 1480 400 {lab=VSS}
N 1820 370 1820 350 {lab=MSA}
N 1780 400 1760 400 {lab=CKC}
N 1820 430 1820 450 {lab=MTA}
N 1820 400 1840 400 {lab=VSS}
N 1640 570 1640 550 {lab=MTA}
N 1600 600 1580 600 {lab=VBIAS}
N 1640 630 1640 650 {lab=MEA}
N 1640 600 1660 600 {lab=VSS}
N 1620 770 1620 750 {lab=MEA}
N 1620 830 1620 850 {lab=VSS}
N 2180 -30 2180 -50 {lab=MB_N}
N 2140 0 2120 0 {lab=D}
N 2180 30 2180 50 {lab=MPB}
N 2180 0 2200 0 {lab=VSS}
N 2360 -30 2360 -50 {lab=MB}
N 2320 0 2300 0 {lab=D_N}
N 2360 30 2360 50 {lab=MPB}
N 2360 0 2380 0 {lab=VSS}
N 2180 170 2180 150 {lab=MPB}
N 2140 200 2120 200 {lab=MPB}
N 2180 230 2180 250 {lab=MVB}
N 2180 200 2200 200 {lab=VSS}
N 2540 -230 2540 -250 {lab=MB_N}
N 2500 -200 2480 -200 {lab=VCC}
N 2540 -170 2540 -150 {lab=MKB_N}
N 2540 -200 2560 -200 {lab=VSS}
N 2720 -230 2720 -250 {lab=MB}
N 2680 -200 2660 -200 {lab=VCC}
N 2720 -170 2720 -150 {lab=MKB}
N 2720 -200 2740 -200 {lab=VSS}
N 2540 -30 2540 -50 {lab=MKB_N}
N 2500 0 2480 0 {lab=MF}
N 2540 30 2540 50 {lab=MSB}
N 2540 0 2560 0 {lab=VSS}
N 2720 -30 2720 -50 {lab=MKB}
N 2680 0 2660 0 {lab=MF_N}
N 2720 30 2720 50 {lab=MSB}
N 2720 0 2740 0 {lab=VSS}
N 2180 370 2180 350 {lab=MVB}
N 2140 400 2120 400 {lab=CKC_N}
N 2180 430 2180 450 {lab=MTB}
N 2180 400 2200 400 {lab=VSS}
N 2540 370 2540 350 {lab=MSB}
N 2500 400 2480 400 {lab=CKC}
N 2540 430 2540 450 {lab=MTB}
N 2540 400 2560 400 {lab=VSS}
N 2360 570 2360 550 {lab=MTB}
N 2320 600 2300 600 {lab=VBIAS}
N 2360 630 2360 650 {lab=MEB}
N 2360 600 2380 600 {lab=VSS}
N 2340 770 2340 750 {lab=MEB}
N 2340 830 2340 850 {lab=VSS}
N 2900 -30 2900 -50 {lab=VCC}
N 2860 0 2840 0 {lab=MA}
N 2900 30 2900 50 {lab=MF}
N 2900 0 2920 0 {lab=VSS}
N 3080 -30 3080 -50 {lab=VCC}
N 3040 0 3020 0 {lab=MB}
N 3080 30 3080 50 {lab=MF}
N 3080 0 3100 0 {lab=VSS}
N 2880 170 2880 150 {lab=MF}
N 2880 230 2880 250 {lab=VSS}
N 3260 -30 3260 -50 {lab=VCC}
N 3220 0 3200 0 {lab=MA_N}
N 3260 30 3260 50 {lab=MF_N}
N 3260 0 3280 0 {lab=VSS}
N 3440 -30 3440 -50 {lab=VCC}
N 3400 0 3380 0 {lab=MB_N}
N 3440 30 3440 50 {lab=MF_N}
N 3440 0 3460 0 {lab=VSS}
N 3240 170 3240 150 {lab=MF_N}
N 3240 230 3240 250 {lab=VSS}
N 3780 -430 3780 -450 {lab=VCC}
N 3780 -370 3780 -350 {lab=Q}
N 3800 -230 3800 -250 {lab=VCC}
N 3760 -200 3740 -200 {lab=VCC}
N 3800 -170 3800 -150 {lab=Q}
N 3800 -200 3820 -200 {lab=VSS}
N 3960 -430 3960 -450 {lab=VCC}
N 3960 -370 3960 -350 {lab=Q_N}
N 3980 -230 3980 -250 {lab=VCC}
N 3940 -200 3920 -200 {lab=VCC}
N 3980 -170 3980 -150 {lab=Q_N}
N 3980 -200 4000 -200 {lab=VSS}
N 4140 -430 4140 -450 {lab=VCC}
N 4140 -370 4140 -350 {lab=SB}
N 4160 -230 4160 -250 {lab=VCC}
N 4120 -200 4100 -200 {lab=VCC}
N 4160 -170 4160 -150 {lab=SB}
N 4160 -200 4180 -200 {lab=VSS}
N 4320 -430 4320 -450 {lab=VCC}
N 4320 -370 4320 -350 {lab=SB_N}
N 4340 -230 4340 -250 {lab=VCC}
N 4300 -200 4280 -200 {lab=VCC}
N 4340 -170 4340 -150 {lab=SB_N}
N 4340 -200 4360 -200 {lab=VSS}
N 4520 -30 4520 -50 {lab=Q_N}
N 4480 0 4460 0 {lab=MA}
N 4520 30 4520 50 {lab=SPA}
N 4520 0 4540 0 {lab=VSS}
N 4700 -30 4700 -50 {lab=Q}
N 4660 0 4640 0 {lab=MA_N}
N 4700 30 4700 50 {lab=SPA}
N 4700 0 4720 0 {lab=VSS}
N 4520 170 4520 150 {lab=SPA}
N 4480 200 4460 200 {lab=SPA}
N 4520 230 4520 250 {lab=SVA}
N 4520 200 4540 200 {lab=VSS}
N 4880 -230 4880 -250 {lab=Q_N}
N 4840 -200 4820 -200 {lab=VCC}
N 4880 -170 4880 -150 {lab=SKA_N}
N 4880 -200 4900 -200 {lab=VSS}
N 5060 -230 5060 -250 {lab=Q}
N 5020 -200 5000 -200 {lab=VCC}
N 5060 -170 5060 -150 {lab=SKA}
N 5060 -200 5080 -200 {lab=VSS}
N 4880 -30 4880 -50 {lab=SKA_N}
N 4840 0 4820 0 {lab=SF}
N 4880 30 4880 50 {lab=SSA}
N 4880 0 4900 0 {lab=VSS}
N 5060 -30 5060 -50 {lab=SKA}
N 5020 0 5000 0 {lab=SF_N}
N 5060 30 5060 50 {lab=SSA}
N 5060 0 5080 0 {lab=VSS}
N 4520 370 4520 350 {lab=SVA}
N 4480 400 4460 400 {lab=CKC}
N 4520 430 4520 450 {lab=STA}
N 4520 400 4540 400 {lab=VSS}
N 4880 370 4880 350 {lab=SSA}
N 4840 400 4820 400 {lab=CKC_N}
N 4880 430 4880 450 {lab=STA}
N 4880 400 4900 400 {lab=VSS}
N 4700 570 4700 550 {lab=STA}
N 4660 600 4640 600 {lab=VBIAS}
N 4700 630 4700 650 {lab=SEA}
N 4700 600 4720 600 {lab=VSS}
N 4680 770 4680 750 {lab=SEA}
N 4680 830 4680 850 {lab=VSS}
N 5240 -30 5240 -50 {lab=SB_N}
N 5200 0 5180 0 {lab=MB}
N 5240 30 5240 50 {lab=SPB}
N 5240 0 5260 0 {lab=VSS}
N 5420 -30 5420 -50 {lab=SB}
N 5380 0 5360 0 {lab=MB_N}
N 5420 30 5420 50 {lab=SPB}
N 5420 0 5440 0 {lab=VSS}
N 5240 170 5240 150 {lab=SPB}
N 5200 200 5180 200 {lab=SPB}
N 5240 230 5240 250 {lab=SVB}
N 5240 200 5260 200 {lab=VSS}
N 5600 -230 5600 -250 {lab=SB_N}
N 5560 -200 5540 -200 {lab=VCC}
N 5600 -170 5600 -150 {lab=SKB_N}
N 5600 -200 5620 -200 {lab=VSS}
N 5780 -230 5780 -250 {lab=SB}
N 5740 -200 5720 -200 {lab=VCC}
N 5780 -170 5780 -150 {lab=SKB}
N 5780 -200 5800 -200 {lab=VSS}
N 5600 -30 5600 -50 {lab=SKB_N}
N 5560 0 5540 0 {lab=SF}
N 5600 30 5600 50 {lab=SSB}
N 5600 0 5620 0 {lab=VSS}
N 5780 -30 5780 -50 {lab=SKB}
N 5740 0 5720 0 {lab=SF_N}
N 5780 30 5780 50 {lab=SSB}
N 5780 0 5800 0 {lab=VSS}
N 5240 370 5240 350 {lab=SVB}
N 5200 400 5180 400 {lab=CKC}
N 5240 430 5240 450 {lab=STB}
N 5240 400 5260 400 {lab=VSS}
N 5600 370 5600 350 {lab=SSB}
N 5560 400 5540 400 {lab=CKC_N}
N 5600 430 5600 450 {lab=STB}
N 5600 400 5620 400 {lab=VSS}
N 5420 570 5420 550 {lab=STB}
N 5380 600 5360 600 {lab=VBIAS}
N 5420 630 5420 650 {lab=SEB}
N 5420 600 5440 600 {lab=VSS}
N 5400 770 5400 750 {lab=SEB}
N 5400 830 5400 850 {lab=VSS}
N 5960 -30 5960 -50 {lab=VCC}
N 5920 0 5900 0 {lab=Q}
N 5960 30 5960 50 {lab=SF}
N 5960 0 5980 0 {lab=VSS}
N 6140 -30 6140 -50 {lab=VCC}
N 6100 0 6080 0 {lab=SB}
N 6140 30 6140 50 {lab=SF}
N 6140 0 6160 0 {lab=VSS}
N 5940 170 5940 150 {lab=SF}
N 5940 230 5940 250 {lab=VSS}
N 6320 -30 6320 -50 {lab=VCC}
N 6280 0 6260 0 {lab=Q_N}
N 6320 30 6320 50 {lab=SF_N}
N 6320 0 6340 0 {lab=VSS}
N 6500 -30 6500 -50 {lab=VCC}
N 6460 0 6440 0 {lab=SB_N}
N 6500 30 6500 50 {lab=SF_N}
N 6500 0 6520 0 {lab=VSS}
N 6300 170 6300 150 {lab=SF_N}
N 6300 230 6300 250 {lab=VSS}
C {devices/ipin.sym} -400 -640 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -400 -600 0 0 {name=p2 lab=D_N}
C {devices/ipin.sym} -400 -560 0 0 {name=p3 lab=CK}
C {devices/ipin.sym} -400 -520 0 0 {name=p4 lab=CK_N}
C {devices/opin.sym} 4800 -640 0 0 {name=p5 lab=Q}
C {devices/opin.sym} 4800 -600 0 0 {name=p6 lab=Q_N}
C {devices/iopin.sym} -400 -440 0 1 {name=p7 lab=VCC}
C {devices/iopin.sym} -400 -400 0 1 {name=p8 lab=VSS}
C {devices/ipin.sym} -400 -360 0 0 {name=p9 lab=VBIAS}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QE1
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 20 -50 1 0 {name=l1 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 20 50 3 0 {name=l3 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 40 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RCS1
w=1u
l=4u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 0 150 1 0 {name=l5 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 0 250 3 0 {name=l6 sig_type=std_logic lab=CKC}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RCP1
w=0.5u
l=9u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 0 350 1 0 {name=l7 sig_type=std_logic lab=CKC}
C {devices/lab_pin.sym} 0 450 3 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 180 0 0 0 {name=QE2
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 200 -50 1 0 {name=l9 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 140 0 0 0 {name=l10 sig_type=std_logic lab=CK_N}
C {devices/lab_pin.sym} 200 50 3 0 {name=l11 sig_type=std_logic lab=CKB_N}
C {devices/lab_pin.sym} 220 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 180 200 0 0 {name=RCS2
w=1u
l=4u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 180 150 1 0 {name=l13 sig_type=std_logic lab=CKB_N}
C {devices/lab_pin.sym} 180 250 3 0 {name=l14 sig_type=std_logic lab=CKC_N}
C {sg13g2_pr/rppd.sym} 180 400 0 0 {name=RCP2
w=0.5u
l=9u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 180 350 1 0 {name=l15 sig_type=std_logic lab=CKC_N}
C {devices/lab_pin.sym} 180 450 3 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 360 200 0 0 {name=RCD
w=1u
l=5.87u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 360 150 1 0 {name=l17 sig_type=std_logic lab=CKC}
C {devices/lab_pin.sym} 360 250 3 0 {name=l18 sig_type=std_logic lab=CKC_N}
C {sg13g2_pr/rppd.sym} 720 -400 0 0 {name=RM1
w=2u
l=2.05u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 720 -450 1 0 {name=l19 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 720 -350 3 0 {name=l20 sig_type=std_logic lab=MA}
C {sg13g2_pr/npn13G2.sym} 720 -200 0 0 {name=QMD1
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 740 -250 1 0 {name=l21 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l22 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 740 -150 3 0 {name=l23 sig_type=std_logic lab=MA}
C {devices/lab_pin.sym} 760 -200 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 900 -400 0 0 {name=RM2
w=2u
l=2.05u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 900 -450 1 0 {name=l25 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 900 -350 3 0 {name=l26 sig_type=std_logic lab=MA_N}
C {sg13g2_pr/npn13G2.sym} 900 -200 0 0 {name=QMD2
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 920 -250 1 0 {name=l27 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 860 -200 0 0 {name=l28 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 920 -150 3 0 {name=l29 sig_type=std_logic lab=MA_N}
C {devices/lab_pin.sym} 940 -200 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1080 -400 0 0 {name=RM3
w=2u
l=2.05u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1080 -450 1 0 {name=l31 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1080 -350 3 0 {name=l32 sig_type=std_logic lab=MB}
C {sg13g2_pr/npn13G2.sym} 1080 -200 0 0 {name=QMD3
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 1100 -250 1 0 {name=l33 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1040 -200 0 0 {name=l34 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1100 -150 3 0 {name=l35 sig_type=std_logic lab=MB}
C {devices/lab_pin.sym} 1120 -200 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1260 -400 0 0 {name=RM4
w=2u
l=2.05u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1260 -450 1 0 {name=l37 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1260 -350 3 0 {name=l38 sig_type=std_logic lab=MB_N}
C {sg13g2_pr/npn13G2.sym} 1260 -200 0 0 {name=QMD4
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 1280 -250 1 0 {name=l39 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l40 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1280 -150 3 0 {name=l41 sig_type=std_logic lab=MB_N}
C {devices/lab_pin.sym} 1300 -200 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1440 0 0 0 {name=QMPA1
model=npn13G2
spiceprefix=X
Nx=2}
C {devices/lab_pin.sym} 1460 -50 1 0 {name=l43 sig_type=std_logic lab=MA_N}
C {devices/lab_pin.sym} 1400 0 0 0 {name=l44 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1460 50 3 0 {name=l45 sig_type=std_logic lab=MPA}
C {devices/lab_pin.sym} 1480 0 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1620 0 0 0 {name=QMPA2
model=npn13G2
spiceprefix=X
Nx=2}
C {devices/lab_pin.sym} 1640 -50 1 0 {name=l47 sig_type=std_logic lab=MA}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l48 sig_type=std_logic lab=D_N}
C {devices/lab_pin.sym} 1640 50 3 0 {name=l49 sig_type=std_logic lab=MPA}
C {devices/lab_pin.sym} 1660 0 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1440 200 0 0 {name=QMVA
model=npn13G2
spiceprefix=X
Nx=2}
C {devices/lab_pin.sym} 1460 150 1 0 {name=l51 sig_type=std_logic lab=MPA}
C {devices/lab_pin.sym} 1400 200 0 0 {name=l52 sig_type=std_logic lab=MPA}
C {devices/lab_pin.sym} 1460 250 3 0 {name=l53 sig_type=std_logic lab=MVA}
C {devices/lab_pin.sym} 1480 200 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1800 -200 0 0 {name=QMCA1
model=npn13G2
spiceprefix=X
Nx=2}
C {devices/lab_pin.sym} 1820 -250 1 0 {name=l55 sig_type=std_logic lab=MA_N}
C {devices/lab_pin.sym} 1760 -200 0 0 {name=l56 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1820 -150 3 0 {name=l57 sig_type=std_logic lab=MKA_N}
C {devices/lab_pin.sym} 1840 -200 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1980 -200 0 0 {name=QMCA2
model=npn13G2
spiceprefix=X
Nx=2}
C {devices/lab_pin.sym} 2000 -250 1 0 {name=l59 sig_type=std_logic lab=MA}
C {devices/lab_pin.sym} 1940 -200 0 0 {name=l60 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 2000 -150 3 0 {name=l61 sig_type=std_logic lab=MKA}
C {devices/lab_pin.sym} 2020 -200 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1800 0 0 0 {name=QMSA1
model=npn13G2
spiceprefix=X
Nx=2}
C {devices/lab_pin.sym} 1820 -50 1 0 {name=l63 sig_type=std_logic lab=MKA_N}
C {devices/lab_pin.sym} 1760 0 0 0 {name=l64 sig_type=std_logic lab=MF}
C {devices/lab_pin.sym} 1820 50 3 0 {name=l65 sig_type=std_logic lab=MSA}
C {devices/lab_pin.sym} 1840 0 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1980 0 0 0 {name=QMSA2
model=npn13G2
spiceprefix=X
Nx=2}
C {devices/lab_pin.sym} 2000 -50 1 0 {name=l67 sig_type=std_logic lab=MKA}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l68 sig_type=std_logic lab=MF_N}
C {devices/lab_pin.sym} 2000 50 3 0 {name=l69 sig_type=std_logic lab=MSA}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1440 400 0 0 {name=QMKAP
model=npn13G2
spiceprefix=X
Nx=2}
C {devices/lab_pin.sym} 1460 350 1 0 {name=l71 sig_type=std_logic lab=MVA}
C {devices/lab_pin.sym} 1400 400 0 0 {name=l72 sig_type=std_logic lab=CKC_N}
C {devices/lab_pin.sym} 1460 450 3 0 {name=l73 sig_type=std_logic lab=MTA}
C {devices/lab_pin.sym} 1480 400 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1800 400 0 0 {name=QMKAH
model=npn13G2
spiceprefix=X
Nx=2}
C {devices/lab_pin.sym} 1820 350 1 0 {name=l75 sig_type=std_logic lab=MSA}
C {devices/lab_pin.sym} 1760 400 0 0 {name=l76 sig_type=std_logic lab=CKC}
C {devices/lab_pin.sym} 1820 450 3 0 {name=l77 sig_type=std_logic lab=MTA}
C {devices/lab_pin.sym} 1840 400 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1620 600 0 0 {name=QMTA
model=npn13G2
spiceprefix=X
Nx=4}
C {devices/lab_pin.sym} 1640 550 1 0 {name=l79 sig_type=std_logic lab=MTA}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l80 sig_type=std_logic lab=VBIAS}
C {devices/lab_pin.sym} 1640 650 3 0 {name=l81 sig_type=std_logic lab=MEA}
C {devices/lab_pin.sym} 1660 600 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1620 800 0 0 {name=RMEA
w=2u
l=3.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1620 750 1 0 {name=l83 sig_type=std_logic lab=MEA}
C {devices/lab_pin.sym} 1620 850 3 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2160 0 0 0 {name=QMPB1
model=npn13G2
spiceprefix=X
Nx=2}
C {devices/lab_pin.sym} 2180 -50 1 0 {name=l85 sig_type=std_logic lab=MB_N}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l86 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 2180 50 3 0 {name=l87 sig_type=std_logic lab=MPB}
C {devices/lab_pin.sym} 2200 0 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2340 0 0 0 {name=QMPB2
model=npn13G2
spiceprefix=X
Nx=2}
C {devices/lab_pin.sym} 2360 -50 1 0 {name=l89 sig_type=std_logic lab=MB}
C {devices/lab_pin.sym} 2300 0 0 0 {name=l90 sig_type=std_logic lab=D_N}
C {devices/lab_pin.sym} 2360 50 3 0 {name=l91 sig_type=std_logic lab=MPB}
C {devices/lab_pin.sym} 2380 0 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2160 200 0 0 {name=QMVB
model=npn13G2
spiceprefix=X
Nx=2}
C {devices/lab_pin.sym} 2180 150 1 0 {name=l93 sig_type=std_logic lab=MPB}
C {devices/lab_pin.sym} 2120 200 0 0 {name=l94 sig_type=std_logic lab=MPB}
C {devices/lab_pin.sym} 2180 250 3 0 {name=l95 sig_type=std_logic lab=MVB}
C {devices/lab_pin.sym} 2200 200 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2520 -200 0 0 {name=QMCB1
model=npn13G2
spiceprefix=X
Nx=2}
C {devices/lab_pin.sym} 2540 -250 1 0 {name=l97 sig_type=std_logic lab=MB_N}
C {devices/lab_pin.sym} 2480 -200 0 0 {name=l98 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 2540 -150 3 0 {name=l99 sig_type=std_logic lab=MKB_N}
C {devices/lab_pin.sym} 2560 -200 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2700 -200 0 0 {name=QMCB2
model=npn13G2
spiceprefix=X
Nx=2}
C {devices/lab_pin.sym} 2720 -250 1 0 {name=l101 sig_type=std_logic lab=MB}
C {devices/lab_pin.sym} 2660 -200 0 0 {name=l102 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 2720 -150 3 0 {name=l103 sig_type=std_logic lab=MKB}
C {devices/lab_pin.sym} 2740 -200 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2520 0 0 0 {name=QMSB1
model=npn13G2
spiceprefix=X
Nx=2}
C {devices/lab_pin.sym} 2540 -50 1 0 {name=l105 sig_type=std_logic lab=MKB_N}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l106 sig_type=std_logic lab=MF}
C {devices/lab_pin.sym} 2540 50 3 0 {name=l107 sig_type=std_logic lab=MSB}
C {devices/lab_pin.sym} 2560 0 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2700 0 0 0 {name=QMSB2
model=npn13G2
spiceprefix=X
Nx=2}
C {devices/lab_pin.sym} 2720 -50 1 0 {name=l109 sig_type=std_logic lab=MKB}
C {devices/lab_pin.sym} 2660 0 0 0 {name=l110 sig_type=std_logic lab=MF_N}
C {devices/lab_pin.sym} 2720 50 3 0 {name=l111 sig_type=std_logic lab=MSB}
C {devices/lab_pin.sym} 2740 0 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2160 400 0 0 {name=QMKBP
model=npn13G2
spiceprefix=X
Nx=2}
C {devices/lab_pin.sym} 2180 350 1 0 {name=l113 sig_type=std_logic lab=MVB}
C {devices/lab_pin.sym} 2120 400 0 0 {name=l114 sig_type=std_logic lab=CKC_N}
C {devices/lab_pin.sym} 2180 450 3 0 {name=l115 sig_type=std_logic lab=MTB}
C {devices/lab_pin.sym} 2200 400 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2520 400 0 0 {name=QMKBH
model=npn13G2
spiceprefix=X
Nx=2}
C {devices/lab_pin.sym} 2540 350 1 0 {name=l117 sig_type=std_logic lab=MSB}
C {devices/lab_pin.sym} 2480 400 0 0 {name=l118 sig_type=std_logic lab=CKC}
C {devices/lab_pin.sym} 2540 450 3 0 {name=l119 sig_type=std_logic lab=MTB}
C {devices/lab_pin.sym} 2560 400 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2340 600 0 0 {name=QMTB
model=npn13G2
spiceprefix=X
Nx=4}
C {devices/lab_pin.sym} 2360 550 1 0 {name=l121 sig_type=std_logic lab=MTB}
C {devices/lab_pin.sym} 2300 600 0 0 {name=l122 sig_type=std_logic lab=VBIAS}
C {devices/lab_pin.sym} 2360 650 3 0 {name=l123 sig_type=std_logic lab=MEB}
C {devices/lab_pin.sym} 2380 600 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 2340 800 0 0 {name=RMEB
w=2u
l=3.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 2340 750 1 0 {name=l125 sig_type=std_logic lab=MEB}
C {devices/lab_pin.sym} 2340 850 3 0 {name=l126 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2880 0 0 0 {name=QMO1
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 2900 -50 1 0 {name=l127 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 2840 0 0 0 {name=l128 sig_type=std_logic lab=MA}
C {devices/lab_pin.sym} 2900 50 3 0 {name=l129 sig_type=std_logic lab=MF}
C {devices/lab_pin.sym} 2920 0 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3060 0 0 0 {name=QMO2
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 3080 -50 1 0 {name=l131 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l132 sig_type=std_logic lab=MB}
C {devices/lab_pin.sym} 3080 50 3 0 {name=l133 sig_type=std_logic lab=MF}
C {devices/lab_pin.sym} 3100 0 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 2880 200 0 0 {name=RMO1
w=0.5u
l=32u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 2880 150 1 0 {name=l135 sig_type=std_logic lab=MF}
C {devices/lab_pin.sym} 2880 250 3 0 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3240 0 0 0 {name=QMO3
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 3260 -50 1 0 {name=l137 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 3200 0 0 0 {name=l138 sig_type=std_logic lab=MA_N}
C {devices/lab_pin.sym} 3260 50 3 0 {name=l139 sig_type=std_logic lab=MF_N}
C {devices/lab_pin.sym} 3280 0 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3420 0 0 0 {name=QMO4
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 3440 -50 1 0 {name=l141 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 3380 0 0 0 {name=l142 sig_type=std_logic lab=MB_N}
C {devices/lab_pin.sym} 3440 50 3 0 {name=l143 sig_type=std_logic lab=MF_N}
C {devices/lab_pin.sym} 3460 0 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 3240 200 0 0 {name=RMO2
w=0.5u
l=32u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 3240 150 1 0 {name=l145 sig_type=std_logic lab=MF_N}
C {devices/lab_pin.sym} 3240 250 3 0 {name=l146 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 3780 -400 0 0 {name=RS1
w=2u
l=2.05u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 3780 -450 1 0 {name=l147 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 3780 -350 3 0 {name=l148 sig_type=std_logic lab=Q}
C {sg13g2_pr/npn13G2.sym} 3780 -200 0 0 {name=QSD1
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 3800 -250 1 0 {name=l149 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 3740 -200 0 0 {name=l150 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 3800 -150 3 0 {name=l151 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 3820 -200 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 3960 -400 0 0 {name=RS2
w=2u
l=2.05u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 3960 -450 1 0 {name=l153 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 3960 -350 3 0 {name=l154 sig_type=std_logic lab=Q_N}
C {sg13g2_pr/npn13G2.sym} 3960 -200 0 0 {name=QSD2
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 3980 -250 1 0 {name=l155 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 3920 -200 0 0 {name=l156 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 3980 -150 3 0 {name=l157 sig_type=std_logic lab=Q_N}
C {devices/lab_pin.sym} 4000 -200 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 4140 -400 0 0 {name=RS3
w=2u
l=2.05u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 4140 -450 1 0 {name=l159 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 4140 -350 3 0 {name=l160 sig_type=std_logic lab=SB}
C {sg13g2_pr/npn13G2.sym} 4140 -200 0 0 {name=QSD3
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 4160 -250 1 0 {name=l161 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 4100 -200 0 0 {name=l162 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 4160 -150 3 0 {name=l163 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 4180 -200 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 4320 -400 0 0 {name=RS4
w=2u
l=2.05u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 4320 -450 1 0 {name=l165 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 4320 -350 3 0 {name=l166 sig_type=std_logic lab=SB_N}
C {sg13g2_pr/npn13G2.sym} 4320 -200 0 0 {name=QSD4
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 4340 -250 1 0 {name=l167 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 4280 -200 0 0 {name=l168 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 4340 -150 3 0 {name=l169 sig_type=std_logic lab=SB_N}
C {devices/lab_pin.sym} 4360 -200 0 1 {name=l170 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 4500 0 0 0 {name=QSPA1
model=npn13G2
spiceprefix=X
Nx=2}
C {devices/lab_pin.sym} 4520 -50 1 0 {name=l171 sig_type=std_logic lab=Q_N}
C {devices/lab_pin.sym} 4460 0 0 0 {name=l172 sig_type=std_logic lab=MA}
C {devices/lab_pin.sym} 4520 50 3 0 {name=l173 sig_type=std_logic lab=SPA}
C {devices/lab_pin.sym} 4540 0 0 1 {name=l174 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 4680 0 0 0 {name=QSPA2
model=npn13G2
spiceprefix=X
Nx=2}
C {devices/lab_pin.sym} 4700 -50 1 0 {name=l175 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 4640 0 0 0 {name=l176 sig_type=std_logic lab=MA_N}
C {devices/lab_pin.sym} 4700 50 3 0 {name=l177 sig_type=std_logic lab=SPA}
C {devices/lab_pin.sym} 4720 0 0 1 {name=l178 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 4500 200 0 0 {name=QSVA
model=npn13G2
spiceprefix=X
Nx=2}
C {devices/lab_pin.sym} 4520 150 1 0 {name=l179 sig_type=std_logic lab=SPA}
C {devices/lab_pin.sym} 4460 200 0 0 {name=l180 sig_type=std_logic lab=SPA}
C {devices/lab_pin.sym} 4520 250 3 0 {name=l181 sig_type=std_logic lab=SVA}
C {devices/lab_pin.sym} 4540 200 0 1 {name=l182 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 4860 -200 0 0 {name=QSCA1
model=npn13G2
spiceprefix=X
Nx=2}
C {devices/lab_pin.sym} 4880 -250 1 0 {name=l183 sig_type=std_logic lab=Q_N}
C {devices/lab_pin.sym} 4820 -200 0 0 {name=l184 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 4880 -150 3 0 {name=l185 sig_type=std_logic lab=SKA_N}
C {devices/lab_pin.sym} 4900 -200 0 1 {name=l186 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 5040 -200 0 0 {name=QSCA2
model=npn13G2
spiceprefix=X
Nx=2}
C {devices/lab_pin.sym} 5060 -250 1 0 {name=l187 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 5000 -200 0 0 {name=l188 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 5060 -150 3 0 {name=l189 sig_type=std_logic lab=SKA}
C {devices/lab_pin.sym} 5080 -200 0 1 {name=l190 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 4860 0 0 0 {name=QSSA1
model=npn13G2
spiceprefix=X
Nx=2}
C {devices/lab_pin.sym} 4880 -50 1 0 {name=l191 sig_type=std_logic lab=SKA_N}
C {devices/lab_pin.sym} 4820 0 0 0 {name=l192 sig_type=std_logic lab=SF}
C {devices/lab_pin.sym} 4880 50 3 0 {name=l193 sig_type=std_logic lab=SSA}
C {devices/lab_pin.sym} 4900 0 0 1 {name=l194 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 5040 0 0 0 {name=QSSA2
model=npn13G2
spiceprefix=X
Nx=2}
C {devices/lab_pin.sym} 5060 -50 1 0 {name=l195 sig_type=std_logic lab=SKA}
C {devices/lab_pin.sym} 5000 0 0 0 {name=l196 sig_type=std_logic lab=SF_N}
C {devices/lab_pin.sym} 5060 50 3 0 {name=l197 sig_type=std_logic lab=SSA}
C {devices/lab_pin.sym} 5080 0 0 1 {name=l198 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 4500 400 0 0 {name=QSKAP
model=npn13G2
spiceprefix=X
Nx=2}
C {devices/lab_pin.sym} 4520 350 1 0 {name=l199 sig_type=std_logic lab=SVA}
C {devices/lab_pin.sym} 4460 400 0 0 {name=l200 sig_type=std_logic lab=CKC}
C {devices/lab_pin.sym} 4520 450 3 0 {name=l201 sig_type=std_logic lab=STA}
C {devices/lab_pin.sym} 4540 400 0 1 {name=l202 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 4860 400 0 0 {name=QSKAH
model=npn13G2
spiceprefix=X
Nx=2}
C {devices/lab_pin.sym} 4880 350 1 0 {name=l203 sig_type=std_logic lab=SSA}
C {devices/lab_pin.sym} 4820 400 0 0 {name=l204 sig_type=std_logic lab=CKC_N}
C {devices/lab_pin.sym} 4880 450 3 0 {name=l205 sig_type=std_logic lab=STA}
C {devices/lab_pin.sym} 4900 400 0 1 {name=l206 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 4680 600 0 0 {name=QSTA
model=npn13G2
spiceprefix=X
Nx=4}
C {devices/lab_pin.sym} 4700 550 1 0 {name=l207 sig_type=std_logic lab=STA}
C {devices/lab_pin.sym} 4640 600 0 0 {name=l208 sig_type=std_logic lab=VBIAS}
C {devices/lab_pin.sym} 4700 650 3 0 {name=l209 sig_type=std_logic lab=SEA}
C {devices/lab_pin.sym} 4720 600 0 1 {name=l210 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 4680 800 0 0 {name=RSEA
w=2u
l=3.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 4680 750 1 0 {name=l211 sig_type=std_logic lab=SEA}
C {devices/lab_pin.sym} 4680 850 3 0 {name=l212 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 5220 0 0 0 {name=QSPB1
model=npn13G2
spiceprefix=X
Nx=2}
C {devices/lab_pin.sym} 5240 -50 1 0 {name=l213 sig_type=std_logic lab=SB_N}
C {devices/lab_pin.sym} 5180 0 0 0 {name=l214 sig_type=std_logic lab=MB}
C {devices/lab_pin.sym} 5240 50 3 0 {name=l215 sig_type=std_logic lab=SPB}
C {devices/lab_pin.sym} 5260 0 0 1 {name=l216 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 5400 0 0 0 {name=QSPB2
model=npn13G2
spiceprefix=X
Nx=2}
C {devices/lab_pin.sym} 5420 -50 1 0 {name=l217 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 5360 0 0 0 {name=l218 sig_type=std_logic lab=MB_N}
C {devices/lab_pin.sym} 5420 50 3 0 {name=l219 sig_type=std_logic lab=SPB}
C {devices/lab_pin.sym} 5440 0 0 1 {name=l220 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 5220 200 0 0 {name=QSVB
model=npn13G2
spiceprefix=X
Nx=2}
C {devices/lab_pin.sym} 5240 150 1 0 {name=l221 sig_type=std_logic lab=SPB}
C {devices/lab_pin.sym} 5180 200 0 0 {name=l222 sig_type=std_logic lab=SPB}
C {devices/lab_pin.sym} 5240 250 3 0 {name=l223 sig_type=std_logic lab=SVB}
C {devices/lab_pin.sym} 5260 200 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 5580 -200 0 0 {name=QSCB1
model=npn13G2
spiceprefix=X
Nx=2}
C {devices/lab_pin.sym} 5600 -250 1 0 {name=l225 sig_type=std_logic lab=SB_N}
C {devices/lab_pin.sym} 5540 -200 0 0 {name=l226 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 5600 -150 3 0 {name=l227 sig_type=std_logic lab=SKB_N}
C {devices/lab_pin.sym} 5620 -200 0 1 {name=l228 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 5760 -200 0 0 {name=QSCB2
model=npn13G2
spiceprefix=X
Nx=2}
C {devices/lab_pin.sym} 5780 -250 1 0 {name=l229 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 5720 -200 0 0 {name=l230 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 5780 -150 3 0 {name=l231 sig_type=std_logic lab=SKB}
C {devices/lab_pin.sym} 5800 -200 0 1 {name=l232 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 5580 0 0 0 {name=QSSB1
model=npn13G2
spiceprefix=X
Nx=2}
C {devices/lab_pin.sym} 5600 -50 1 0 {name=l233 sig_type=std_logic lab=SKB_N}
C {devices/lab_pin.sym} 5540 0 0 0 {name=l234 sig_type=std_logic lab=SF}
C {devices/lab_pin.sym} 5600 50 3 0 {name=l235 sig_type=std_logic lab=SSB}
C {devices/lab_pin.sym} 5620 0 0 1 {name=l236 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 5760 0 0 0 {name=QSSB2
model=npn13G2
spiceprefix=X
Nx=2}
C {devices/lab_pin.sym} 5780 -50 1 0 {name=l237 sig_type=std_logic lab=SKB}
C {devices/lab_pin.sym} 5720 0 0 0 {name=l238 sig_type=std_logic lab=SF_N}
C {devices/lab_pin.sym} 5780 50 3 0 {name=l239 sig_type=std_logic lab=SSB}
C {devices/lab_pin.sym} 5800 0 0 1 {name=l240 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 5220 400 0 0 {name=QSKBP
model=npn13G2
spiceprefix=X
Nx=2}
C {devices/lab_pin.sym} 5240 350 1 0 {name=l241 sig_type=std_logic lab=SVB}
C {devices/lab_pin.sym} 5180 400 0 0 {name=l242 sig_type=std_logic lab=CKC}
C {devices/lab_pin.sym} 5240 450 3 0 {name=l243 sig_type=std_logic lab=STB}
C {devices/lab_pin.sym} 5260 400 0 1 {name=l244 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 5580 400 0 0 {name=QSKBH
model=npn13G2
spiceprefix=X
Nx=2}
C {devices/lab_pin.sym} 5600 350 1 0 {name=l245 sig_type=std_logic lab=SSB}
C {devices/lab_pin.sym} 5540 400 0 0 {name=l246 sig_type=std_logic lab=CKC_N}
C {devices/lab_pin.sym} 5600 450 3 0 {name=l247 sig_type=std_logic lab=STB}
C {devices/lab_pin.sym} 5620 400 0 1 {name=l248 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 5400 600 0 0 {name=QSTB
model=npn13G2
spiceprefix=X
Nx=4}
C {devices/lab_pin.sym} 5420 550 1 0 {name=l249 sig_type=std_logic lab=STB}
C {devices/lab_pin.sym} 5360 600 0 0 {name=l250 sig_type=std_logic lab=VBIAS}
C {devices/lab_pin.sym} 5420 650 3 0 {name=l251 sig_type=std_logic lab=SEB}
C {devices/lab_pin.sym} 5440 600 0 1 {name=l252 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 5400 800 0 0 {name=RSEB
w=2u
l=3.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 5400 750 1 0 {name=l253 sig_type=std_logic lab=SEB}
C {devices/lab_pin.sym} 5400 850 3 0 {name=l254 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 5940 0 0 0 {name=QSO1
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 5960 -50 1 0 {name=l255 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 5900 0 0 0 {name=l256 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 5960 50 3 0 {name=l257 sig_type=std_logic lab=SF}
C {devices/lab_pin.sym} 5980 0 0 1 {name=l258 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 6120 0 0 0 {name=QSO2
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 6140 -50 1 0 {name=l259 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 6080 0 0 0 {name=l260 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 6140 50 3 0 {name=l261 sig_type=std_logic lab=SF}
C {devices/lab_pin.sym} 6160 0 0 1 {name=l262 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 5940 200 0 0 {name=RSO1
w=0.5u
l=32u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 5940 150 1 0 {name=l263 sig_type=std_logic lab=SF}
C {devices/lab_pin.sym} 5940 250 3 0 {name=l264 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 6300 0 0 0 {name=QSO3
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 6320 -50 1 0 {name=l265 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 6260 0 0 0 {name=l266 sig_type=std_logic lab=Q_N}
C {devices/lab_pin.sym} 6320 50 3 0 {name=l267 sig_type=std_logic lab=SF_N}
C {devices/lab_pin.sym} 6340 0 0 1 {name=l268 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 6480 0 0 0 {name=QSO4
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 6500 -50 1 0 {name=l269 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 6440 0 0 0 {name=l270 sig_type=std_logic lab=SB_N}
C {devices/lab_pin.sym} 6500 50 3 0 {name=l271 sig_type=std_logic lab=SF_N}
C {devices/lab_pin.sym} 6520 0 0 1 {name=l272 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 6300 200 0 0 {name=RSO2
w=0.5u
l=32u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 6300 150 1 0 {name=l273 sig_type=std_logic lab=SF_N}
C {devices/lab_pin.sym} 6300 250 3 0 {name=l274 sig_type=std_logic lab=VSS}
