* ============================================================================
* bics_vss.spice     ground-side rail current sensor
* ============================================================================
.subckt bics_vss VSSV BYP BYPB HOLD HOLDB SETP VBN VBP VDD VSS
X0     VSSV   BYP    BYPB   HOLD   HOLDB  SETP   VBN    VBP    VDD    VSS    G      G      bics_vss_loop
.ends bics_vss

* ----------------------------------------------------------------------------
* Sensor with the follower loop open
* ----------------------------------------------------------------------------
* GF is the follower output behind the hold switch, GM the gate of the mirror
* devices. The sensor ties them; the stability bench breaks the loop between
* them.
.subckt bics_vss_loop VSSV BYP BYPB HOLD HOLDB SETP VBN VBP VDD VSS GF GM

* ----------------------------------------------------------------------------
* Level-shifted mirror input
* ----------------------------------------------------------------------------
* Mirror image of bics_vdd. MN1 drains the rail to VSS, the replica sits
* one V_GS above the rail and sets GR. The replica shares the substrate, so
* its body effect is part of the sizing.
XMN1   VSSV   GM     VSS    VSS    sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMNR   GR     GR     VSSV   VSS    sg13_lv_nmos w=16u l=0.5u ng=4 ad=2.32p as=3.48p pd=1.16u ps=9.74u

* bleed, a quarter of a bias unit
XMBL   GR     VBP    VDD    VDD    sg13_lv_pmos w=0.5u l=8u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u

* ----------------------------------------------------------------------------
* Mirror gate hold
* ----------------------------------------------------------------------------
* As in bics_vdd, wider for the cascode's gate on GM (about 50 fF by hand
* estimate). The coupling capacitor stays on the replica side, so the rail's
* fall at the bypass close does not reach a held gate.
XMHN   GR     HOLDB  GF     VSS    sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMHP   GR     HOLD   GF     VDD    sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

* ----------------------------------------------------------------------------
* Mirror onto X and trip inverter
* ----------------------------------------------------------------------------
* four copies of MN1, side by side in one device
XMN2   D2     GM     VSS    VSS    sg13_lv_nmos w=4u l=0.5u ng=4 ad=0.58p as=0.87p pd=4.58u ps=6.87u

* cascode on the mirror gate holds D2 a few tens of mV below the rail,
* where MN1's drain sits, and follows the rail up during a strike. A
* bias-gated cascode starves the copies at slow_cold, where VBN is barely
* above the threshold.
XMNK   X      GM     D2     VSS    sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.16p as=1.74p pd=9.16u ps=13.74u

* source, one and a half units: trips at 1.5 times the bleed in MN1
XMP3   X      VBP    VDD    VDD    sg13_lv_pmos w=0.75u l=2u ng=1 ad=0.2175p as=0.2175p pd=2.08u ps=2.08u

* current-source-load inverter, SETP active high, one unit of load
XMP4   SETP   X      VDD    VDD    sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMN5   SETP   VBN    VSS    VSS    sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u

* ----------------------------------------------------------------------------
* Bypass
* ----------------------------------------------------------------------------
* switch and clamp to VSS
XMNBY  VSSV   BYP    VSS    VSS    sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMNC   VSS    VSS    VSSV   VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u

* rail coupling
* The replica's gate sees the substrate, not the rail, so GR follows a fast
* rise of VSSV through this capacitor.
XCC    VSSV   GR     cap_cmim w=5u l=5u

* opening step
XCSV   BYPB   VSSV   cap_cmim w=2u l=2u
XCSG   BYPB   GR     cap_cmim w=0.8u l=0.8u
.ends bics_vss_loop
