* ============================================================================
* rowdec.spice     2+2 predecoded row decoder and wordline drivers
* ============================================================================
.subckt rowdec A0 A1 A2 A3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7
+ WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* ----------------------------------------------------------------------------
* Address complements
* ----------------------------------------------------------------------------
XMPA0       A0B    A0     VDD    VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u
XMNA0       A0B    A0     VSS    VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.058p as=0.058p pd=0.98u ps=0.98u
XMPA1       A1B    A1     VDD    VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u
XMNA1       A1B    A1     VSS    VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.058p as=0.058p pd=0.98u ps=0.98u
XMPA2       A2B    A2     VDD    VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u
XMNA2       A2B    A2     VSS    VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.058p as=0.058p pd=0.98u ps=0.98u
XMPA3       A3B    A3     VDD    VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u
XMNA3       A3B    A3     VSS    VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.058p as=0.058p pd=0.98u ps=0.98u

* ----------------------------------------------------------------------------
* Predecode
* ----------------------------------------------------------------------------
* Each line is a NAND2 and an inverter sized for four NAND3 inputs and the
* wire down the decoder.
* low pair
XMPPL0A     PL0N   A0B    VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPPL0B     PL0N   A1B    VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNPL0A     PL0N   A0B    PL0S   VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u
XMNPL0B     PL0S   A1B    VSS    VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u
XMPPL0      PL0    PL0N   VDD    VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.232p as=0.232p pd=2.18u ps=2.18u
XMNPL0      PL0    PL0N   VSS    VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u
XMPPL1A     PL1N   A0     VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPPL1B     PL1N   A1B    VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNPL1A     PL1N   A0     PL1S   VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u
XMNPL1B     PL1S   A1B    VSS    VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u
XMPPL1      PL1    PL1N   VDD    VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.232p as=0.232p pd=2.18u ps=2.18u
XMNPL1      PL1    PL1N   VSS    VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u
XMPPL2A     PL2N   A0B    VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPPL2B     PL2N   A1     VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNPL2A     PL2N   A0B    PL2S   VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u
XMNPL2B     PL2S   A1     VSS    VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u
XMPPL2      PL2    PL2N   VDD    VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.232p as=0.232p pd=2.18u ps=2.18u
XMNPL2      PL2    PL2N   VSS    VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u
XMPPL3A     PL3N   A0     VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPPL3B     PL3N   A1     VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNPL3A     PL3N   A0     PL3S   VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u
XMNPL3B     PL3S   A1     VSS    VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u
XMPPL3      PL3    PL3N   VDD    VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.232p as=0.232p pd=2.18u ps=2.18u
XMNPL3      PL3    PL3N   VSS    VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u

* high pair
XMPPH0A     PH0N   A2B    VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPPH0B     PH0N   A3B    VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNPH0A     PH0N   A2B    PH0S   VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u
XMNPH0B     PH0S   A3B    VSS    VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u
XMPPH0      PH0    PH0N   VDD    VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.232p as=0.232p pd=2.18u ps=2.18u
XMNPH0      PH0    PH0N   VSS    VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u
XMPPH1A     PH1N   A2     VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPPH1B     PH1N   A3B    VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNPH1A     PH1N   A2     PH1S   VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u
XMNPH1B     PH1S   A3B    VSS    VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u
XMPPH1      PH1    PH1N   VDD    VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.232p as=0.232p pd=2.18u ps=2.18u
XMNPH1      PH1    PH1N   VSS    VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u
XMPPH2A     PH2N   A2B    VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPPH2B     PH2N   A3     VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNPH2A     PH2N   A2B    PH2S   VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u
XMNPH2B     PH2S   A3     VSS    VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u
XMPPH2      PH2    PH2N   VDD    VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.232p as=0.232p pd=2.18u ps=2.18u
XMNPH2      PH2    PH2N   VSS    VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u
XMPPH3A     PH3N   A2     VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPPH3B     PH3N   A3     VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNPH3A     PH3N   A2     PH3S   VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u
XMNPH3B     PH3S   A3     VSS    VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u
XMPPH3      PH3    PH3N   VDD    VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.232p as=0.232p pd=2.18u ps=2.18u
XMNPH3      PH3    PH3N   VSS    VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u

* ----------------------------------------------------------------------------
* Wordline drivers
* ----------------------------------------------------------------------------
XW0   WLEN PL0 PH0 WL0   VDD VSS wldriver
XW1   WLEN PL1 PH0 WL1   VDD VSS wldriver
XW2   WLEN PL2 PH0 WL2   VDD VSS wldriver
XW3   WLEN PL3 PH0 WL3   VDD VSS wldriver
XW4   WLEN PL0 PH1 WL4   VDD VSS wldriver
XW5   WLEN PL1 PH1 WL5   VDD VSS wldriver
XW6   WLEN PL2 PH1 WL6   VDD VSS wldriver
XW7   WLEN PL3 PH1 WL7   VDD VSS wldriver
XW8   WLEN PL0 PH2 WL8   VDD VSS wldriver
XW9   WLEN PL1 PH2 WL9   VDD VSS wldriver
XW10  WLEN PL2 PH2 WL10  VDD VSS wldriver
XW11  WLEN PL3 PH2 WL11  VDD VSS wldriver
XW12  WLEN PL0 PH3 WL12  VDD VSS wldriver
XW13  WLEN PL1 PH3 WL13  VDD VSS wldriver
XW14  WLEN PL2 PH3 WL14  VDD VSS wldriver
XW15  WLEN PL3 PH3 WL15  VDD VSS wldriver
.ends rowdec
