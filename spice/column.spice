* ============================================================================
* column.spice     one column: cells, periphery, sensors, flag
* ============================================================================
.subckt column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13
+ WL14 WL15 PCHB SAE WEP D Q BYP HOLD ARM CLR FLAG VBN VBP VDD VSS

* ----------------------------------------------------------------------------
* Bit cells
* ----------------------------------------------------------------------------
XC0  BL BLB WL0  VDDV VSSV VDD VSS bitcell
XC1  BL BLB WL1  VDDV VSSV VDD VSS bitcell
XC2  BL BLB WL2  VDDV VSSV VDD VSS bitcell
XC3  BL BLB WL3  VDDV VSSV VDD VSS bitcell
XC4  BL BLB WL4  VDDV VSSV VDD VSS bitcell
XC5  BL BLB WL5  VDDV VSSV VDD VSS bitcell
XC6  BL BLB WL6  VDDV VSSV VDD VSS bitcell
XC7  BL BLB WL7  VDDV VSSV VDD VSS bitcell
XC8  BL BLB WL8  VDDV VSSV VDD VSS bitcell
XC9  BL BLB WL9  VDDV VSSV VDD VSS bitcell
XC10 BL BLB WL10 VDDV VSSV VDD VSS bitcell
XC11 BL BLB WL11 VDDV VSSV VDD VSS bitcell
XC12 BL BLB WL12 VDDV VSSV VDD VSS bitcell
XC13 BL BLB WL13 VDDV VSSV VDD VSS bitcell
XC14 BL BLB WL14 VDDV VSSV VDD VSS bitcell
XC15 BL BLB WL15 VDDV VSSV VDD VSS bitcell

* ----------------------------------------------------------------------------
* Bitline periphery
* ----------------------------------------------------------------------------
XPRE   PCHB BL BLB VDD           precharge
XWRITE WEP D BL BLB VDD VSS      wdriver
XSENSE BL BLB SAE Q VDD VSS      senseamp

* ----------------------------------------------------------------------------
* Rail sensors and flag
* ----------------------------------------------------------------------------
XSVDD  VDDV BYPC BYPBC HOLD HOLDB SETN VBN VBP VDD VSS  bics_vdd
XSVSS  VSSV BYPC BYPBC HOLD HOLDB SETP VBN VBP VDD VSS  bics_vss

* hold complement for the n halves of both hold switches
XMPHI  HOLDB HOLD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMNHI  HOLDB HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XFLAG  SETN SETP ARM CLR FLAG VDD VSS  flaglatch

* ----------------------------------------------------------------------------
* Column bypass: BYPC = BYP + FLAG.FDB
* ----------------------------------------------------------------------------
* A large strike drives its node past the rail and pumps the other virtual
* rail beyond its supply, where it stays for tens of ns and absorbs the next
* flip. A rising FLAG therefore closes this column's bypass for about 3 ns,
* which puts both rails back on their supplies, and the usual opening step
* follows. A flip in that window finds the flag already set.
XMPF   FDB   FLAG  VDD   VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMNF   FDB   FLAG  VSS   VSS sg13_lv_nmos w=0.15u l=4u ng=1 ad=0.044p as=0.044p pd=0.88u ps=0.88u
XCF    FDB   VSS   cap_cmim w=3u l=3u
XMPA1  BPA   FLAG  VDD   VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.290p as=0.290p pd=2.58u ps=2.58u
XMPA2  BPA   FDB   VDD   VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.290p as=0.290p pd=2.58u ps=2.58u
XMPA3  BYPBC BYP   BPA   VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.290p as=0.290p pd=2.58u ps=2.58u
XMNA1  BYPBC FLAG  BNA   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMNA2  BNA   FDB   VSS   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMNA3  BYPBC BYP   VSS   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMPBI  BYPC  BYPBC VDD   VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u
XMNBI  BYPC  BYPBC VSS   VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
* est. wire: 16 cells at 1.5 um pitch on Metal2, 0.2 fF/um
CBL   BL   VSS 5f
CBLB  BLB  VSS 5f
* est. wire: rail straps along the column and into the sensors
CVDDV VDDV VSS 8f
CVSSV VSSV VSS 8f
* est. well: the replica n-well of bics_vdd sits on VDDV
CVDDW VDDV VSS 6f
* est. wire: sensor outputs to the flag latch
CSETN SETN VSS 2f
CSETP SETP VSS 2f
.ends column
