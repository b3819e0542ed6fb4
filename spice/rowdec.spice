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
* WLEN arrives last, so its device sits next to the output of each NAND3.
* The inverter drives 32 access gates and the wordline wire, about 27 fF.
* row 0
XMPW0A      W0N    WLEN   VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPW0B      W0N    PL0    VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPW0C      W0N    PH0    VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNW0A      W0N    WLEN   W0S1   VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMNW0B      W0S1   PL0    W0S2   VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMNW0C      W0S2   PH0    VSS    VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMPW0       WL0    W0N    VDD    VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u
XMNW0       WL0    W0N    VSS    VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u

* row 1
XMPW1A      W1N    WLEN   VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPW1B      W1N    PL1    VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPW1C      W1N    PH0    VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNW1A      W1N    WLEN   W1S1   VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMNW1B      W1S1   PL1    W1S2   VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMNW1C      W1S2   PH0    VSS    VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMPW1       WL1    W1N    VDD    VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u
XMNW1       WL1    W1N    VSS    VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u

* row 2
XMPW2A      W2N    WLEN   VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPW2B      W2N    PL2    VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPW2C      W2N    PH0    VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNW2A      W2N    WLEN   W2S1   VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMNW2B      W2S1   PL2    W2S2   VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMNW2C      W2S2   PH0    VSS    VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMPW2       WL2    W2N    VDD    VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u
XMNW2       WL2    W2N    VSS    VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u

* row 3
XMPW3A      W3N    WLEN   VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPW3B      W3N    PL3    VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPW3C      W3N    PH0    VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNW3A      W3N    WLEN   W3S1   VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMNW3B      W3S1   PL3    W3S2   VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMNW3C      W3S2   PH0    VSS    VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMPW3       WL3    W3N    VDD    VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u
XMNW3       WL3    W3N    VSS    VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u

* row 4
XMPW4A      W4N    WLEN   VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPW4B      W4N    PL0    VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPW4C      W4N    PH1    VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNW4A      W4N    WLEN   W4S1   VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMNW4B      W4S1   PL0    W4S2   VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMNW4C      W4S2   PH1    VSS    VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMPW4       WL4    W4N    VDD    VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u
XMNW4       WL4    W4N    VSS    VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u

* row 5
XMPW5A      W5N    WLEN   VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPW5B      W5N    PL1    VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPW5C      W5N    PH1    VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNW5A      W5N    WLEN   W5S1   VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMNW5B      W5S1   PL1    W5S2   VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMNW5C      W5S2   PH1    VSS    VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMPW5       WL5    W5N    VDD    VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u
XMNW5       WL5    W5N    VSS    VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u

* row 6
XMPW6A      W6N    WLEN   VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPW6B      W6N    PL2    VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPW6C      W6N    PH1    VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNW6A      W6N    WLEN   W6S1   VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMNW6B      W6S1   PL2    W6S2   VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMNW6C      W6S2   PH1    VSS    VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMPW6       WL6    W6N    VDD    VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u
XMNW6       WL6    W6N    VSS    VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u

* row 7
XMPW7A      W7N    WLEN   VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPW7B      W7N    PL3    VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPW7C      W7N    PH1    VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNW7A      W7N    WLEN   W7S1   VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMNW7B      W7S1   PL3    W7S2   VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMNW7C      W7S2   PH1    VSS    VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMPW7       WL7    W7N    VDD    VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u
XMNW7       WL7    W7N    VSS    VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u

* row 8
XMPW8A      W8N    WLEN   VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPW8B      W8N    PL0    VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPW8C      W8N    PH2    VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNW8A      W8N    WLEN   W8S1   VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMNW8B      W8S1   PL0    W8S2   VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMNW8C      W8S2   PH2    VSS    VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMPW8       WL8    W8N    VDD    VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u
XMNW8       WL8    W8N    VSS    VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u

* row 9
XMPW9A      W9N    WLEN   VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPW9B      W9N    PL1    VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPW9C      W9N    PH2    VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNW9A      W9N    WLEN   W9S1   VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMNW9B      W9S1   PL1    W9S2   VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMNW9C      W9S2   PH2    VSS    VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMPW9       WL9    W9N    VDD    VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u
XMNW9       WL9    W9N    VSS    VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u

* row 10
XMPW10A     W10N   WLEN   VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPW10B     W10N   PL2    VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPW10C     W10N   PH2    VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNW10A     W10N   WLEN   W10S1  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMNW10B     W10S1  PL2    W10S2  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMNW10C     W10S2  PH2    VSS    VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMPW10      WL10   W10N   VDD    VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u
XMNW10      WL10   W10N   VSS    VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u

* row 11
XMPW11A     W11N   WLEN   VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPW11B     W11N   PL3    VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPW11C     W11N   PH2    VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNW11A     W11N   WLEN   W11S1  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMNW11B     W11S1  PL3    W11S2  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMNW11C     W11S2  PH2    VSS    VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMPW11      WL11   W11N   VDD    VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u
XMNW11      WL11   W11N   VSS    VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u

* row 12
XMPW12A     W12N   WLEN   VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPW12B     W12N   PL0    VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPW12C     W12N   PH3    VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNW12A     W12N   WLEN   W12S1  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMNW12B     W12S1  PL0    W12S2  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMNW12C     W12S2  PH3    VSS    VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMPW12      WL12   W12N   VDD    VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u
XMNW12      WL12   W12N   VSS    VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u

* row 13
XMPW13A     W13N   WLEN   VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPW13B     W13N   PL1    VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPW13C     W13N   PH3    VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNW13A     W13N   WLEN   W13S1  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMNW13B     W13S1  PL1    W13S2  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMNW13C     W13S2  PH3    VSS    VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMPW13      WL13   W13N   VDD    VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u
XMNW13      WL13   W13N   VSS    VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u

* row 14
XMPW14A     W14N   WLEN   VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPW14B     W14N   PL2    VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPW14C     W14N   PH3    VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNW14A     W14N   WLEN   W14S1  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMNW14B     W14S1  PL2    W14S2  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMNW14C     W14S2  PH3    VSS    VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMPW14      WL14   W14N   VDD    VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u
XMNW14      WL14   W14N   VSS    VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u

* row 15
XMPW15A     W15N   WLEN   VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPW15B     W15N   PL3    VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPW15C     W15N   PH3    VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNW15A     W15N   WLEN   W15S1  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMNW15B     W15S1  PL3    W15S2  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMNW15C     W15S2  PH3    VSS    VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMPW15      WL15   W15N   VDD    VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u
XMNW15      WL15   W15N   VSS    VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
.ends rowdec
