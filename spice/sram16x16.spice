* ============================================================================
* sram16x16.spice     16-word by 16-bit macro with rail sensors
* ============================================================================
.subckt sram16x16 CLK RSTN CEN WEN A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9
+ D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14
+ Q15 PD READY ERR0 ERR1 ERR2 ERR3 ERR4 ERR5 ERR6 ERR7 ERR8 ERR9 ERR10 ERR11
+ ERR12 ERR13 ERR14 ERR15 ECLR0 ECLR1 ECLR2 ECLR3 ECLR4 ECLR5 ECLR6 ECLR7
+ ECLR8 ECLR9 ECLR10 ECLR11 ECLR12 ECLR13 ECLR14 ECLR15 VDD VSS

* ----------------------------------------------------------------------------
* Clock entry
* ----------------------------------------------------------------------------
* PD changes only while CLK is high, so the OR gate never makes a runt pulse
XCLKGATE CLKG CLK PD VDD VSS sg13g2_or2_2
XCLKBUF  CLKI CLKG VDD VSS   sg13g2_buf_8

* ----------------------------------------------------------------------------
* Input registers
* ----------------------------------------------------------------------------
XRA0   CLKI A0   AQ0   VDD VSS inreg
XRA1   CLKI A1   AQ1   VDD VSS inreg
XRA2   CLKI A2   AQ2   VDD VSS inreg
XRA3   CLKI A3   AQ3   VDD VSS inreg
XRD0   CLKI D0   DQ0   VDD VSS inreg
XRD1   CLKI D1   DQ1   VDD VSS inreg
XRD2   CLKI D2   DQ2   VDD VSS inreg
XRD3   CLKI D3   DQ3   VDD VSS inreg
XRD4   CLKI D4   DQ4   VDD VSS inreg
XRD5   CLKI D5   DQ5   VDD VSS inreg
XRD6   CLKI D6   DQ6   VDD VSS inreg
XRD7   CLKI D7   DQ7   VDD VSS inreg
XRD8   CLKI D8   DQ8   VDD VSS inreg
XRD9   CLKI D9   DQ9   VDD VSS inreg
XRD10  CLKI D10  DQ10  VDD VSS inreg
XRD11  CLKI D11  DQ11  VDD VSS inreg
XRD12  CLKI D12  DQ12  VDD VSS inreg
XRD13  CLKI D13  DQ13  VDD VSS inreg
XRD14  CLKI D14  DQ14  VDD VSS inreg
XRD15  CLKI D15  DQ15  VDD VSS inreg
XRCEN  CLKI CEN  CENQ  VDD VSS inreg
XRWEN  CLKI WEN  WENQ  VDD VSS inreg

* access only once READY
* READY is held through CLK high, so that the edge which raises it starts no
* access while CE would come late.
XREADYLAT READYL READY CLKI VDD VDD VSS sg13g2_dllrq_1
XCEGATE   CE CENQ READYL VDD VSS       sg13g2_nor2b_1
XWEINV  WE WENQ VDD VSS       sg13g2_inv_1

* ----------------------------------------------------------------------------
* Timing and row decoder
* ----------------------------------------------------------------------------
* PD reaches the sequencer through the timing block's power-down delay
XTIMING CLKI CE WE PD BYPS BYP PCHB WLEN SAE WEP HOLD BYPR PDL VDD VSS timing
XROWDEC AQ0 AQ1 AQ2 AQ3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11
+ WL12 WL13 WL14 WL15 VDD VSS rowdec

* ----------------------------------------------------------------------------
* Sequencer and sensor controls
* ----------------------------------------------------------------------------
* the bench supplies the sequencer: d_cosim wrapper or synthesised kit cells
XSEQ CLKI RSTN CEN PDL FLAG0 FLAG1 FLAG2 FLAG3 FLAG4 FLAG5 FLAG6 FLAG7 FLAG8
+ FLAG9 FLAG10 FLAG11 FLAG12 FLAG13 FLAG14 FLAG15 ECLR0 ECLR1 ECLR2 ECLR3
+ ECLR4 ECLR5 ECLR6 ECLR7 ECLR8 ECLR9 ECLR10 ECLR11 ECLR12 ECLR13 ECLR14
+ ECLR15 BYPS ARMS PDREF READY CLR0 CLR1 CLR2 CLR3 CLR4 CLR5 CLR6 CLR7 CLR8
+ CLR9 CLR10 CLR11 CLR12 CLR13 CLR14 CLR15 ERR0 ERR1 ERR2 ERR3 ERR4 ERR5 ERR6
+ ERR7 ERR8 ERR9 ERR10 ERR11 ERR12 ERR13 ERR14 ERR15 VDD VSS sequencer

* bypass and arm fan out to 16 columns
XBYPBUF  BYP  BYPR VDD VSS sg13g2_buf_8
XARMBUF  ARM  ARMS VDD VSS sg13g2_buf_4

* ----------------------------------------------------------------------------
* Reference
* ----------------------------------------------------------------------------
XREF PDREF VBN VBP VDD VSS reference

* ----------------------------------------------------------------------------
* Columns
* ----------------------------------------------------------------------------
XCOL0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB SAE WEP DQ0 Q0 BYP HOLD ARM CLR0 FLAG0 VBN VBP VDD VSS column
XCOL1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB SAE WEP DQ1 Q1 BYP HOLD ARM CLR1 FLAG1 VBN VBP VDD VSS column
XCOL2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB SAE WEP DQ2 Q2 BYP HOLD ARM CLR2 FLAG2 VBN VBP VDD VSS column
XCOL3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB SAE WEP DQ3 Q3 BYP HOLD ARM CLR3 FLAG3 VBN VBP VDD VSS column
XCOL4 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB SAE WEP DQ4 Q4 BYP HOLD ARM CLR4 FLAG4 VBN VBP VDD VSS column
XCOL5 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB SAE WEP DQ5 Q5 BYP HOLD ARM CLR5 FLAG5 VBN VBP VDD VSS column
XCOL6 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB SAE WEP DQ6 Q6 BYP HOLD ARM CLR6 FLAG6 VBN VBP VDD VSS column
XCOL7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB SAE WEP DQ7 Q7 BYP HOLD ARM CLR7 FLAG7 VBN VBP VDD VSS column
XCOL8 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB SAE WEP DQ8 Q8 BYP HOLD ARM CLR8 FLAG8 VBN VBP VDD VSS column
XCOL9 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB SAE WEP DQ9 Q9 BYP HOLD ARM CLR9 FLAG9 VBN VBP VDD VSS column
XCOL10 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB SAE WEP DQ10 Q10 BYP HOLD ARM CLR10 FLAG10 VBN VBP VDD VSS column
XCOL11 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB SAE WEP DQ11 Q11 BYP HOLD ARM CLR11 FLAG11 VBN VBP VDD VSS column
XCOL12 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB SAE WEP DQ12 Q12 BYP HOLD ARM CLR12 FLAG12 VBN VBP VDD VSS column
XCOL13 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB SAE WEP DQ13 Q13 BYP HOLD ARM CLR13 FLAG13 VBN VBP VDD VSS column
XCOL14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB SAE WEP DQ14 Q14 BYP HOLD ARM CLR14 FLAG14 VBN VBP VDD VSS column
XCOL15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB SAE WEP DQ15 Q15 BYP HOLD ARM CLR15 FLAG15 VBN VBP VDD VSS column

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
* est. wire: control lines across 16 columns of about 3 um, 0.2 fF/um
CWPCHB   PCHB   VSS 10f
CWSAE    SAE    VSS 10f
CWWEP    WEP    VSS 10f
CWBYP    BYP    VSS 10f
CWHOLD   HOLD   VSS 10f
CWARM    ARM    VSS 10f
CWVBN    VBN    VSS 10f
CWVBP    VBP    VSS 10f
* est. wire: wordlines across 16 columns
CWWL0    WL0    VSS 10f
CWWL1    WL1    VSS 10f
CWWL2    WL2    VSS 10f
CWWL3    WL3    VSS 10f
CWWL4    WL4    VSS 10f
CWWL5    WL5    VSS 10f
CWWL6    WL6    VSS 10f
CWWL7    WL7    VSS 10f
CWWL8    WL8    VSS 10f
CWWL9    WL9    VSS 10f
CWWL10   WL10   VSS 10f
CWWL11   WL11   VSS 10f
CWWL12   WL12   VSS 10f
CWWL13   WL13   VSS 10f
CWWL14   WL14   VSS 10f
CWWL15   WL15   VSS 10f
.ends sram16x16
