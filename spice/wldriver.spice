* ============================================================================
* wldriver.spice     NAND3 and inverter for one wordline
* ============================================================================
.subckt wldriver WLEN PL PH WL VDD VSS

* WLEN arrives last, so its device sits next to the output of the NAND3.
XMPA   WN     WLEN   VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPB   WN     PL     VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPC   WN     PH     VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNA   WN     WLEN   S1     VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMNB   S1     PL     S2     VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMNC   S2     PH     VSS    VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u

* drives 32 access gates and the wordline wire, about 27 fF
XMPW   WL     WN     VDD    VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u
XMNW   WL     WN     VSS    VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
.ends wldriver
