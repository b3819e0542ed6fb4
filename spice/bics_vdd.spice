* ============================================================================
* bics_vdd.spice     supply-side rail current sensor
* ============================================================================
.subckt bics_vdd VDDV BYP BYPB HOLD HOLDB SETN VBN VBP VDD VSS
X0     VDDV   BYP    BYPB   HOLD   HOLDB  SETN   VBN    VBP    VDD    VSS    G      G      bics_vdd_loop
.ends bics_vdd

* ----------------------------------------------------------------------------
* Sensor with the follower loop open
* ----------------------------------------------------------------------------
* GF is the follower output behind the hold switch, GM the gate of the mirror
* devices. The sensor ties them; the stability bench breaks the loop between
* them.
.subckt bics_vdd_loop VDDV BYP BYPB HOLD HOLDB SETN VBN VBP VDD VSS GF GM

* ----------------------------------------------------------------------------
* Level-shifted mirror input
* ----------------------------------------------------------------------------
* MP1 feeds the rail. The replica, in its own well on VDDV, carries the
* bleed at 1/16 of MP1's current density and sits one V_SG below the rail,
* so the rail holds n Vt ln(16) below VDD. Its gate capacitance to the rail
* makes GR follow a fast dip.
XMP1   VDDV   GM     VDD    VDD    sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMPR   GR     GR     VDDV   VDDV   sg13_lv_pmos w=16u l=0.5u ng=4 ad=2.32p as=3.48p pd=1.16u ps=9.74u

* bleed, a quarter of a bias unit
XMBL   GR     VBN    VSS    VSS    sg13_lv_nmos w=0.5u l=8u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u

* ----------------------------------------------------------------------------
* Mirror gate hold
* ----------------------------------------------------------------------------
* HOLD opens the switch before the bypass moves, so a detection under way at
* an access edge or PD entry runs on with the mirror gate where the strike
* left it. The n and p halves have equal widths, so their charge kicks
* oppose.
* R_on is about 2 kOhm at slow_cold by hand estimate, against about 20 fF
* of mirror gate.
XMHN   GR     HOLDB  GF     VSS    sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMHP   GR     HOLD   GF     VDD    sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

* ----------------------------------------------------------------------------
* Mirror onto X and trip inverter
* ----------------------------------------------------------------------------
* four copies of MP1, side by side in one device
XMP2   D2     GM     VDD    VDD    sg13_lv_pmos w=4u l=0.5u ng=4 ad=0.58p as=0.87p pd=4.58u ps=6.87u

* cascode from VBP keeps the copies' drain capacitance off X
* Their drain voltage is set by VBP, not by MP1's drain, so the mirror
* ratio is not matched to MP1's drain voltage.
XMPK   X      VBP    D2     VDD    sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u

* sink, one and a half units: trips at 1.5 times the bleed in MP1
XMN3   X      VBN    VSS    VSS    sg13_lv_nmos w=0.75u l=2u ng=1 ad=0.2175p as=0.2175p pd=2.08u ps=2.08u

* current-source-load inverter, one unit of load for a fast release
* MN4 is short and wide, so SETN falls once X passes a threshold, and X
* need not swing near the rail at slow_cold.
XMN4   SETN   X      VSS    VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMP5   SETN   VBP    VDD    VDD    sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u

* ----------------------------------------------------------------------------
* Bypass
* ----------------------------------------------------------------------------
* switch and clamp to VDD
XMPB   VDDV   BYPB   VDD    VDD    sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMPC   VDD    VDD    VDDV   VDD    sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u

* opening step
* BYP falls as the bypass opens and takes part of the hold drop off the
* rail and its gate at once; it also cancels the switch's own gate kick.
XCSV   BYP    VDDV   cap_cmim w=2u l=2u
XCSG   BYP    GR     cap_cmim w=0.8u l=0.8u
.ends bics_vdd_loop
