* RC extraction of a column: both rails split into sub-nodes
.subckt column VDD VSS
R0 vddv vddv__1 12.5
R1 VSSV__1 vssv__a_164_45904t26 8.0
Cw0 vddv VSS 1.5e-15
Cw1 vddv__1 VDD 2.5f
Cw2 VSSV__1 VSS 3e-15
Cw3 vssv__a_164_45904t26 vddv__1 0.5f
Cw4 bl blb 4f
.ends
