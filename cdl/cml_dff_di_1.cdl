.subckt cml_dff_di_1 D D_N CK CK_N Q Q_N VCC VSS VBIAS
* clock followers, level A to level B
QE1 VCC CK CKL VSS npn13G2 Nx=1 le=0.9u we=0.07u
QE2 VCC CK_N CKL_N VSS npn13G2 Nx=1 le=0.9u we=0.07u
RE1 CKL VSS VSS rppd w=0.5u l=22u b=0 m=1
RE2 CKL_N VSS VSS rppd w=0.5u l=22u b=0 m=1
* master latch, transparent while CK is low
QM1 MA_N D MPA VSS npn13G2 Nx=1 le=0.9u we=0.07u
QM2 MA D_N MPA VSS npn13G2 Nx=1 le=0.9u we=0.07u
QM3 MB_N D MPB VSS npn13G2 Nx=1 le=0.9u we=0.07u
QM4 MB D_N MPB VSS npn13G2 Nx=1 le=0.9u we=0.07u
QM5 MB MA_N MSA VSS npn13G2 Nx=1 le=0.9u we=0.07u
QM6 MB_N MA MSA VSS npn13G2 Nx=1 le=0.9u we=0.07u
QM7 MA MB_N MSB VSS npn13G2 Nx=1 le=0.9u we=0.07u
QM8 MA_N MB MSB VSS npn13G2 Nx=1 le=0.9u we=0.07u
QM9 MPA CKL_N MTA VSS npn13G2 Nx=1 le=0.9u we=0.07u
QM10 MSA CKL MTA VSS npn13G2 Nx=1 le=0.9u we=0.07u
QM11 MPB CKL_N MTB VSS npn13G2 Nx=1 le=0.9u we=0.07u
QM12 MSB CKL MTB VSS npn13G2 Nx=1 le=0.9u we=0.07u
QM13 MTA VBIAS MEA VSS npn13G2 Nx=2 le=0.9u we=0.07u
QM14 MTB VBIAS MEB VSS npn13G2 Nx=2 le=0.9u we=0.07u
RM1 VCC MA VSS rppd w=1u l=2.05u b=0 m=1
RM2 VCC MA_N VSS rppd w=1u l=2.05u b=0 m=1
RM3 VCC MB VSS rppd w=1u l=2.05u b=0 m=1
RM4 VCC MB_N VSS rppd w=1u l=2.05u b=0 m=1
RM5 MEA VSS VSS rppd w=1u l=3.6u b=0 m=1
RM6 MEB VSS VSS rppd w=1u l=3.6u b=0 m=1
* slave latch, transparent while CK is high
QS1 Q_N MA SPA VSS npn13G2 Nx=1 le=0.9u we=0.07u
QS2 Q MA_N SPA VSS npn13G2 Nx=1 le=0.9u we=0.07u
QS3 SB_N MB SPB VSS npn13G2 Nx=1 le=0.9u we=0.07u
QS4 SB MB_N SPB VSS npn13G2 Nx=1 le=0.9u we=0.07u
QS5 SB Q_N SSA VSS npn13G2 Nx=1 le=0.9u we=0.07u
QS6 SB_N Q SSA VSS npn13G2 Nx=1 le=0.9u we=0.07u
QS7 Q SB_N SSB VSS npn13G2 Nx=1 le=0.9u we=0.07u
QS8 Q_N SB SSB VSS npn13G2 Nx=1 le=0.9u we=0.07u
QS9 SPA CKL STA VSS npn13G2 Nx=1 le=0.9u we=0.07u
QS10 SSA CKL_N STA VSS npn13G2 Nx=1 le=0.9u we=0.07u
QS11 SPB CKL STB VSS npn13G2 Nx=1 le=0.9u we=0.07u
QS12 SSB CKL_N STB VSS npn13G2 Nx=1 le=0.9u we=0.07u
QS13 STA VBIAS SEA VSS npn13G2 Nx=2 le=0.9u we=0.07u
QS14 STB VBIAS SEB VSS npn13G2 Nx=2 le=0.9u we=0.07u
RS1 VCC Q VSS rppd w=1u l=2.05u b=0 m=1
RS2 VCC Q_N VSS rppd w=1u l=2.05u b=0 m=1
RS3 VCC SB VSS rppd w=1u l=2.05u b=0 m=1
RS4 VCC SB_N VSS rppd w=1u l=2.05u b=0 m=1
RS5 SEA VSS VSS rppd w=1u l=3.6u b=0 m=1
RS6 SEB VSS VSS rppd w=1u l=3.6u b=0 m=1
.ends
