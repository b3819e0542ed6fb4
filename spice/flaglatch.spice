* ============================================================================
* flaglatch.spice     set-dominant upset flag latch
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
* Clear: CPB = not(CLR and (CD or not ARM))
* ----------------------------------------------------------------------------
* While ARM is high only the first few hundred picoseconds of CLR act on the
* latch, because a level clear would erase a set that ends while CLR is
* still high. The long devices of the CD inverter set the pulse width. While
* ARM is low no set can land, so CLR clears at its level: the reset then
* clears every latch however slowly the supply came up.
XMPA0  ARMB   ARM   VDD    VDD  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNA0  ARMB   ARM   VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.044p as=0.044p pd=0.88u ps=0.88u
XMPC0  CD     CLR   VDD    VDD  sg13_lv_pmos w=0.15u l=1.5u ng=1 ad=0.044p as=0.044p pd=0.88u ps=0.88u
XMNC0  CD     CLR   VSS    VSS  sg13_lv_nmos w=0.15u l=1.5u ng=1 ad=0.044p as=0.044p pd=0.88u ps=0.88u
XMPC1  CPB    CLR   VDD    VDD  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPC2  CPA    CD    VDD    VDD  sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMPC3  CPB    ARMB  CPA    VDD  sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMNC1  CPB    CLR   CM     VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNC2  CM     CD    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNC3  CM     ARMB  VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u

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
* Output
* ----------------------------------------------------------------------------
* FLAG is taken from N1, so Q carries no load. It dips low only during a
* clear pulse that a set overrides, and the capture samples it twice after.
XMPO   FLAG   N1    VDD    VDD  sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.290p as=0.290p pd=2.58u ps=2.58u
XMNO   FLAG   N1    VSS    VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
.ends flaglatch
