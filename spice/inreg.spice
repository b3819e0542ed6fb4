* ============================================================================
* inreg.spice     low-energy input flip-flop
* ============================================================================
.subckt inreg CLK D Q VDD VSS

* local clock inverter
* Minimum devices throughout the clocked path: the 22 registers share a
* 30 uW budget, and the clock load is most of it.
XMPCK       CLKB   CLK    VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNCK       CLKB   CLK    VSS    VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.043p as=0.043p pd=0.88u ps=0.88u

* master, open while CLK is low
XMNTM       M      CLKB   D      VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.043p as=0.043p pd=0.88u ps=0.88u
XMPTM       M      CLK    D      VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.043p as=0.043p pd=0.88u ps=0.88u
XMPM        MB     M      VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNM        MB     M      VSS    VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.043p as=0.043p pd=0.88u ps=0.88u
XMPFM1      FMP    MB     VDD    VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.043p as=0.043p pd=0.88u ps=0.88u
XMPFM2      M      CLKB   FMP    VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.043p as=0.043p pd=0.88u ps=0.88u
XMNFM2      M      CLK    FMN    VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.043p as=0.043p pd=0.88u ps=0.88u
XMNFM1      FMN    MB     VSS    VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.043p as=0.043p pd=0.88u ps=0.88u

* slave, open while CLK is high
XMNTS       S      CLK    MB     VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.043p as=0.043p pd=0.88u ps=0.88u
XMPTS       S      CLKB   MB     VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.043p as=0.043p pd=0.88u ps=0.88u
XMPFS1      FSP    Q      VDD    VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.043p as=0.043p pd=0.88u ps=0.88u
XMPFS2      S      CLK    FSP    VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.043p as=0.043p pd=0.88u ps=0.88u
XMNFS2      S      CLKB   FSN    VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.043p as=0.043p pd=0.88u ps=0.88u
XMNFS1      FSN    Q      VSS    VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.043p as=0.043p pd=0.88u ps=0.88u

* output
* drives the predecoder or the column data input
XMPQ        Q      S      VDD    VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMNQ        Q      S      VSS    VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
.ends inreg
