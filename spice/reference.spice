* ============================================================================
* reference.spice     beta-multiplier bias reference with start-up
* ============================================================================
.subckt reference PDREF VBN VBP VDD VSS

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------
* MN2 is four copies of MN1 with rppd degeneration, MP3 and MP4 mirror
* one to one. Core current is about 1.5 uA at typical.
XMN1   VN     VN     VSS    VSS    sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMN20  VP     VN     SR     VSS    sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMN21  VP     VN     SR     VSS    sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMN22  VP     VN     SR     VSS    sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMN23  VP     VN     SR     VSS    sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XR     SR     VSS    VSS    rppd w=0.5u l=70u b=0
XMP3   VN     VP     VDD    VDD    sg13_lv_pmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMP4   VP     VP     VDD    VDD    sg13_lv_pmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

* ----------------------------------------------------------------------------
* Bias outputs
* ----------------------------------------------------------------------------
* Each net hangs on six bias units of its own type, so that a unit in a
* sensor carries the core current. About 9 uA per branch at typical.
XMPO   VBN    VP     VDD    VDD    sg13_lv_pmos w=6u l=1u ng=2 ad=0.87p as=1.74p pd=0.58u ps=7.16u
XMND0  VBN    VBN    VSS    VSS    sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMND1  VBN    VBN    VSS    VSS    sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMND2  VBN    VBN    VSS    VSS    sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMND3  VBN    VBN    VSS    VSS    sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMND4  VBN    VBN    VSS    VSS    sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMND5  VBN    VBN    VSS    VSS    sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMNO0  VBP    VBN    VSS    VSS    sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMNO1  VBP    VBN    VSS    VSS    sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMNO2  VBP    VBN    VSS    VSS    sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMNO3  VBP    VBN    VSS    VSS    sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMNO4  VBP    VBN    VSS    VSS    sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMNO5  VBP    VBN    VSS    VSS    sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMPD0  VBP    VBP    VDD    VDD    sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMPD1  VBP    VBP    VDD    VDD    sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMPD2  VBP    VBP    VDD    VDD    sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMPD3  VBP    VBP    VDD    VDD    sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMPD4  VBP    VBP    VDD    VDD    sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMPD5  VBP    VBP    VDD    VDD    sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* STN follows the core current. While the core is off ST is high and MNS2
* pulls VP towards VN. PDREF holds ST low, and the sink of STN is off in
* power-down, so the branch draws nothing there.
XMPI   PDB    PDREF  VDD    VDD    sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNI   PDB    PDREF  VSS    VSS    sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
XMPS0  STN    VP     VDD    VDD    sg13_lv_pmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMNS0  STN    PDB    VSS    VSS    sg13_lv_nmos w=0.15u l=20u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
XMPS1  SM     PDREF  VDD    VDD    sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPS2  ST     STN    SM     VDD    sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNS1  ST     STN    VSS    VSS    sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
XMNS3  ST     PDREF  VSS    VSS    sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
XMNS2  VP     ST     VN     VSS    sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u

* ----------------------------------------------------------------------------
* Output boosters
* ----------------------------------------------------------------------------
* A bias net is pushed while its own unit carries less than about 70 % of
* the core current, which brings 1 pF nets up in tens of nanoseconds.
XMPZN  ZN     VP     VDD    VDD    sg13_lv_pmos w=0.7u l=1u ng=1 ad=0.203p as=0.203p pd=1.98u ps=1.98u
XMNZN  ZN     VBN    VSS    VSS    sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMPZ1  ZNB    ZN     VDD    VDD    sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNZ1  ZNB    ZN     VSS    VSS    sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
XMPKG  KN     PDREF  VDD    VDD    sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMPKN  VBN    ZNB    KN     VDD    sg13_lv_pmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMNZP  ZP     VN     VSS    VSS    sg13_lv_nmos w=2.4u l=0.5u ng=1 ad=0.696p as=0.696p pd=5.38u ps=5.38u
XMPZP  ZP     VBP    VDD    VDD    sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMPZ2  ZPB    ZP     VDD    VDD    sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNZ2  ZPB    ZP     VSS    VSS    sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
XMNKP  VBP    ZPB    KP     VSS    sg13_lv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMNKG  KP     PDB    VSS    VSS    sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

* ----------------------------------------------------------------------------
* Power-down clamps
* ----------------------------------------------------------------------------
XMNP0  VN     PDREF  VSS    VSS    sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNP1  VBN    PDREF  VSS    VSS    sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMPP0  VP     PDB    VDD    VDD    sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPP1  VBP    PDB    VDD    VDD    sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
.ends reference
