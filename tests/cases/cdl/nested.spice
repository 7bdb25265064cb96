.subckt t C B E VSS
.subckt u C B E VSS
XQ1 C B E VSS npn13G2 Nx=1
.ends
.ends
