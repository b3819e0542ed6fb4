* ============================================================================
* timing.spice     access timing with replica bitline
* ============================================================================
.subckt timing CLK CE WE PD BYPS BYP PCHB WLEN SAE WEP HOLD BYPR PDL VDD VSS

* ----------------------------------------------------------------------------
* Address settle delay
* ----------------------------------------------------------------------------
* The chain holds the wordline back until the registered address has passed
* the predecoder, and is built of the same minimum-length devices so that it
* tracks that path. The same delay keeps a falling CE ahead of CLKD, so an
* idle cycle after an access cannot start a runt wordline.
XMPD1       CK1    CLK    VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMND1       CK1    CLK    VSS    VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.043p as=0.043p pd=0.88u ps=0.88u
XMPL1       VDD    CK1    VDD    VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMPD2       CK2    CK1    VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMND2       CK2    CK1    VSS    VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.043p as=0.043p pd=0.88u ps=0.88u
XMPL2       VDD    CK2    VDD    VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMPD3       CK3    CK2    VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMND3       CK3    CK2    VSS    VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.043p as=0.043p pd=0.88u ps=0.88u
XMPL3       VDD    CK3    VDD    VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMPD4       CK4    CK3    VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMND4       CK4    CK3    VSS    VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.043p as=0.043p pd=0.88u ps=0.88u
XMPL4       VDD    CK4    VDD    VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMPD5       CK5    CK4    VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMND5       CK5    CK4    VSS    VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.043p as=0.043p pd=0.88u ps=0.88u
XMPL5       VDD    CK5    VDD    VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMPD6       CK6    CK5    VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMND6       CK6    CK5    VSS    VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.043p as=0.043p pd=0.88u ps=0.88u
XMPL6       VDD    CK6    VDD    VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMPD7       CK7    CK6    VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMND7       CK7    CK6    VSS    VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.043p as=0.043p pd=0.88u ps=0.88u
XMPL7       VDD    CK7    VDD    VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMPD8       CLKD   CK7    VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMND8       CLKD   CK7    VSS    VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.043p as=0.043p pd=0.88u ps=0.88u
XMPL8       VDD    CLKD   VDD    VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u

* ----------------------------------------------------------------------------
* Input complements
* ----------------------------------------------------------------------------
XMPCEB      CEB    CE     VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNCEB      CEB    CE     VSS    VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.043p as=0.043p pd=0.88u ps=0.88u
XMPWEB      WEB    WE     VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNWEB      WEB    WE     VSS    VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.043p as=0.043p pd=0.88u ps=0.88u

* ----------------------------------------------------------------------------
* Power-down delay
* ----------------------------------------------------------------------------
* PDL follows PD's rise after 4 to 7 ns and its fall at once. The sequencer
* sees PDL, so ARM falls and PDREF rises only after a detection under way at
* PD entry has set its latch. One stage is slowed by a long nMOS, the next
* by a long pMOS, so the sf and fs corners stay near typical.
XMPP1       PN1    PD     VDD    VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMNP1       PN1    PD     VSS    VSS sg13_lv_nmos w=0.15u l=2u ng=1 ad=0.044p as=0.044p pd=0.88u ps=0.88u
XCP1        PN1    VSS    cap_cmim w=2.8u l=2.8u
XMPP2       PN2    PN1    VDD    VDD sg13_lv_pmos w=0.15u l=2u ng=1 ad=0.044p as=0.044p pd=0.88u ps=0.88u
XMNP2       PN2    PN1    VSS    VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCP2        PN2    VSS    cap_cmim w=2.8u l=2.8u
XMPP3       PDLB   PN2    VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNP3       PDLB   PN2    VSS    VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.043p as=0.043p pd=0.88u ps=0.88u
XMPP4       PDL    PDLB   VDD    VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMNP4       PDL    PDLB   VSS    VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u

* ----------------------------------------------------------------------------
* Hold pulse
* ----------------------------------------------------------------------------
* HOLD = CE.CLK.PDLB + PD.PDLB: from the registered CE to the falling clock
* edge of an access, and from PD for the power-down delay. PDLB ends an
* access window at PD entry, because CLK stays high in power-down.
XMPAC1      ACCB   CE     VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPAC2      ACCB   CLK    VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPAC3      ACCB   PDLB   VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNAC1      ACCB   CE     ACS1   VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMNAC2      ACS1   CLK    ACS2   VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMNAC3      ACS2   PDLB   VSS    VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMPPH1      PDHB   PD     VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPPH2      PDHB   PDLB   VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNPH1      PDHB   PD     PHS    VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u
XMNPH2      PHS    PDLB   VSS    VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u
XMPHO1      HOLDI  ACCB   VDD    VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMPHO2      HOLDI  PDHB   VDD    VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMNHO1      HOLDI  ACCB   HOS    VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMNHO2      HOS    PDHB   VSS    VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMPHN       HOLDN  HOLDI  VDD    VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.290p as=0.290p pd=2.58u ps=2.58u
XMNHN       HOLDN  HOLDI  VSS    VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
* 16 columns of hold switches and HOLDB inverters, about 100 fF
XMPHD       HOLD   HOLDN  VDD    VDD sg13_lv_pmos w=4.0u l=0.13u ng=1 ad=1.160p as=1.160p pd=8.58u ps=8.58u
XMNHD       HOLD   HOLDN  VSS    VSS sg13_lv_nmos w=2.0u l=0.13u ng=1 ad=0.580p as=0.580p pd=4.58u ps=4.58u

* ----------------------------------------------------------------------------
* Bypass request
* ----------------------------------------------------------------------------
* BYPR = HOLDI + PDL + BYPS. With the line buffers the bypass moves six
* stages behind HOLDI and the hold line two, so the bypass closes after the
* hold is raised and opens after it ends. BYPS holds the bypass
* closed while the sequencer is not ready, PDL from the end of the hold
* until the sequencer has taken power-down.
XMPBR1      BRA    HOLDI  VDD    VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.261p as=0.261p pd=2.38u ps=2.38u
XMPBR2      BRB    PDL    BRA    VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.261p as=0.261p pd=2.38u ps=2.38u
XMPBR3      BRN    BYPS   BRB    VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.261p as=0.261p pd=2.38u ps=2.38u
XMNBR1      BRN    HOLDI  VSS    VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.043p as=0.043p pd=0.88u ps=0.88u
XMNBR2      BRN    PDL    VSS    VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.043p as=0.043p pd=0.88u ps=0.88u
XMNBR3      BRN    BYPS   VSS    VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.043p as=0.043p pd=0.88u ps=0.88u
* the long pair keeps the close 0.5 ns after the edge at fast_hot
XMPBD1      BRD1   BRN    VDD    VDD sg13_lv_pmos w=0.3u l=0.45u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNBD1      BRD1   BRN    VSS    VSS sg13_lv_nmos w=0.15u l=0.45u ng=1 ad=0.043p as=0.043p pd=0.88u ps=0.88u
XMPBD2      BRD2   BRD1   VDD    VDD sg13_lv_pmos w=0.3u l=0.45u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNBD2      BRD2   BRD1   VSS    VSS sg13_lv_nmos w=0.15u l=0.45u ng=1 ad=0.043p as=0.043p pd=0.88u ps=0.88u
XMPBD3      BYPR   BRD2   VDD    VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMNBD3      BYPR   BRD2   VSS    VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u

* ----------------------------------------------------------------------------
* Precharge release
* ----------------------------------------------------------------------------
* Precharge is off from the access edge until CLKD falls, so the wordline
* and write enable are low before the bitlines are pulled up.
XMPOR1      ORP    CLK    VDD    VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMPOR2      ORN    CLKD   ORP    VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMNOR1      ORN    CLK    VSS    VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.043p as=0.043p pd=0.88u ps=0.88u
XMNOR2      ORN    CLKD   VSS    VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.043p as=0.043p pd=0.88u ps=0.88u
XMPPC1      PCP    CEB    VDD    VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMPPC2      PCX    ORN    PCP    VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMNPC1      PCX    CEB    VSS    VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.043p as=0.043p pd=0.88u ps=0.88u
XMNPC2      PCX    ORN    VSS    VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.043p as=0.043p pd=0.88u ps=0.88u
XMPPC3      PCXB   PCX    VDD    VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.232p as=0.232p pd=2.18u ps=2.18u
XMNPC3      PCXB   PCX    VSS    VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u
* 16 precharge stages and the replica, about 35 fF
XMPPC4      PCHB   PCXB   VDD    VDD sg13_lv_pmos w=3.0u l=0.13u ng=1 ad=0.870p as=0.870p pd=6.58u ps=6.58u
XMNPC4      PCHB   PCXB   VSS    VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u

* ----------------------------------------------------------------------------
* Wordline window
* ----------------------------------------------------------------------------
* BYP is taken back from the line, so no wordline rises before the bypass
* of every column is closed. At the fast corners the wordline waits for it.
XMPRW1      RWLN   CE     VDD    VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u
XMPRW2      RWLN   CLK    VDD    VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u
XMPRW3      RWLN   CLKD   VDD    VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u
XMPRW4      RWLN   BYP    VDD    VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u
XMNRW4      RWLN   BYP    RWS0   VSS sg13_lv_nmos w=2.0u l=0.13u ng=1 ad=0.580p as=0.580p pd=4.58u ps=4.58u
XMNRW3      RWS0   CLKD   RWS1   VSS sg13_lv_nmos w=2.0u l=0.13u ng=1 ad=0.580p as=0.580p pd=4.58u ps=4.58u
XMNRW2      RWS1   CLK    RWS2   VSS sg13_lv_nmos w=2.0u l=0.13u ng=1 ad=0.580p as=0.580p pd=4.58u ps=4.58u
XMNRW1      RWS2   CE     VSS    VSS sg13_lv_nmos w=2.0u l=0.13u ng=1 ad=0.580p as=0.580p pd=4.58u ps=4.58u
XMPRW       RWL    RWLN   VDD    VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u
XMNRW       RWL    RWLN   VSS    VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u

* ----------------------------------------------------------------------------
* Replica wordline and bitline
* ----------------------------------------------------------------------------
* driver as in the row decoder
XMPRWD      RWLR   RWLN   VDD    VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u
XMNRWD      RWLR   RWLN   VSS    VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
* 28 access gates' worth of dummy load completes a real wordline
XMNRWLD1    VSS    RWLR   VSS    VSS sg13_lv_nmos w=3.36u l=0.13u ng=1 ad=0.974p as=0.974p pd=7.30u ps=7.30u
XMNRWLD2    VDD    RWLR   VDD    VSS sg13_lv_nmos w=3.36u l=0.13u ng=1 ad=0.974p as=0.974p pd=7.30u ps=7.30u
* est. wire: replica wordline, as a real wordline
CRWL  RWLR  VSS  8f

* four discharging cells, storing 0 on the replica side
XMNRPG0     RBL    RWLR   RQ0    VSS sg13_lv_nmos w=0.24u l=0.13u ng=1 ad=0.070p as=0.070p pd=1.06u ps=1.06u
XMNRPD0     RQ0    VDD    VSS    VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 ad=0.104p as=0.104p pd=1.30u ps=1.30u
XMNRPG1     RBL    RWLR   RQ1    VSS sg13_lv_nmos w=0.24u l=0.13u ng=1 ad=0.070p as=0.070p pd=1.06u ps=1.06u
XMNRPD1     RQ1    VDD    VSS    VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 ad=0.104p as=0.104p pd=1.30u ps=1.30u
XMNRPG2     RBL    RWLR   RQ2    VSS sg13_lv_nmos w=0.24u l=0.13u ng=1 ad=0.070p as=0.070p pd=1.06u ps=1.06u
XMNRPD2     RQ2    VDD    VSS    VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 ad=0.104p as=0.104p pd=1.30u ps=1.30u
XMNRPG3     RBL    RWLR   RQ3    VSS sg13_lv_nmos w=0.24u l=0.13u ng=1 ad=0.070p as=0.070p pd=1.06u ps=1.06u
XMNRPD3     RQ3    VDD    VSS    VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 ad=0.104p as=0.104p pd=1.30u ps=1.30u
* twelve idle cells
XMNRIG0     RBL    VSS    RI0    VSS sg13_lv_nmos w=0.24u l=0.13u ng=1 ad=0.070p as=0.070p pd=1.06u ps=1.06u
XMNRID0     RI0    VDD    VSS    VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 ad=0.104p as=0.104p pd=1.30u ps=1.30u
XMNRIG1     RBL    VSS    RI1    VSS sg13_lv_nmos w=0.24u l=0.13u ng=1 ad=0.070p as=0.070p pd=1.06u ps=1.06u
XMNRID1     RI1    VDD    VSS    VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 ad=0.104p as=0.104p pd=1.30u ps=1.30u
XMNRIG2     RBL    VSS    RI2    VSS sg13_lv_nmos w=0.24u l=0.13u ng=1 ad=0.070p as=0.070p pd=1.06u ps=1.06u
XMNRID2     RI2    VDD    VSS    VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 ad=0.104p as=0.104p pd=1.30u ps=1.30u
XMNRIG3     RBL    VSS    RI3    VSS sg13_lv_nmos w=0.24u l=0.13u ng=1 ad=0.070p as=0.070p pd=1.06u ps=1.06u
XMNRID3     RI3    VDD    VSS    VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 ad=0.104p as=0.104p pd=1.30u ps=1.30u
XMNRIG4     RBL    VSS    RI4    VSS sg13_lv_nmos w=0.24u l=0.13u ng=1 ad=0.070p as=0.070p pd=1.06u ps=1.06u
XMNRID4     RI4    VDD    VSS    VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 ad=0.104p as=0.104p pd=1.30u ps=1.30u
XMNRIG5     RBL    VSS    RI5    VSS sg13_lv_nmos w=0.24u l=0.13u ng=1 ad=0.070p as=0.070p pd=1.06u ps=1.06u
XMNRID5     RI5    VDD    VSS    VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 ad=0.104p as=0.104p pd=1.30u ps=1.30u
XMNRIG6     RBL    VSS    RI6    VSS sg13_lv_nmos w=0.24u l=0.13u ng=1 ad=0.070p as=0.070p pd=1.06u ps=1.06u
XMNRID6     RI6    VDD    VSS    VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 ad=0.104p as=0.104p pd=1.30u ps=1.30u
XMNRIG7     RBL    VSS    RI7    VSS sg13_lv_nmos w=0.24u l=0.13u ng=1 ad=0.070p as=0.070p pd=1.06u ps=1.06u
XMNRID7     RI7    VDD    VSS    VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 ad=0.104p as=0.104p pd=1.30u ps=1.30u
XMNRIG8     RBL    VSS    RI8    VSS sg13_lv_nmos w=0.24u l=0.13u ng=1 ad=0.070p as=0.070p pd=1.06u ps=1.06u
XMNRID8     RI8    VDD    VSS    VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 ad=0.104p as=0.104p pd=1.30u ps=1.30u
XMNRIG9     RBL    VSS    RI9    VSS sg13_lv_nmos w=0.24u l=0.13u ng=1 ad=0.070p as=0.070p pd=1.06u ps=1.06u
XMNRID9     RI9    VDD    VSS    VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 ad=0.104p as=0.104p pd=1.30u ps=1.30u
XMNRIG10    RBL    VSS    RI10   VSS sg13_lv_nmos w=0.24u l=0.13u ng=1 ad=0.070p as=0.070p pd=1.06u ps=1.06u
XMNRID10    RI10   VDD    VSS    VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 ad=0.104p as=0.104p pd=1.30u ps=1.30u
XMNRIG11    RBL    VSS    RI11   VSS sg13_lv_nmos w=0.24u l=0.13u ng=1 ad=0.070p as=0.070p pd=1.06u ps=1.06u
XMNRID11    RI11   VDD    VSS    VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 ad=0.104p as=0.104p pd=1.30u ps=1.30u
* precharge, write driver and sense amplifier loads of a real bitline
XMPRPRE     RBL    PCHB   VDD    VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMPREQ      RBL    VDD    VDD    VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u
XMNRWR      RBL    VSS    RWRS   VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u
XMNRWRD     RWRS   VSS    VSS    VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u
XMNRSA      VSS    RBL    VSS    VSS sg13_lv_nmos w=1.5u l=0.2u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u
* est. wire: replica bitline, as a real bitline
CRBL  RBL   VSS  5f

* half-swing detector
XMPDET      RDET   RBL    VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNDET      RDET   RBL    VSS    VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.043p as=0.043p pd=0.88u ps=0.88u

* ----------------------------------------------------------------------------
* Sense enable, reads only
* ----------------------------------------------------------------------------
XMPSE1      SAEN   RDET   VDD    VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.232p as=0.232p pd=2.18u ps=2.18u
XMPSE2      SAEN   WEB    VDD    VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.232p as=0.232p pd=2.18u ps=2.18u
XMNSE1      SAEN   RDET   SES    VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.290p as=0.290p pd=2.58u ps=2.58u
XMNSE2      SES    WEB    VSS    VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.290p as=0.290p pd=2.58u ps=2.58u
* 16 sense amplifier tails and resets, about 45 fF
XMPSE3      SAE    SAEN   VDD    VDD sg13_lv_pmos w=4.0u l=0.13u ng=1 ad=1.160p as=1.160p pd=8.58u ps=8.58u
XMNSE3      SAE    SAEN   VSS    VSS sg13_lv_nmos w=2.0u l=0.13u ng=1 ad=0.580p as=0.580p pd=4.58u ps=4.58u

* ----------------------------------------------------------------------------
* Wordline enable
* ----------------------------------------------------------------------------
* Cut by SAE in a read, so the cells stop discharging once the split is
* sensed. A write keeps the whole window.
XMPWE1      WLENB  RWL    VDD    VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.232p as=0.232p pd=2.18u ps=2.18u
XMPWE2      WLENB  SAEN   VDD    VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.232p as=0.232p pd=2.18u ps=2.18u
XMNWE1      WLENB  RWL    WES    VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u
XMNWE2      WES    SAEN   VSS    VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u
* 16 row NAND3 inputs and the wire down the decoder, about 25 fF
XMPWE3      WLEN   WLENB  VDD    VDD sg13_lv_pmos w=3.0u l=0.13u ng=1 ad=0.870p as=0.870p pd=6.58u ps=6.58u
XMNWE3      WLEN   WLENB  VSS    VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u

* ----------------------------------------------------------------------------
* Write enable
* ----------------------------------------------------------------------------
XMPWP1      WEPN   RWL    VDD    VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMPWP2      WEPN   WE     VDD    VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMNWP1      WEPN   RWL    WPS    VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.232p as=0.232p pd=2.18u ps=2.18u
XMNWP2      WPS    WE     VSS    VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.232p as=0.232p pd=2.18u ps=2.18u
* 16 write drivers, about 45 fF
XMPWP3      WEP    WEPN   VDD    VDD sg13_lv_pmos w=4.0u l=0.13u ng=1 ad=1.160p as=1.160p pd=8.58u ps=8.58u
XMNWP3      WEP    WEPN   VSS    VSS sg13_lv_nmos w=2.0u l=0.13u ng=1 ad=0.580p as=0.580p pd=4.58u ps=4.58u
.ends timing
