* ============================================================================
* column.spice     one column: cells, periphery, sensors, flag
* ============================================================================
.subckt column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13
+ WL14 WL15 PCHB SAE WEP D Q BYP BYPB HOLD ARM CLR FLAG VBN VBP VDD VSS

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
XSVDD  VDDV BYP BYPB HOLD HOLDB SETN VBN VBP VDD VSS  bics_vdd
XSVSS  VSSV BYP BYPB HOLD HOLDB SETP VBN VBP VDD VSS  bics_vss

* hold complement for the n halves of both hold switches
XMPHI  HOLDB HOLD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMNHI  HOLDB HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XFLAG  SETN SETP ARM CLR FLAG VDD VSS  flaglatch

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
