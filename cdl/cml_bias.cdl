.subckt cml_bias IREF VBIAS VCC VSS
* reference with a diode above it, so its Vce is one Vbe
QC IREF IREF NR VSS npn13G2 Nx=1 le=0.9u we=0.07u
QR NR VBIAS NRE VSS npn13G2 Nx=1 le=0.9u we=0.07u
RR NRE VSS VSS rppd w=1u l=44u b=0 m=1
* beta helper with its collector one Vbe below VCC
QH NH IREF VBIAS VSS npn13G2 Nx=2 le=0.9u we=0.07u
QD VCC VCC NH VSS npn13G2 Nx=2 le=0.9u we=0.07u
RP VBIAS VSS VSS rppd w=0.5u l=26u b=0 m=1
.ends
