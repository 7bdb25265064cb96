v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml_bias} -120 -260 0 0 0.6 0.6 {}
N -100 -140 -40 -140 {lab=IREF}
N -40 -140 20 -140 {lab=IREF}
N 20 -140 20 -110 {lab=IREF}
N -40 -80 -20 -80 {lab=IREF}
N -40 -140 -40 -80 {lab=IREF}
N 20 -140 140 -140 {lab=IREF}
N 140 -140 140 40 {lab=IREF}
N 140 40 260 40 {lab=IREF}
N 20 -50 20 10 {lab=NR}
N 20 70 20 170 {lab=NRE}
N 300 -160 360 -160 {lab=VCC}
N 300 -160 300 -130 {lab=VCC}
N 240 -100 260 -100 {lab=VCC}
N 240 -160 240 -100 {lab=VCC}
N 240 -160 300 -160 {lab=VCC}
N 300 -70 300 10 {lab=NH}
N 300 70 300 130 {lab=VBIAS}
N 300 130 300 170 {lab=VBIAS}
N 300 130 380 130 {lab=VBIAS}
N 60 40 80 40 {lab=VBIAS}
N 80 40 80 130 {lab=VBIAS}
N 80 130 300 130 {lab=VBIAS}
N 20 230 20 260 {lab=VSS}
N 300 230 300 260 {lab=VSS}
N 20 260 300 260 {lab=VSS}
N 300 260 360 260 {lab=VSS}
N 20 -80 40 -80 {lab=VSS}
N 0 40 20 40 {lab=VSS}
N 300 -100 320 -100 {lab=VSS}
N 300 40 320 40 {lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 -80 0 0 {name=QC
model=npn13G2
spiceprefix=X
Nx=1}
C {sg13g2_pr/npn13G2.sym} 40 40 0 1 {name=QR
model=npn13G2
spiceprefix=X
Nx=1}
C {sg13g2_pr/rppd.sym} 20 200 0 0 {name=RR
w=1u
l=44u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/npn13G2.sym} 280 -100 0 0 {name=QD
model=npn13G2
spiceprefix=X
Nx=2}
C {sg13g2_pr/npn13G2.sym} 280 40 0 0 {name=QH
model=npn13G2
spiceprefix=X
Nx=2}
C {sg13g2_pr/rppd.sym} 300 200 0 0 {name=RP
w=0.5u
l=26u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/ipin.sym} -100 -140 0 0 {name=p1 lab=IREF}
C {devices/opin.sym} 380 130 0 0 {name=p2 lab=VBIAS}
C {devices/iopin.sym} 360 -160 0 0 {name=p3 lab=VCC}
C {devices/iopin.sym} 360 260 0 0 {name=p4 lab=VSS}
C {devices/lab_wire.sym} 20 -20 0 0 {name=l1 sig_type=std_logic lab=NR}
C {devices/lab_wire.sym} 20 120 0 0 {name=l2 sig_type=std_logic lab=NRE}
C {devices/lab_wire.sym} 300 -30 0 0 {name=l3 sig_type=std_logic lab=NH}
C {devices/lab_pin.sym} 40 -80 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 0 40 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 40 0 1 {name=l7 sig_type=std_logic lab=VSS}
