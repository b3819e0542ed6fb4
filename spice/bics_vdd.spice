* ============================================================================
* bics_vdd.spice     supply-side rail current sensor
* ============================================================================
.subckt bics_vdd VDDV BYPB SETN VBN VBP VDD VSS
X0     VDDV   BYPB   SETN   VBN    VBP    VDD    VSS    G      G      bics_vdd_loop
.ends bics_vdd

* ----------------------------------------------------------------------------
* Sensor with the follower loop open
* ----------------------------------------------------------------------------
* GF is the follower output, GM the gate of the mirror input devices.
* The sensor ties them; the stability bench breaks the loop between them.
.subckt bics_vdd_loop VDDV BYPB SETN VBN VBP VDD VSS GF GM

* ----------------------------------------------------------------------------
* Level-shifted mirror input
* ----------------------------------------------------------------------------
* MP1 feeds the rail. The replica, in its own well on VDDV, sits one V_SG
* below the rail and drives the mirror gate, so the rail settles at the
* V_SG difference of the two current densities below VDD.
XR1    VDD    S1     VSS    rppd w=0.5u l=19u b=0
XMP1   VDDV   GM     S1     VDD    sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

* replica follower
* The resistor equals MP1's so that the hold point does not move with the
* bleed current, which the settle copies below scale up.
XRR    VDDV   SR     VSS    rppd w=0.5u l=19u b=0
XMPR   GF     GF     SR     VDDV   sg13_lv_pmos w=16u l=0.5u ng=4 ad=2.32p as=3.48p pd=1.16u ps=9.74u

* bleed, a quarter of a bias unit
XMNB0  GF     VBN    MNB1   VSS    sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMNB1  MNB1   VBN    MNB2   VSS    sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMNB2  MNB2   VBN    MNB3   VSS    sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMNB3  MNB3   VBN    VSS    VSS    sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u

* ----------------------------------------------------------------------------
* Mirror onto X and trip inverter
* ----------------------------------------------------------------------------
* four copies of MP1
XR20   VDD    S20    VSS    rppd w=0.5u l=19u b=0
XMP20  D2     GM     S20    VDD    sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XR21   VDD    S21    VSS    rppd w=0.5u l=19u b=0
XMP21  D2     GM     S21    VDD    sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XR22   VDD    S22    VSS    rppd w=0.5u l=19u b=0
XMP22  D2     GM     S22    VDD    sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XR23   VDD    S23    VSS    rppd w=0.5u l=19u b=0
XMP23  D2     GM     S23    VDD    sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

* cascode keeps the mirror's drain capacitance off X
XMPK   X      VSS    D2     VDD    sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u

* sink, one and a half units
XMN30  X      VBN    VSS    VSS    sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMN3S0 X      VBN    MN3S1  VSS    sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMN3S1 MN3S1  VBN    VSS    VSS    sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u

* current-source-load inverter
XMN4   SETN   X      VSS    VSS    sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
XMP5   SETN   VBP    VDD    VDD    sg13_lv_pmos w=0.25u l=2u ng=1 ad=0.0725p as=0.0725p pd=1.08u ps=1.08u

* ----------------------------------------------------------------------------
* Settle pulse and no-trip clamp
* ----------------------------------------------------------------------------
* Y falls when MP1 carries less than half the bleed, that is when the rail
* sits well above its hold point. Y is held high while the bypass is closed.
XRY    VDD    SY     VSS    rppd w=0.5u l=19u b=0
XMPY   Y      GM     SY     VDD    sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMNY   Y      VBN    VSS    VSS    sg13_lv_nmos w=0.15u l=4u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
XMPYR  Y      BYPB   VDD    VDD    sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u

* scaled input copy, on for the pulse or while Y is low
* The copy keeps the current densities of MP1 and the replica, so it speeds
* the loop up without moving the hold point.
XMSB1  SB1    BOOSTB VDD    VDD    sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMP1B  VDDV   GM     SB1    VDD    sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMPRB  DRB    GF     VDDV   VDDV   sg13_lv_pmos w=14u l=0.5u ng=4 ad=2.03p as=3.045p pd=1.16u ps=8.74u
XMSB2  GF     BOOSTB DRB    VDDV   sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMSB3  GF     BOOST  DNB    VSS    sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNGB  DNB    VBN    VSS    VSS    sg13_lv_nmos w=0.25u l=2u ng=1 ad=0.0725p as=0.0725p pd=1.08u ps=1.08u

* pulse from the rising BYPB edge, about 0.8 ns
XMPI   BYP    BYPB   VDD    VDD    sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNI   BYP    BYPB   VSS    VSS    sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
XMPD1  DL     BYPB   VDD    VDD    sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
XMND2  DL     VBN    DLS    VSS    sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMND1  DLS    BYPB   VSS    VSS    sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
XMPD2  DLB    DL     VDD    VDD    sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMND3  DLB    DL     VSS    VSS    sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u

* BOOST = BYPB and (DL or not Y or not SETN)
* Once tripped, the copy also refills a rail that a large strike has left
* far below hold, so the sensor releases within a few nanoseconds.
XMPT1  T      DLB    VDD    VDD    sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPT2  T      Y      VDD    VDD    sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPT3  T      SETN   VDD    VDD    sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNT1  T      DLB    TM     VSS    sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNT2  TM     Y      TN     VSS    sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNT3  TN     SETN   VSS    VSS    sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPL1  BOOSTB BYPB   VDD    VDD    sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPL2  BOOSTB T      VDD    VDD    sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNL1  BOOSTB BYPB   BM     VSS    sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNL2  BM     T      VSS    VSS    sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPL3  BOOST  BOOSTB VDD    VDD    sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNL3  BOOST  BOOSTB VSS    VSS    sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u

* ----------------------------------------------------------------------------
* Bypass
* ----------------------------------------------------------------------------
* switch, half-size dummy and clamp to VDD
XMPB   VDDV   BYPB   VDD    VDD    sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMPD   VDDV   BYP    VDDV   VDD    sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMPC   VDD    VDD    VDDV   VDD    sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u

* opening step
* BYP falls as the bypass opens and takes about 60 % of the hold drop off
* the rail and its gate at once. The copies settle the rest.
XCSV   BYP    VDDV   cap_cmim w=1.3u l=1.3u
XCSG   BYP    GF     cap_cmim w=0.8u l=0.8u
.ends bics_vdd_loop
