* strike bench: particle strikes on a holding column

* ----------------------------------------------------------------------------
* Column, reference and loads
* ----------------------------------------------------------------------------
.include $ROOT/spice/column.spice

* the column alone is measured; stimulus buffers have their own supply
VDD    vdd    0 {vdd}
VBENCH vbench 0 {vdd}

XCOL wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pchb sae wep d q byp bypb arm clr flag vbn vbp vdd 0 column
XREF pdref vbn vbp vdd 0 reference

* est. wire: bias nets across the macro
CVBN vbn 0 1p
CVBP vbp 0 1p
* loads: Q and FLAG each drive a kit buffer input plus 10 fF
XQLOAD qload q vbench 0 sg13g2_buf_1
CQLOAD q 0 10f
XFLOAD fload flag vbench 0 sg13g2_buf_1
CFLOAD flag 0 10f

* ----------------------------------------------------------------------------
* Controls through kit buffers, 100 ps edges
* ----------------------------------------------------------------------------
* holding: wordlines low, bitlines precharged, sense and write idle
XBWL0  wl0 lo vbench 0 sg13g2_buf_1
XBWL1  wl1 lo vbench 0 sg13g2_buf_1
XBWL2  wl2 lo vbench 0 sg13g2_buf_1
XBWL3  wl3 lo vbench 0 sg13g2_buf_1
XBWL4  wl4 lo vbench 0 sg13g2_buf_1
XBWL5  wl5 lo vbench 0 sg13g2_buf_1
XBWL6  wl6 lo vbench 0 sg13g2_buf_1
XBWL7  wl7 lo vbench 0 sg13g2_buf_1
XBWL8  wl8 lo vbench 0 sg13g2_buf_1
XBWL9  wl9 lo vbench 0 sg13g2_buf_1
XBWL10 wl10 lo vbench 0 sg13g2_buf_1
XBWL11 wl11 lo vbench 0 sg13g2_buf_1
XBWL12 wl12 lo vbench 0 sg13g2_buf_1
XBWL13 wl13 lo vbench 0 sg13g2_buf_1
XBWL14 wl14 lo vbench 0 sg13g2_buf_1
XBWL15 wl15 lo vbench 0 sg13g2_buf_1
VLO lo 0 0
VHI hi 0 {vdd}
XBPCH pchb lo vbench 0 sg13g2_buf_1
XBSAE sae  lo vbench 0 sg13g2_buf_1
XBWEP wep  lo vbench 0 sg13g2_buf_1
XBD   d    lo vbench 0 sg13g2_buf_1
XBPD  pdref lo vbench 0 sg13g2_buf_1

* bypass opens and ARM rises at 10 ns
VBYP  byp0  0 PWL(0 {vdd} 10n {vdd} 10.1n 0)
VBYPB bypb0 0 PWL(0 0 10n 0 10.1n {vdd})
VARM  arm0  0 PWL(0 0 10n 0 10.1n {vdd})
XBBYP  byp  byp0  vbench 0 sg13g2_buf_4
XBBYPB bypb bypb0 vbench 0 sg13g2_buf_4
XBARM  arm  arm0  vbench 0 sg13g2_buf_1

* CLR pulses 25 ns after each strike, once the sensors have recovered
VCLR clr0 0 PWL(0 0
+ 55n 0 55.1n {vdd} 57n {vdd} 57.1n 0
+ 90n 0 90.1n {vdd} 92n {vdd} 92.1n 0
+ 125n 0 125.1n {vdd} 127n {vdd} 127.1n 0
+ 160n 0 160.1n {vdd} 162n {vdd} 162.1n 0
+ 195n 0 195.1n {vdd} 197n {vdd} 197.1n 0
+ 230n 0 230.1n {vdd} 232n {vdd} 232.1n 0
+ 265n 0 265.1n {vdd} 267n {vdd} 267.1n 0
+ 300n 0 300.1n {vdd} 302n {vdd} 302.1n 0
+ 335n 0 335.1n {vdd} 337n {vdd} 337.1n 0
+ 370n 0 370.1n {vdd} 372n {vdd} 372.1n 0
+ 405n 0 405.1n {vdd} 407n {vdd} 407.1n 0
+ 440n 0 440.1n {vdd} 442n {vdd} 442.1n 0
+ 475n 0 475.1n {vdd} 477n {vdd} 477.1n 0
+ )
XBCLR clr clr0 vbench 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Strikes
* ----------------------------------------------------------------------------
* I(t) = Q/(ta-tb) (exp(-t/ta) - exp(-t/tb)), ta = 200 ps, tb = 50 ps, between
* the struck node and its bulk rail. mode 0 and 2 hit Q and QB storing 1
* (n-diffusion to VSS), mode 1 and 3 hit them storing 0 (p-diffusion from
* VDD). Cell k takes the k-th charge, largest first, so that the long
* release after a near-critical strike that flips nothing delays no
* flipping strike. A stiff-rail copy of each cell takes the same
* strike to give the charge of the flip.
.param mode=0
.param st={(mode==0 || mode==3) ? 1 : 0}
.param m0={mode==0 ? 1 : 0}
.param m1={mode==1 ? 1 : 0}
.param m2={mode==2 ? 1 : 0}
.param m3={mode==3 ? 1 : 0}
.param tstrike0=30n qstrike0=300f
.param tstrike1=65n qstrike1=200f
.param tstrike2=100n qstrike2=100f
.param tstrike3=135n qstrike3=50f
.param tstrike4=170n qstrike4=30f
.param tstrike5=205n qstrike5=20f
.param tstrike6=240n qstrike6=15f
.param tstrike7=275n qstrike7=10f
.param tstrike8=310n qstrike8=7f
.param tstrike9=345n qstrike9=5f
.param tstrike10=380n qstrike10=3f
.param tstrike11=415n qstrike11=2f
.param tstrike12=450n qstrike12=1f
BSQN0  xcol.xc0.q  0  I=m0*(time > tstrike0 ? qstrike0/150p*(exp(-(time-tstrike0)/200p)-exp(-(time-tstrike0)/50p)) : 0)
BSQP0  vdd xcol.xc0.q  I=m1*(time > tstrike0 ? qstrike0/150p*(exp(-(time-tstrike0)/200p)-exp(-(time-tstrike0)/50p)) : 0)
BSBN0  xcol.xc0.qb 0  I=m2*(time > tstrike0 ? qstrike0/150p*(exp(-(time-tstrike0)/200p)-exp(-(time-tstrike0)/50p)) : 0)
BSBP0  vdd xcol.xc0.qb I=m3*(time > tstrike0 ? qstrike0/150p*(exp(-(time-tstrike0)/200p)-exp(-(time-tstrike0)/50p)) : 0)
BSQN1  xcol.xc1.q  0  I=m0*(time > tstrike1 ? qstrike1/150p*(exp(-(time-tstrike1)/200p)-exp(-(time-tstrike1)/50p)) : 0)
BSQP1  vdd xcol.xc1.q  I=m1*(time > tstrike1 ? qstrike1/150p*(exp(-(time-tstrike1)/200p)-exp(-(time-tstrike1)/50p)) : 0)
BSBN1  xcol.xc1.qb 0  I=m2*(time > tstrike1 ? qstrike1/150p*(exp(-(time-tstrike1)/200p)-exp(-(time-tstrike1)/50p)) : 0)
BSBP1  vdd xcol.xc1.qb I=m3*(time > tstrike1 ? qstrike1/150p*(exp(-(time-tstrike1)/200p)-exp(-(time-tstrike1)/50p)) : 0)
BSQN2  xcol.xc2.q  0  I=m0*(time > tstrike2 ? qstrike2/150p*(exp(-(time-tstrike2)/200p)-exp(-(time-tstrike2)/50p)) : 0)
BSQP2  vdd xcol.xc2.q  I=m1*(time > tstrike2 ? qstrike2/150p*(exp(-(time-tstrike2)/200p)-exp(-(time-tstrike2)/50p)) : 0)
BSBN2  xcol.xc2.qb 0  I=m2*(time > tstrike2 ? qstrike2/150p*(exp(-(time-tstrike2)/200p)-exp(-(time-tstrike2)/50p)) : 0)
BSBP2  vdd xcol.xc2.qb I=m3*(time > tstrike2 ? qstrike2/150p*(exp(-(time-tstrike2)/200p)-exp(-(time-tstrike2)/50p)) : 0)
BSQN3  xcol.xc3.q  0  I=m0*(time > tstrike3 ? qstrike3/150p*(exp(-(time-tstrike3)/200p)-exp(-(time-tstrike3)/50p)) : 0)
BSQP3  vdd xcol.xc3.q  I=m1*(time > tstrike3 ? qstrike3/150p*(exp(-(time-tstrike3)/200p)-exp(-(time-tstrike3)/50p)) : 0)
BSBN3  xcol.xc3.qb 0  I=m2*(time > tstrike3 ? qstrike3/150p*(exp(-(time-tstrike3)/200p)-exp(-(time-tstrike3)/50p)) : 0)
BSBP3  vdd xcol.xc3.qb I=m3*(time > tstrike3 ? qstrike3/150p*(exp(-(time-tstrike3)/200p)-exp(-(time-tstrike3)/50p)) : 0)
BSQN4  xcol.xc4.q  0  I=m0*(time > tstrike4 ? qstrike4/150p*(exp(-(time-tstrike4)/200p)-exp(-(time-tstrike4)/50p)) : 0)
BSQP4  vdd xcol.xc4.q  I=m1*(time > tstrike4 ? qstrike4/150p*(exp(-(time-tstrike4)/200p)-exp(-(time-tstrike4)/50p)) : 0)
BSBN4  xcol.xc4.qb 0  I=m2*(time > tstrike4 ? qstrike4/150p*(exp(-(time-tstrike4)/200p)-exp(-(time-tstrike4)/50p)) : 0)
BSBP4  vdd xcol.xc4.qb I=m3*(time > tstrike4 ? qstrike4/150p*(exp(-(time-tstrike4)/200p)-exp(-(time-tstrike4)/50p)) : 0)
BSQN5  xcol.xc5.q  0  I=m0*(time > tstrike5 ? qstrike5/150p*(exp(-(time-tstrike5)/200p)-exp(-(time-tstrike5)/50p)) : 0)
BSQP5  vdd xcol.xc5.q  I=m1*(time > tstrike5 ? qstrike5/150p*(exp(-(time-tstrike5)/200p)-exp(-(time-tstrike5)/50p)) : 0)
BSBN5  xcol.xc5.qb 0  I=m2*(time > tstrike5 ? qstrike5/150p*(exp(-(time-tstrike5)/200p)-exp(-(time-tstrike5)/50p)) : 0)
BSBP5  vdd xcol.xc5.qb I=m3*(time > tstrike5 ? qstrike5/150p*(exp(-(time-tstrike5)/200p)-exp(-(time-tstrike5)/50p)) : 0)
BSQN6  xcol.xc6.q  0  I=m0*(time > tstrike6 ? qstrike6/150p*(exp(-(time-tstrike6)/200p)-exp(-(time-tstrike6)/50p)) : 0)
BSQP6  vdd xcol.xc6.q  I=m1*(time > tstrike6 ? qstrike6/150p*(exp(-(time-tstrike6)/200p)-exp(-(time-tstrike6)/50p)) : 0)
BSBN6  xcol.xc6.qb 0  I=m2*(time > tstrike6 ? qstrike6/150p*(exp(-(time-tstrike6)/200p)-exp(-(time-tstrike6)/50p)) : 0)
BSBP6  vdd xcol.xc6.qb I=m3*(time > tstrike6 ? qstrike6/150p*(exp(-(time-tstrike6)/200p)-exp(-(time-tstrike6)/50p)) : 0)
BSQN7  xcol.xc7.q  0  I=m0*(time > tstrike7 ? qstrike7/150p*(exp(-(time-tstrike7)/200p)-exp(-(time-tstrike7)/50p)) : 0)
BSQP7  vdd xcol.xc7.q  I=m1*(time > tstrike7 ? qstrike7/150p*(exp(-(time-tstrike7)/200p)-exp(-(time-tstrike7)/50p)) : 0)
BSBN7  xcol.xc7.qb 0  I=m2*(time > tstrike7 ? qstrike7/150p*(exp(-(time-tstrike7)/200p)-exp(-(time-tstrike7)/50p)) : 0)
BSBP7  vdd xcol.xc7.qb I=m3*(time > tstrike7 ? qstrike7/150p*(exp(-(time-tstrike7)/200p)-exp(-(time-tstrike7)/50p)) : 0)
BSQN8  xcol.xc8.q  0  I=m0*(time > tstrike8 ? qstrike8/150p*(exp(-(time-tstrike8)/200p)-exp(-(time-tstrike8)/50p)) : 0)
BSQP8  vdd xcol.xc8.q  I=m1*(time > tstrike8 ? qstrike8/150p*(exp(-(time-tstrike8)/200p)-exp(-(time-tstrike8)/50p)) : 0)
BSBN8  xcol.xc8.qb 0  I=m2*(time > tstrike8 ? qstrike8/150p*(exp(-(time-tstrike8)/200p)-exp(-(time-tstrike8)/50p)) : 0)
BSBP8  vdd xcol.xc8.qb I=m3*(time > tstrike8 ? qstrike8/150p*(exp(-(time-tstrike8)/200p)-exp(-(time-tstrike8)/50p)) : 0)
BSQN9  xcol.xc9.q  0  I=m0*(time > tstrike9 ? qstrike9/150p*(exp(-(time-tstrike9)/200p)-exp(-(time-tstrike9)/50p)) : 0)
BSQP9  vdd xcol.xc9.q  I=m1*(time > tstrike9 ? qstrike9/150p*(exp(-(time-tstrike9)/200p)-exp(-(time-tstrike9)/50p)) : 0)
BSBN9  xcol.xc9.qb 0  I=m2*(time > tstrike9 ? qstrike9/150p*(exp(-(time-tstrike9)/200p)-exp(-(time-tstrike9)/50p)) : 0)
BSBP9  vdd xcol.xc9.qb I=m3*(time > tstrike9 ? qstrike9/150p*(exp(-(time-tstrike9)/200p)-exp(-(time-tstrike9)/50p)) : 0)
BSQN10 xcol.xc10.q  0  I=m0*(time > tstrike10 ? qstrike10/150p*(exp(-(time-tstrike10)/200p)-exp(-(time-tstrike10)/50p)) : 0)
BSQP10 vdd xcol.xc10.q  I=m1*(time > tstrike10 ? qstrike10/150p*(exp(-(time-tstrike10)/200p)-exp(-(time-tstrike10)/50p)) : 0)
BSBN10 xcol.xc10.qb 0  I=m2*(time > tstrike10 ? qstrike10/150p*(exp(-(time-tstrike10)/200p)-exp(-(time-tstrike10)/50p)) : 0)
BSBP10 vdd xcol.xc10.qb I=m3*(time > tstrike10 ? qstrike10/150p*(exp(-(time-tstrike10)/200p)-exp(-(time-tstrike10)/50p)) : 0)
BSQN11 xcol.xc11.q  0  I=m0*(time > tstrike11 ? qstrike11/150p*(exp(-(time-tstrike11)/200p)-exp(-(time-tstrike11)/50p)) : 0)
BSQP11 vdd xcol.xc11.q  I=m1*(time > tstrike11 ? qstrike11/150p*(exp(-(time-tstrike11)/200p)-exp(-(time-tstrike11)/50p)) : 0)
BSBN11 xcol.xc11.qb 0  I=m2*(time > tstrike11 ? qstrike11/150p*(exp(-(time-tstrike11)/200p)-exp(-(time-tstrike11)/50p)) : 0)
BSBP11 vdd xcol.xc11.qb I=m3*(time > tstrike11 ? qstrike11/150p*(exp(-(time-tstrike11)/200p)-exp(-(time-tstrike11)/50p)) : 0)
BSQN12 xcol.xc12.q  0  I=m0*(time > tstrike12 ? qstrike12/150p*(exp(-(time-tstrike12)/200p)-exp(-(time-tstrike12)/50p)) : 0)
BSQP12 vdd xcol.xc12.q  I=m1*(time > tstrike12 ? qstrike12/150p*(exp(-(time-tstrike12)/200p)-exp(-(time-tstrike12)/50p)) : 0)
BSBN12 xcol.xc12.qb 0  I=m2*(time > tstrike12 ? qstrike12/150p*(exp(-(time-tstrike12)/200p)-exp(-(time-tstrike12)/50p)) : 0)
BSBP12 vdd xcol.xc12.qb I=m3*(time > tstrike12 ? qstrike12/150p*(exp(-(time-tstrike12)/200p)-exp(-(time-tstrike12)/50p)) : 0)

* stiff-rail copies at the hold point, one per strike, for the charge
* that each flip draws from each rail
VRDD rdd 0 {vdd-0.11}
VRSS rss 0 0.11
VRBL rbl 0 {vdd}
XRC0  rbl rbl 0 rdd rss vdd 0 bitcell
BRQN0  xrc0.q  0  I=m0*(time > tstrike0 ? qstrike0/150p*(exp(-(time-tstrike0)/200p)-exp(-(time-tstrike0)/50p)) : 0)
BRQP0  vdd xrc0.q  I=m1*(time > tstrike0 ? qstrike0/150p*(exp(-(time-tstrike0)/200p)-exp(-(time-tstrike0)/50p)) : 0)
BRBN0  xrc0.qb 0  I=m2*(time > tstrike0 ? qstrike0/150p*(exp(-(time-tstrike0)/200p)-exp(-(time-tstrike0)/50p)) : 0)
BRBP0  vdd xrc0.qb I=m3*(time > tstrike0 ? qstrike0/150p*(exp(-(time-tstrike0)/200p)-exp(-(time-tstrike0)/50p)) : 0)
XRC1  rbl rbl 0 rdd rss vdd 0 bitcell
BRQN1  xrc1.q  0  I=m0*(time > tstrike1 ? qstrike1/150p*(exp(-(time-tstrike1)/200p)-exp(-(time-tstrike1)/50p)) : 0)
BRQP1  vdd xrc1.q  I=m1*(time > tstrike1 ? qstrike1/150p*(exp(-(time-tstrike1)/200p)-exp(-(time-tstrike1)/50p)) : 0)
BRBN1  xrc1.qb 0  I=m2*(time > tstrike1 ? qstrike1/150p*(exp(-(time-tstrike1)/200p)-exp(-(time-tstrike1)/50p)) : 0)
BRBP1  vdd xrc1.qb I=m3*(time > tstrike1 ? qstrike1/150p*(exp(-(time-tstrike1)/200p)-exp(-(time-tstrike1)/50p)) : 0)
XRC2  rbl rbl 0 rdd rss vdd 0 bitcell
BRQN2  xrc2.q  0  I=m0*(time > tstrike2 ? qstrike2/150p*(exp(-(time-tstrike2)/200p)-exp(-(time-tstrike2)/50p)) : 0)
BRQP2  vdd xrc2.q  I=m1*(time > tstrike2 ? qstrike2/150p*(exp(-(time-tstrike2)/200p)-exp(-(time-tstrike2)/50p)) : 0)
BRBN2  xrc2.qb 0  I=m2*(time > tstrike2 ? qstrike2/150p*(exp(-(time-tstrike2)/200p)-exp(-(time-tstrike2)/50p)) : 0)
BRBP2  vdd xrc2.qb I=m3*(time > tstrike2 ? qstrike2/150p*(exp(-(time-tstrike2)/200p)-exp(-(time-tstrike2)/50p)) : 0)
XRC3  rbl rbl 0 rdd rss vdd 0 bitcell
BRQN3  xrc3.q  0  I=m0*(time > tstrike3 ? qstrike3/150p*(exp(-(time-tstrike3)/200p)-exp(-(time-tstrike3)/50p)) : 0)
BRQP3  vdd xrc3.q  I=m1*(time > tstrike3 ? qstrike3/150p*(exp(-(time-tstrike3)/200p)-exp(-(time-tstrike3)/50p)) : 0)
BRBN3  xrc3.qb 0  I=m2*(time > tstrike3 ? qstrike3/150p*(exp(-(time-tstrike3)/200p)-exp(-(time-tstrike3)/50p)) : 0)
BRBP3  vdd xrc3.qb I=m3*(time > tstrike3 ? qstrike3/150p*(exp(-(time-tstrike3)/200p)-exp(-(time-tstrike3)/50p)) : 0)
XRC4  rbl rbl 0 rdd rss vdd 0 bitcell
BRQN4  xrc4.q  0  I=m0*(time > tstrike4 ? qstrike4/150p*(exp(-(time-tstrike4)/200p)-exp(-(time-tstrike4)/50p)) : 0)
BRQP4  vdd xrc4.q  I=m1*(time > tstrike4 ? qstrike4/150p*(exp(-(time-tstrike4)/200p)-exp(-(time-tstrike4)/50p)) : 0)
BRBN4  xrc4.qb 0  I=m2*(time > tstrike4 ? qstrike4/150p*(exp(-(time-tstrike4)/200p)-exp(-(time-tstrike4)/50p)) : 0)
BRBP4  vdd xrc4.qb I=m3*(time > tstrike4 ? qstrike4/150p*(exp(-(time-tstrike4)/200p)-exp(-(time-tstrike4)/50p)) : 0)
XRC5  rbl rbl 0 rdd rss vdd 0 bitcell
BRQN5  xrc5.q  0  I=m0*(time > tstrike5 ? qstrike5/150p*(exp(-(time-tstrike5)/200p)-exp(-(time-tstrike5)/50p)) : 0)
BRQP5  vdd xrc5.q  I=m1*(time > tstrike5 ? qstrike5/150p*(exp(-(time-tstrike5)/200p)-exp(-(time-tstrike5)/50p)) : 0)
BRBN5  xrc5.qb 0  I=m2*(time > tstrike5 ? qstrike5/150p*(exp(-(time-tstrike5)/200p)-exp(-(time-tstrike5)/50p)) : 0)
BRBP5  vdd xrc5.qb I=m3*(time > tstrike5 ? qstrike5/150p*(exp(-(time-tstrike5)/200p)-exp(-(time-tstrike5)/50p)) : 0)
XRC6  rbl rbl 0 rdd rss vdd 0 bitcell
BRQN6  xrc6.q  0  I=m0*(time > tstrike6 ? qstrike6/150p*(exp(-(time-tstrike6)/200p)-exp(-(time-tstrike6)/50p)) : 0)
BRQP6  vdd xrc6.q  I=m1*(time > tstrike6 ? qstrike6/150p*(exp(-(time-tstrike6)/200p)-exp(-(time-tstrike6)/50p)) : 0)
BRBN6  xrc6.qb 0  I=m2*(time > tstrike6 ? qstrike6/150p*(exp(-(time-tstrike6)/200p)-exp(-(time-tstrike6)/50p)) : 0)
BRBP6  vdd xrc6.qb I=m3*(time > tstrike6 ? qstrike6/150p*(exp(-(time-tstrike6)/200p)-exp(-(time-tstrike6)/50p)) : 0)
XRC7  rbl rbl 0 rdd rss vdd 0 bitcell
BRQN7  xrc7.q  0  I=m0*(time > tstrike7 ? qstrike7/150p*(exp(-(time-tstrike7)/200p)-exp(-(time-tstrike7)/50p)) : 0)
BRQP7  vdd xrc7.q  I=m1*(time > tstrike7 ? qstrike7/150p*(exp(-(time-tstrike7)/200p)-exp(-(time-tstrike7)/50p)) : 0)
BRBN7  xrc7.qb 0  I=m2*(time > tstrike7 ? qstrike7/150p*(exp(-(time-tstrike7)/200p)-exp(-(time-tstrike7)/50p)) : 0)
BRBP7  vdd xrc7.qb I=m3*(time > tstrike7 ? qstrike7/150p*(exp(-(time-tstrike7)/200p)-exp(-(time-tstrike7)/50p)) : 0)
XRC8  rbl rbl 0 rdd rss vdd 0 bitcell
BRQN8  xrc8.q  0  I=m0*(time > tstrike8 ? qstrike8/150p*(exp(-(time-tstrike8)/200p)-exp(-(time-tstrike8)/50p)) : 0)
BRQP8  vdd xrc8.q  I=m1*(time > tstrike8 ? qstrike8/150p*(exp(-(time-tstrike8)/200p)-exp(-(time-tstrike8)/50p)) : 0)
BRBN8  xrc8.qb 0  I=m2*(time > tstrike8 ? qstrike8/150p*(exp(-(time-tstrike8)/200p)-exp(-(time-tstrike8)/50p)) : 0)
BRBP8  vdd xrc8.qb I=m3*(time > tstrike8 ? qstrike8/150p*(exp(-(time-tstrike8)/200p)-exp(-(time-tstrike8)/50p)) : 0)
XRC9  rbl rbl 0 rdd rss vdd 0 bitcell
BRQN9  xrc9.q  0  I=m0*(time > tstrike9 ? qstrike9/150p*(exp(-(time-tstrike9)/200p)-exp(-(time-tstrike9)/50p)) : 0)
BRQP9  vdd xrc9.q  I=m1*(time > tstrike9 ? qstrike9/150p*(exp(-(time-tstrike9)/200p)-exp(-(time-tstrike9)/50p)) : 0)
BRBN9  xrc9.qb 0  I=m2*(time > tstrike9 ? qstrike9/150p*(exp(-(time-tstrike9)/200p)-exp(-(time-tstrike9)/50p)) : 0)
BRBP9  vdd xrc9.qb I=m3*(time > tstrike9 ? qstrike9/150p*(exp(-(time-tstrike9)/200p)-exp(-(time-tstrike9)/50p)) : 0)
XRC10 rbl rbl 0 rdd rss vdd 0 bitcell
BRQN10 xrc10.q  0  I=m0*(time > tstrike10 ? qstrike10/150p*(exp(-(time-tstrike10)/200p)-exp(-(time-tstrike10)/50p)) : 0)
BRQP10 vdd xrc10.q  I=m1*(time > tstrike10 ? qstrike10/150p*(exp(-(time-tstrike10)/200p)-exp(-(time-tstrike10)/50p)) : 0)
BRBN10 xrc10.qb 0  I=m2*(time > tstrike10 ? qstrike10/150p*(exp(-(time-tstrike10)/200p)-exp(-(time-tstrike10)/50p)) : 0)
BRBP10 vdd xrc10.qb I=m3*(time > tstrike10 ? qstrike10/150p*(exp(-(time-tstrike10)/200p)-exp(-(time-tstrike10)/50p)) : 0)
XRC11 rbl rbl 0 rdd rss vdd 0 bitcell
BRQN11 xrc11.q  0  I=m0*(time > tstrike11 ? qstrike11/150p*(exp(-(time-tstrike11)/200p)-exp(-(time-tstrike11)/50p)) : 0)
BRQP11 vdd xrc11.q  I=m1*(time > tstrike11 ? qstrike11/150p*(exp(-(time-tstrike11)/200p)-exp(-(time-tstrike11)/50p)) : 0)
BRBN11 xrc11.qb 0  I=m2*(time > tstrike11 ? qstrike11/150p*(exp(-(time-tstrike11)/200p)-exp(-(time-tstrike11)/50p)) : 0)
BRBP11 vdd xrc11.qb I=m3*(time > tstrike11 ? qstrike11/150p*(exp(-(time-tstrike11)/200p)-exp(-(time-tstrike11)/50p)) : 0)
XRC12 rbl rbl 0 rdd rss vdd 0 bitcell
BRQN12 xrc12.q  0  I=m0*(time > tstrike12 ? qstrike12/150p*(exp(-(time-tstrike12)/200p)-exp(-(time-tstrike12)/50p)) : 0)
BRQP12 vdd xrc12.q  I=m1*(time > tstrike12 ? qstrike12/150p*(exp(-(time-tstrike12)/200p)-exp(-(time-tstrike12)/50p)) : 0)
BRBN12 xrc12.qb 0  I=m2*(time > tstrike12 ? qstrike12/150p*(exp(-(time-tstrike12)/200p)-exp(-(time-tstrike12)/50p)) : 0)
BRBP12 vdd xrc12.qb I=m3*(time > tstrike12 ? qstrike12/150p*(exp(-(time-tstrike12)/200p)-exp(-(time-tstrike12)/50p)) : 0)

* breakpoints at the strike starts
VBRK brk 0 PWL(0 0 30n 0 30.001n 1m 30.002n 0 65n 0 65.001n 1m 65.002n 0 100n 0 100.001n 1m 100.002n 0 135n 0 135.001n 1m 135.002n 0 170n 0 170.001n 1m 170.002n 0 205n 0 205.001n 1m 205.002n 0 240n 0 240.001n 1m 240.002n 0 275n 0 275.001n 1m 275.002n 0 310n 0 310.001n 1m 310.002n 0 345n 0 345.001n 1m 345.002n 0 380n 0 380.001n 1m 380.002n 0 415n 0 415.001n 1m 415.002n 0 450n 0 450.001n 1m 450.002n 0)
RBRK brk 0 1k

* every cell starts storing the value its strike needs
.ic v(xcol.xc0.q)={st*vdd} v(xcol.xc0.qb)={vdd-st*vdd}
.ic v(xcol.xc1.q)={st*vdd} v(xcol.xc1.qb)={vdd-st*vdd}
.ic v(xcol.xc2.q)={st*vdd} v(xcol.xc2.qb)={vdd-st*vdd}
.ic v(xcol.xc3.q)={st*vdd} v(xcol.xc3.qb)={vdd-st*vdd}
.ic v(xcol.xc4.q)={st*vdd} v(xcol.xc4.qb)={vdd-st*vdd}
.ic v(xcol.xc5.q)={st*vdd} v(xcol.xc5.qb)={vdd-st*vdd}
.ic v(xcol.xc6.q)={st*vdd} v(xcol.xc6.qb)={vdd-st*vdd}
.ic v(xcol.xc7.q)={st*vdd} v(xcol.xc7.qb)={vdd-st*vdd}
.ic v(xcol.xc8.q)={st*vdd} v(xcol.xc8.qb)={vdd-st*vdd}
.ic v(xcol.xc9.q)={st*vdd} v(xcol.xc9.qb)={vdd-st*vdd}
.ic v(xcol.xc10.q)={st*vdd} v(xcol.xc10.qb)={vdd-st*vdd}
.ic v(xcol.xc11.q)={st*vdd} v(xcol.xc11.qb)={vdd-st*vdd}
.ic v(xcol.xc12.q)={st*vdd} v(xcol.xc12.qb)={vdd-st*vdd}
.ic v(xcol.xc13.q)={st*vdd} v(xcol.xc13.qb)={vdd-st*vdd}
.ic v(xcol.xc14.q)={st*vdd} v(xcol.xc14.qb)={vdd-st*vdd}
.ic v(xcol.xc15.q)={st*vdd} v(xcol.xc15.qb)={vdd-st*vdd}
.ic v(xrc0.q)={st*vdd} v(xrc0.qb)={vdd-st*vdd}
.ic v(xrc1.q)={st*vdd} v(xrc1.qb)={vdd-st*vdd}
.ic v(xrc2.q)={st*vdd} v(xrc2.qb)={vdd-st*vdd}
.ic v(xrc3.q)={st*vdd} v(xrc3.qb)={vdd-st*vdd}
.ic v(xrc4.q)={st*vdd} v(xrc4.qb)={vdd-st*vdd}
.ic v(xrc5.q)={st*vdd} v(xrc5.qb)={vdd-st*vdd}
.ic v(xrc6.q)={st*vdd} v(xrc6.qb)={vdd-st*vdd}
.ic v(xrc7.q)={st*vdd} v(xrc7.qb)={vdd-st*vdd}
.ic v(xrc8.q)={st*vdd} v(xrc8.qb)={vdd-st*vdd}
.ic v(xrc9.q)={st*vdd} v(xrc9.qb)={vdd-st*vdd}
.ic v(xrc10.q)={st*vdd} v(xrc10.qb)={vdd-st*vdd}
.ic v(xrc11.q)={st*vdd} v(xrc11.qb)={vdd-st*vdd}
.ic v(xrc12.q)={st*vdd} v(xrc12.qb)={vdd-st*vdd}
.ic v(xcol.xflag.q)=0

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------
* A flag counts as set by a strike only if it is low at the strike and high
* within 5 ns of it. A flipping strike that finds the flag already high is
* missed, because the latch cannot show it. Edges are found on the sampled
* vectors and not by meas when, which fails on a missing edge and keeps its
* old value.
.control
set num_threads=1
option interp
save v(flag) v(hi) v(xcol.setn) v(xcol.setp) v(xcol.vddv) v(xcol.vssv)
save i(vrdd) i(vrss)
save v(xcol.xc0.q)
save v(xcol.xc1.q)
save v(xcol.xc2.q)
save v(xcol.xc3.q)
save v(xcol.xc4.q)
save v(xcol.xc5.q)
save v(xcol.xc6.q)
save v(xcol.xc7.q)
save v(xcol.xc8.q)
save v(xcol.xc9.q)
save v(xcol.xc10.q)
save v(xcol.xc11.q)
save v(xcol.xc12.q)

* charges of cells 0 to 12, in fC
let qs = vector(13)
let qs[0] = 300
let qs[1] = 200
let qs[2] = 100
let qs[3] = 50
let qs[4] = 30
let qs[5] = 20
let qs[6] = 15
let qs[7] = 10
let qs[8] = 7
let qs[9] = 5
let qs[10] = 3
let qs[11] = 2
let qs[12] = 1

* tallies over the four modes
let missed = 0
let worst = 0
let nflip = 0
let npre = 0
let nflippre = 0
let qcrit = 1e3
let qflag = 1e3
let flipq = 1e6

foreach m 0 1 2 3
  alterparam mode=$m
  reset
  tran 100p 485n
  let vh = 0.5*v(hi)[0]
  let n = length(time)
  let ix = vector(n)

  * each signal is at or below zero in its first state (flag low, sensor
  * tripped) and positive after its edge (flag set, sensor released)
  let y0 = v(flag) - vh
  let y1 = v(xcol.setn) - vh
  let y2 = vh - v(xcol.setp)

  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12
    let q = qs[$k]
    let ts = 30n + 35n*$k
    let tbefore = ts - 1n
    let tcharge = ts + 3n
    let tafter = ts + 10n
    set s0 = "$&ts"
    set s1 = "$&tbefore"
    set s3 = "$&tcharge"
    set s10 = "$&tafter"

    * values at fixed times and over fixed spans, inside the run
    meas tran qa find v(xcol.xc{$k}.q) at=$s1
    meas tran qz find v(xcol.xc{$k}.q) at=$s10
    meas tran fa find v(flag) at=$s0
    meas tran vd min v(xcol.vddv) from=$s0 to=$s10
    meas tran vs max v(xcol.vssv) from=$s0 to=$s10
    meas tran cd integ i(vrdd) from=$s0 to=$s3
    meas tran cs integ i(vrss) from=$s0 to=$s3

    * edges in ns after the strike, 1e3 where there is none: the first
    * sample from the strike on that is asserted (flag low, sensor tripped),
    * then the first crossing of mid-supply after it
    let tfrom = ts - 1p
    let low = vector(3)
    let rise = vector(3)
    foreach s 0 1 2
      let y = y{$s}
      let low[$s] = 1e3
      let rise[$s] = 1e3
      let i0 = vecmin(ix + n*(1 - (time ge tfrom)*(y le 0)))
      if i0 lt n
        let low[$s] = (time[i0] - ts)*1e9
        let i1 = vecmin(ix + n*(1 - (ix gt i0)*(y gt 0)))
        if i1 lt n
          let i2 = i1 - 1
          let rise[$s] = (time[i2] - y[i2]*(time[i1] - time[i2])/(y[i1] - y[i2]) - ts)*1e9
        end
      end
    end

    * verdict
    let flip = abs(qz - qa) gt vh
    let pre = low[0] gt 0.05
    let dly = rise[0]
    let flagged = (not pre) and (dly le 5)
    set dtext = "none"
    if (not pre) and (dly lt 25)
      set dtext = "$&dly"
    end

    * A missed flipping strike enters the delay as its late flag time, or as
    * 25 ns, the time to the next clear, when no flag rose before it. Either
    * fails the 5 ns limit.
    if flip
      let nflip = nflip + 1
      let nflippre = nflippre + pre
      if qcrit gt q
        let qcrit = q
      end
      if flagged
        if dly gt worst
          let worst = dly
        end
      else
        let missed = missed + 1
        let late = 25
        if (not pre) and (dly lt 25)
          let late = dly
        end
        if late gt worst
          let worst = late
        end
      end
      let rq = abs(cd)*1e15
      if abs(cs)*1e15 gt rq
        let rq = abs(cs)*1e15
      end
      if flipq gt rq
        let flipq = rq
      end
    end
    let npre = npre + pre
    if flagged and (qflag gt q)
      let qflag = q
    end

    * sensor release, untripped if the sensor did not trip within 5 ns
    let lown = low[1]
    let lowp = low[2]
    let reln = rise[1]
    let relp = rise[2]
    set ntext = "untripped"
    if lown le 5
      set ntext = "held"
      if reln lt 1e3
        set ntext = "$&reln"
      end
    end
    set ptext = "untripped"
    if lowp le 5
      set ptext = "held"
      if relp lt 1e3
        set ptext = "$&relp"
      end
    end

    echo "strike mode=$m q={$&q}f flip=$&flip flagged=$&flagged before=$&fa delay_ns=$dtext vddv_min=$&vd vssv_max=$&vs qdd=$&cd qss=$&cs"
    echo "release mode=$m q={$&q}f setn_ns=$ntext setp_ns=$ptext"
  end
end

* summary
set qctext = "none"
if qcrit lt 1e3
  set qctext = "$&qcrit"
end
set qftext = "none"
if qflag lt 1e3
  set qftext = "$&qflag"
end
set qrtext = "none"
if flipq lt 1e6
  set qrtext = "$&flipq"
end
echo "charge critical_fc=$qctext min_flagged_fc=$qftext min_flip_rail_fc=$qrtext"
echo "strikes flipping=$&nflip flag_high_before=$&npre flipping_with_flag_high=$&nflippre"

* judged figures
echo "missed = $&missed"
if nflip gt 0
  echo "flag_delay_ns = $&worst"
else
  echo "no strike flipped a cell, so there is no flag delay"
end
.endc
.end
