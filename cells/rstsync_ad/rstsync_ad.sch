v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rstsync_ad} -200 -400 0 0 0.6 0.6 {}
C {devices/ipin.sym} -200 -300 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -200 -260 0 0 {name=p2 lab=RESET_B}
C {devices/opin.sym} -200 -220 0 0 {name=p3 lab=RST_N}
C {devices/iopin.sym} -200 -180 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -200 -140 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=N_CKN
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=P_CKN
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 30 0 1 {name=l5 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=N_CKP
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=P_CKP
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 30 0 1 {name=l13 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=NA_T1
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l17 sig_type=std_logic lab=A_M}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 820 30 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=PA_T1
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l21 sig_type=std_logic lab=A_M}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=PA_NM
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l25 sig_type=std_logic lab=A_MB}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 sig_type=std_logic lab=A_M}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=PA_NR
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l29 sig_type=std_logic lab=A_MB}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l30 sig_type=std_logic lab=RESET_B}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=NA_NM
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 130 0 1 {name=l33 sig_type=std_logic lab=A_MB}
C {devices/lab_pin.sym} -20 160 0 0 {name=l34 sig_type=std_logic lab=A_M}
C {devices/lab_pin.sym} 20 190 0 1 {name=l35 sig_type=std_logic lab=A_NN}
C {devices/lab_pin.sym} 20 160 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 160 0 0 {name=NA_NR
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 130 0 1 {name=l37 sig_type=std_logic lab=A_NN}
C {devices/lab_pin.sym} 180 160 0 0 {name=l38 sig_type=std_logic lab=RESET_B}
C {devices/lab_pin.sym} 220 190 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 160 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 160 0 0 {name=PA_FD
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 190 0 1 {name=l41 sig_type=std_logic lab=A_FP}
C {devices/lab_pin.sym} 380 160 0 0 {name=l42 sig_type=std_logic lab=A_MB}
C {devices/lab_pin.sym} 420 130 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 160 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 160 0 0 {name=PA_FC
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 190 0 1 {name=l45 sig_type=std_logic lab=A_M}
C {devices/lab_pin.sym} 580 160 0 0 {name=l46 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 620 130 0 1 {name=l47 sig_type=std_logic lab=A_FP}
C {devices/lab_pin.sym} 620 160 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 160 0 0 {name=NA_FC
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 130 0 1 {name=l49 sig_type=std_logic lab=A_M}
C {devices/lab_pin.sym} 780 160 0 0 {name=l50 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} 820 190 0 1 {name=l51 sig_type=std_logic lab=A_FN}
C {devices/lab_pin.sym} 820 160 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 160 0 0 {name=NA_FD
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l53 sig_type=std_logic lab=A_FN}
C {devices/lab_pin.sym} 980 160 0 0 {name=l54 sig_type=std_logic lab=A_MB}
C {devices/lab_pin.sym} 1020 190 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 160 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 160 0 0 {name=NA_T2
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l57 sig_type=std_logic lab=A_S}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l58 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} 1220 190 0 1 {name=l59 sig_type=std_logic lab=A_MB}
C {devices/lab_pin.sym} 1220 160 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 160 0 0 {name=PA_T2
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 190 0 1 {name=l61 sig_type=std_logic lab=A_S}
C {devices/lab_pin.sym} 1380 160 0 0 {name=l62 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l63 sig_type=std_logic lab=A_MB}
C {devices/lab_pin.sym} 1420 160 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=NA_SI
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 290 0 1 {name=l65 sig_type=std_logic lab=A_SN}
C {devices/lab_pin.sym} -20 320 0 0 {name=l66 sig_type=std_logic lab=A_S}
C {devices/lab_pin.sym} 20 350 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 320 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 320 0 0 {name=PA_SI
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 350 0 1 {name=l69 sig_type=std_logic lab=A_SN}
C {devices/lab_pin.sym} 180 320 0 0 {name=l70 sig_type=std_logic lab=A_S}
C {devices/lab_pin.sym} 220 290 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 320 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 320 0 0 {name=PA_GD
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 350 0 1 {name=l73 sig_type=std_logic lab=A_GP}
C {devices/lab_pin.sym} 380 320 0 0 {name=l74 sig_type=std_logic lab=A_SN}
C {devices/lab_pin.sym} 420 290 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 320 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 320 0 0 {name=PA_GR
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 350 0 1 {name=l77 sig_type=std_logic lab=A_GP}
C {devices/lab_pin.sym} 580 320 0 0 {name=l78 sig_type=std_logic lab=RESET_B}
C {devices/lab_pin.sym} 620 290 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 320 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 320 0 0 {name=PA_GC
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 350 0 1 {name=l81 sig_type=std_logic lab=A_S}
C {devices/lab_pin.sym} 780 320 0 0 {name=l82 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} 820 290 0 1 {name=l83 sig_type=std_logic lab=A_GP}
C {devices/lab_pin.sym} 820 320 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 320 0 0 {name=NA_GC
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 290 0 1 {name=l85 sig_type=std_logic lab=A_S}
C {devices/lab_pin.sym} 980 320 0 0 {name=l86 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 1020 350 0 1 {name=l87 sig_type=std_logic lab=A_GN1}
C {devices/lab_pin.sym} 1020 320 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 320 0 0 {name=NA_GD
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l89 sig_type=std_logic lab=A_GN1}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l90 sig_type=std_logic lab=A_SN}
C {devices/lab_pin.sym} 1220 350 0 1 {name=l91 sig_type=std_logic lab=A_GN2}
C {devices/lab_pin.sym} 1220 320 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 320 0 0 {name=NA_GR
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 290 0 1 {name=l93 sig_type=std_logic lab=A_GN2}
C {devices/lab_pin.sym} 1380 320 0 0 {name=l94 sig_type=std_logic lab=RESET_B}
C {devices/lab_pin.sym} 1420 350 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 320 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=NB_T1
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 450 0 1 {name=l97 sig_type=std_logic lab=B_M}
C {devices/lab_pin.sym} -20 480 0 0 {name=l98 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 20 510 0 1 {name=l99 sig_type=std_logic lab=A_SN}
C {devices/lab_pin.sym} 20 480 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 480 0 0 {name=PB_T1
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 510 0 1 {name=l101 sig_type=std_logic lab=B_M}
C {devices/lab_pin.sym} 180 480 0 0 {name=l102 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} 220 450 0 1 {name=l103 sig_type=std_logic lab=A_SN}
C {devices/lab_pin.sym} 220 480 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 480 0 0 {name=PB_NM
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 510 0 1 {name=l105 sig_type=std_logic lab=B_MB}
C {devices/lab_pin.sym} 380 480 0 0 {name=l106 sig_type=std_logic lab=B_M}
C {devices/lab_pin.sym} 420 450 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 480 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 480 0 0 {name=PB_NR
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 510 0 1 {name=l109 sig_type=std_logic lab=B_MB}
C {devices/lab_pin.sym} 580 480 0 0 {name=l110 sig_type=std_logic lab=RESET_B}
C {devices/lab_pin.sym} 620 450 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 480 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 480 0 0 {name=NB_NM
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 450 0 1 {name=l113 sig_type=std_logic lab=B_MB}
C {devices/lab_pin.sym} 780 480 0 0 {name=l114 sig_type=std_logic lab=B_M}
C {devices/lab_pin.sym} 820 510 0 1 {name=l115 sig_type=std_logic lab=B_NN}
C {devices/lab_pin.sym} 820 480 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 480 0 0 {name=NB_NR
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 450 0 1 {name=l117 sig_type=std_logic lab=B_NN}
C {devices/lab_pin.sym} 980 480 0 0 {name=l118 sig_type=std_logic lab=RESET_B}
C {devices/lab_pin.sym} 1020 510 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 480 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 480 0 0 {name=PB_FD
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 510 0 1 {name=l121 sig_type=std_logic lab=B_FP}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l122 sig_type=std_logic lab=B_MB}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 480 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 480 0 0 {name=PB_FC
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 510 0 1 {name=l125 sig_type=std_logic lab=B_M}
C {devices/lab_pin.sym} 1380 480 0 0 {name=l126 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 1420 450 0 1 {name=l127 sig_type=std_logic lab=B_FP}
C {devices/lab_pin.sym} 1420 480 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=NB_FC
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 610 0 1 {name=l129 sig_type=std_logic lab=B_M}
C {devices/lab_pin.sym} -20 640 0 0 {name=l130 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} 20 670 0 1 {name=l131 sig_type=std_logic lab=B_FN}
C {devices/lab_pin.sym} 20 640 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 640 0 0 {name=NB_FD
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 610 0 1 {name=l133 sig_type=std_logic lab=B_FN}
C {devices/lab_pin.sym} 180 640 0 0 {name=l134 sig_type=std_logic lab=B_MB}
C {devices/lab_pin.sym} 220 670 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 640 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 640 0 0 {name=NB_T2
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 610 0 1 {name=l137 sig_type=std_logic lab=B_S}
C {devices/lab_pin.sym} 380 640 0 0 {name=l138 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} 420 670 0 1 {name=l139 sig_type=std_logic lab=B_MB}
C {devices/lab_pin.sym} 420 640 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 640 0 0 {name=PB_T2
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 670 0 1 {name=l141 sig_type=std_logic lab=B_S}
C {devices/lab_pin.sym} 580 640 0 0 {name=l142 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 620 610 0 1 {name=l143 sig_type=std_logic lab=B_MB}
C {devices/lab_pin.sym} 620 640 0 1 {name=l144 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 640 0 0 {name=NB_SI
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 610 0 1 {name=l145 sig_type=std_logic lab=B_SN}
C {devices/lab_pin.sym} 780 640 0 0 {name=l146 sig_type=std_logic lab=B_S}
C {devices/lab_pin.sym} 820 670 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 640 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 640 0 0 {name=PB_SI
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 670 0 1 {name=l149 sig_type=std_logic lab=B_SN}
C {devices/lab_pin.sym} 980 640 0 0 {name=l150 sig_type=std_logic lab=B_S}
C {devices/lab_pin.sym} 1020 610 0 1 {name=l151 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 640 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 640 0 0 {name=PB_GD
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 670 0 1 {name=l153 sig_type=std_logic lab=B_GP}
C {devices/lab_pin.sym} 1180 640 0 0 {name=l154 sig_type=std_logic lab=B_SN}
C {devices/lab_pin.sym} 1220 610 0 1 {name=l155 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 640 0 1 {name=l156 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 640 0 0 {name=PB_GR
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 670 0 1 {name=l157 sig_type=std_logic lab=B_GP}
C {devices/lab_pin.sym} 1380 640 0 0 {name=l158 sig_type=std_logic lab=RESET_B}
C {devices/lab_pin.sym} 1420 610 0 1 {name=l159 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 640 0 1 {name=l160 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=PB_GC
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 830 0 1 {name=l161 sig_type=std_logic lab=B_S}
C {devices/lab_pin.sym} -20 800 0 0 {name=l162 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} 20 770 0 1 {name=l163 sig_type=std_logic lab=B_GP}
C {devices/lab_pin.sym} 20 800 0 1 {name=l164 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=NB_GC
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 770 0 1 {name=l165 sig_type=std_logic lab=B_S}
C {devices/lab_pin.sym} 180 800 0 0 {name=l166 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 220 830 0 1 {name=l167 sig_type=std_logic lab=B_GN1}
C {devices/lab_pin.sym} 220 800 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=NB_GD
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 770 0 1 {name=l169 sig_type=std_logic lab=B_GN1}
C {devices/lab_pin.sym} 380 800 0 0 {name=l170 sig_type=std_logic lab=B_SN}
C {devices/lab_pin.sym} 420 830 0 1 {name=l171 sig_type=std_logic lab=B_GN2}
C {devices/lab_pin.sym} 420 800 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=NB_GR
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 770 0 1 {name=l173 sig_type=std_logic lab=B_GN2}
C {devices/lab_pin.sym} 580 800 0 0 {name=l174 sig_type=std_logic lab=RESET_B}
C {devices/lab_pin.sym} 620 830 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 800 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=N_Q
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 770 0 1 {name=l177 sig_type=std_logic lab=RST_N}
C {devices/lab_pin.sym} 780 800 0 0 {name=l178 sig_type=std_logic lab=B_S}
C {devices/lab_pin.sym} 820 830 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 800 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 800 0 0 {name=P_Q
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l181 sig_type=std_logic lab=RST_N}
C {devices/lab_pin.sym} 980 800 0 0 {name=l182 sig_type=std_logic lab=B_S}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l183 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l184 sig_type=std_logic lab=VDD}
