* extraction in which the virtual rails carry no capacitor
.subckt column VDD VSS
Cw0 bl VSS 1.5e-15
Cw1 vddv_strap VDD 2.5f
Cw2 vssvx VSS 3e-15
.ends
