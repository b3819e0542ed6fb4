* ============================================================================
* bics_vss.spice     ground-side rail current sensor
* ============================================================================
.subckt bics_vss VSSV BYP SETP VBN VBP VDD VSS
X0     VSSV   BYP    SETP   VBN    VBP    VDD    VSS    G      G      bics_vss_loop
.ends bics_vss

* ----------------------------------------------------------------------------
* Sensor with the follower loop open
* ----------------------------------------------------------------------------
* GF is the follower output, GM the gate of the mirror input devices.
* The sensor ties them; the stability bench breaks the loop between them.
.subckt bics_vss_loop VSSV BYP SETP VBN VBP VDD VSS GF GM

* ----------------------------------------------------------------------------
* Level-shifted mirror input
* ----------------------------------------------------------------------------
* Mirror image of bics_vdd. MN1 drains the rail to VSS, the replica sits
* one V_GS above the rail and sets the shared gate G. The replica shares
* the substrate, so its body effect is part of the sizing.
XR1    S1     VSS    VSS    rppd w=0.5u l=19u b=0
XMN1   VSSV   GM     S1     VSS    sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

* replica follower, resistor equal to MN1's
XRR    SR     VSSV   VSS    rppd w=0.5u l=19u b=0
XMNR   GF     GF     SR     VSS    sg13_lv_nmos w=16u l=0.5u ng=4 ad=2.32p as=3.48p pd=1.16u ps=9.74u

* bleed, a quarter of a bias unit
XMPB0  GF     VBP    MPB1   VDD    sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMPB1  MPB1   VBP    MPB2   VDD    sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMPB2  MPB2   VBP    MPB3   VDD    sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMPB3  MPB3   VBP    VDD    VDD    sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u

* ----------------------------------------------------------------------------
* Mirror onto X and trip inverter
* ----------------------------------------------------------------------------
* four copies of MN1
XR20   S20    VSS    VSS    rppd w=0.5u l=19u b=0
XMN20  D2     GM     S20    VSS    sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XR21   S21    VSS    VSS    rppd w=0.5u l=19u b=0
XMN21  D2     GM     S21    VSS    sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XR22   S22    VSS    VSS    rppd w=0.5u l=19u b=0
XMN22  D2     GM     S22    VSS    sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XR23   S23    VSS    VSS    rppd w=0.5u l=19u b=0
XMN23  D2     GM     S23    VSS    sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

* cascode keeps the mirror's drain capacitance off X
XMNK   X      VDD    D2     VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u

* source, two units
XMP30  X      VBP    VDD    VDD    sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMP31  X      VBP    VDD    VDD    sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u

* current-source-load inverter, SETP active high
XMP4   SETP   X      VDD    VDD    sg13_lv_pmos w=0.3u l=0.25u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMN5   SETP   VBN    VSS    VSS    sg13_lv_nmos w=0.15u l=4u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u

* ----------------------------------------------------------------------------
* Settle pulse and no-trip clamp
* ----------------------------------------------------------------------------
* Y rises when MN1 carries well below the bleed, that is when the rail
* sits below its hold point. Y is held low while the bypass is closed.
XRY    SY     VSS    VSS    rppd w=0.5u l=19u b=0
XMNY   Y      GM     SY     VSS    sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMPY   Y      VBP    VDD    VDD    sg13_lv_pmos w=0.15u l=4u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
XMNYR  Y      BYP    VSS    VSS    sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u

* scaled input copy, on for the pulse or while Y is high
XMSB1  SB1    BOOST  VSS    VSS    sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMN1B  VSSV   GM     SB1    VSS    sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMNRB  DRB    GF     VSSV   VSS    sg13_lv_nmos w=20u l=0.5u ng=5 ad=3.48p as=3.48p pd=9.74u ps=9.74u
XMSB2  GF     BOOST  DRB    VSS    sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMSB3  GF     BOOSTB DPB    VDD    sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPGB  DPB    VBP    VDD    VDD    sg13_lv_pmos w=0.25u l=2u ng=1 ad=0.0725p as=0.0725p pd=1.08u ps=1.08u

* pulse from the falling BYP edge
XMPI   BYPB   BYP    VDD    VDD    sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNI   BYPB   BYP    VSS    VSS    sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
XMND1  DL     BYP    VSS    VSS    sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
XMPD2  DL     VBP    DLS    VDD    sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMPD1  DLS    BYP    VDD    VDD    sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPD3  DLB    DL     VDD    VDD    sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMND3  DLB    DL     VSS    VSS    sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u

* BOOST = not BYP and (not DL or Y or SETP)
* Once tripped, the copy also empties a rail that a large strike has left
* far above hold, so the sensor releases within a few nanoseconds.
XMPT1  T      DLB    TM     VDD    sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPT2  TM     Y      TP     VDD    sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPT3  TP     SETP   VDD    VDD    sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNT1  T      DLB    VSS    VSS    sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
XMNT2  T      Y      VSS    VSS    sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
XMNT3  T      SETP   VSS    VSS    sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
XMPL1  BM     BYP    VDD    VDD    sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPL2  BOOST  T      BM     VDD    sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNL1  BOOST  BYP    VSS    VSS    sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
XMNL2  BOOST  T      VSS    VSS    sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
XMPL3  BOOSTB BOOST  VDD    VDD    sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNL3  BOOSTB BOOST  VSS    VSS    sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u

* ----------------------------------------------------------------------------
* Bypass
* ----------------------------------------------------------------------------
* switch, half-size dummy and clamp to VSS
XMNBY  VSSV   BYP    VSS    VSS    sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMND   VSSV   BYPB   VSSV   VSS    sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMNC   VSS    VSS    VSSV   VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u

* opening step
XCSV   BYPB   VSSV   cap_cmim w=1.3u l=1.3u
XCSG   BYPB   GF     cap_cmim w=0.8u l=0.8u
.ends bics_vss_loop
