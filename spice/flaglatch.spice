* ============================================================================
* flaglatch.spice     set-dominant upset flag latch, edge clear
* ============================================================================
.subckt flaglatch SETN SETP ARM CLR FLAG VDD VSS

* ----------------------------------------------------------------------------
* Set gate: SB = not(ARM and (not SETN or SETP))
* ----------------------------------------------------------------------------
XMPS0  SN     SETN  VDD    VDD  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNS0  SN     SETN  VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.044p as=0.044p pd=0.88u ps=0.88u
XMPS1  SB     ARM   VDD    VDD  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPS2  SM     SN    VDD    VDD  sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMPS3  SB     SETP  SM     VDD  sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMNS1  SB     ARM   SA     VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNS2  SA     SN    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNS3  SA     SETP  VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u

* ----------------------------------------------------------------------------
* Clear pulse on the rising CLR edge
* ----------------------------------------------------------------------------
* A level clear would erase a set that ends while CLR is still high, so only
* the first few hundred picoseconds of CLR act on the latch.
XMPC0  CD1    CLR   VDD    VDD  sg13_lv_pmos w=0.30u l=0.50u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNC0  CD1    CLR   VSS    VSS  sg13_lv_nmos w=0.15u l=0.50u ng=1 ad=0.044p as=0.044p pd=0.88u ps=0.88u
XMPC1  CD2    CD1   VDD    VDD  sg13_lv_pmos w=0.30u l=0.50u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNC1  CD2    CD1   VSS    VSS  sg13_lv_nmos w=0.15u l=0.50u ng=1 ad=0.044p as=0.044p pd=0.88u ps=0.88u
XMPC2  CD3    CD2   VDD    VDD  sg13_lv_pmos w=0.30u l=0.50u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNC2  CD3    CD2   VSS    VSS  sg13_lv_nmos w=0.15u l=0.50u ng=1 ad=0.044p as=0.044p pd=0.88u ps=0.88u
XMPC3  CPB    CLR   VDD    VDD  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPC4  CPB    CD3   VDD    VDD  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNC3  CPB    CLR   CM     VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNC4  CM     CD3   VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u

* ----------------------------------------------------------------------------
* NAND latch: Q = nand(SB, N1), N1 = nand(Q, CPB)
* ----------------------------------------------------------------------------
XMPL0  Q      SB    VDD    VDD  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPL1  Q      N1    VDD    VDD  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNL0  Q      SB    QM     VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNL1  QM     N1    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPL2  N1     Q     VDD    VDD  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPL3  N1     CPB   VDD    VDD  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNL2  N1     Q     NM     VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNL3  NM     CPB   VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u

* ----------------------------------------------------------------------------
* Output buffer
* ----------------------------------------------------------------------------
XMPO0  QB     Q     VDD    VDD  sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMNO0  QB     Q     VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPO1  FLAG   QB    VDD    VDD  sg13_lv_pmos w=2.00u l=0.13u ng=2 ad=0.290p as=0.580p pd=0.58u ps=3.16u
XMNO1  FLAG   QB    VSS    VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ad=0.290p as=0.290p pd=2.58u ps=2.58u
.ends flaglatch
