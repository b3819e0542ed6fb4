* ============================================================================
* bitcell.spice     6T bit cell on virtual rails
* ============================================================================
.subckt bitcell BL BLB WL VDDV VSSV VDD VSS

* pull-downs
* 0.36/0.13: read beta 1.5 against the access device
XMPDL  Q   QB  VSSV VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 ad=0.104p as=0.104p pd=1.30u ps=1.30u
XMPDR  QB  Q   VSSV VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 ad=0.104p as=0.104p pd=1.30u ps=1.30u

* access devices
XMPGL  BL  WL  Q    VSS sg13_lv_nmos w=0.24u l=0.13u ng=1 ad=0.070p as=0.070p pd=1.06u ps=1.06u
XMPGR  BLB WL  QB   VSS sg13_lv_nmos w=0.24u l=0.13u ng=1 ad=0.070p as=0.070p pd=1.06u ps=1.06u

* pull-ups
* minimum width keeps the write margin against the access device
XMPUL  Q   QB  VDDV VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.044p as=0.044p pd=0.88u ps=0.88u
XMPUR  QB  Q   VDDV VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.044p as=0.044p pd=0.88u ps=0.88u
.ends bitcell
