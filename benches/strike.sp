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
.control
set num_threads=1
option interp
let missed = 0
let worst = 0
let nflip = 0
let qcrit = 1e3
let qflag = 1e3
let flipq = 1e3
let flaggedpre = 0
save v(flag) v(hi) v(xcol.vddv) v(xcol.vssv) i(vrdd) i(vrss)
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
let qs = vector(13)
let qs[0] = 1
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
foreach m 0 1 2 3
  alterparam mode=$m
  reset
  tran 100p 485n
  let vh = 0.5*v(hi)[0]
  set vhs = "$&vh"
  meas tran qa0 find v(xcol.xc0.q) at=29n
  meas tran qz0 find v(xcol.xc0.q) at=40n
  meas tran fa0 find v(flag) at=29.8n
  meas tran fm0 max v(flag) from=30n to=35n
  meas tran vd0 min v(xcol.vddv) from=30n to=40n
  meas tran vs0 max v(xcol.vssv) from=30n to=40n
  meas tran cd0 integ i(vrdd) from=30n to=33n
  meas tran cs0 integ i(vrss) from=30n to=33n
  let flip = abs(qz0 - qa0) gt vh
  let set = fm0 gt vh
  let tf = 35n
  if set
    meas tran tf when v(flag)=$vhs rise=1 from=30n to=35n
  end
  let dly = (tf - 30n)*1e9
  if flip
    let nflip = nflip + 1
    let flaggedpre = flaggedpre + (fa0 gt vh)
    if qcrit gt 300
      let qcrit = 300
    end
    if not set
      let missed = missed + 1
    end
    if set and (dly gt worst)
      let worst = dly
    end
    let rq = abs(cd0)*1e15
    if abs(cs0)*1e15 gt rq
      let rq = abs(cs0)*1e15
    end
    if flipq gt rq
      let flipq = rq
    end
  end
  if set and (qflag gt 300)
    let qflag = 300
  end
  echo "strike mode=$m q=300f flip=$&flip flagged=$&set before=$&fa0 delay_ns=$&dly vddv_min=$&vd0 vssv_max=$&vs0 qdd=$&cd0 qss=$&cs0"
  meas tran qa1 find v(xcol.xc1.q) at=64n
  meas tran qz1 find v(xcol.xc1.q) at=75n
  meas tran fa1 find v(flag) at=64.8n
  meas tran fm1 max v(flag) from=65n to=70n
  meas tran vd1 min v(xcol.vddv) from=65n to=75n
  meas tran vs1 max v(xcol.vssv) from=65n to=75n
  meas tran cd1 integ i(vrdd) from=65n to=68n
  meas tran cs1 integ i(vrss) from=65n to=68n
  let flip = abs(qz1 - qa1) gt vh
  let set = fm1 gt vh
  let tf = 70n
  if set
    meas tran tf when v(flag)=$vhs rise=1 from=65n to=70n
  end
  let dly = (tf - 65n)*1e9
  if flip
    let nflip = nflip + 1
    let flaggedpre = flaggedpre + (fa1 gt vh)
    if qcrit gt 200
      let qcrit = 200
    end
    if not set
      let missed = missed + 1
    end
    if set and (dly gt worst)
      let worst = dly
    end
    let rq = abs(cd1)*1e15
    if abs(cs1)*1e15 gt rq
      let rq = abs(cs1)*1e15
    end
    if flipq gt rq
      let flipq = rq
    end
  end
  if set and (qflag gt 200)
    let qflag = 200
  end
  echo "strike mode=$m q=200f flip=$&flip flagged=$&set before=$&fa1 delay_ns=$&dly vddv_min=$&vd1 vssv_max=$&vs1 qdd=$&cd1 qss=$&cs1"
  meas tran qa2 find v(xcol.xc2.q) at=99n
  meas tran qz2 find v(xcol.xc2.q) at=110n
  meas tran fa2 find v(flag) at=99.8n
  meas tran fm2 max v(flag) from=100n to=105n
  meas tran vd2 min v(xcol.vddv) from=100n to=110n
  meas tran vs2 max v(xcol.vssv) from=100n to=110n
  meas tran cd2 integ i(vrdd) from=100n to=103n
  meas tran cs2 integ i(vrss) from=100n to=103n
  let flip = abs(qz2 - qa2) gt vh
  let set = fm2 gt vh
  let tf = 105n
  if set
    meas tran tf when v(flag)=$vhs rise=1 from=100n to=105n
  end
  let dly = (tf - 100n)*1e9
  if flip
    let nflip = nflip + 1
    let flaggedpre = flaggedpre + (fa2 gt vh)
    if qcrit gt 100
      let qcrit = 100
    end
    if not set
      let missed = missed + 1
    end
    if set and (dly gt worst)
      let worst = dly
    end
    let rq = abs(cd2)*1e15
    if abs(cs2)*1e15 gt rq
      let rq = abs(cs2)*1e15
    end
    if flipq gt rq
      let flipq = rq
    end
  end
  if set and (qflag gt 100)
    let qflag = 100
  end
  echo "strike mode=$m q=100f flip=$&flip flagged=$&set before=$&fa2 delay_ns=$&dly vddv_min=$&vd2 vssv_max=$&vs2 qdd=$&cd2 qss=$&cs2"
  meas tran qa3 find v(xcol.xc3.q) at=134n
  meas tran qz3 find v(xcol.xc3.q) at=145n
  meas tran fa3 find v(flag) at=134.8n
  meas tran fm3 max v(flag) from=135n to=140n
  meas tran vd3 min v(xcol.vddv) from=135n to=145n
  meas tran vs3 max v(xcol.vssv) from=135n to=145n
  meas tran cd3 integ i(vrdd) from=135n to=138n
  meas tran cs3 integ i(vrss) from=135n to=138n
  let flip = abs(qz3 - qa3) gt vh
  let set = fm3 gt vh
  let tf = 140n
  if set
    meas tran tf when v(flag)=$vhs rise=1 from=135n to=140n
  end
  let dly = (tf - 135n)*1e9
  if flip
    let nflip = nflip + 1
    let flaggedpre = flaggedpre + (fa3 gt vh)
    if qcrit gt 50
      let qcrit = 50
    end
    if not set
      let missed = missed + 1
    end
    if set and (dly gt worst)
      let worst = dly
    end
    let rq = abs(cd3)*1e15
    if abs(cs3)*1e15 gt rq
      let rq = abs(cs3)*1e15
    end
    if flipq gt rq
      let flipq = rq
    end
  end
  if set and (qflag gt 50)
    let qflag = 50
  end
  echo "strike mode=$m q=50f flip=$&flip flagged=$&set before=$&fa3 delay_ns=$&dly vddv_min=$&vd3 vssv_max=$&vs3 qdd=$&cd3 qss=$&cs3"
  meas tran qa4 find v(xcol.xc4.q) at=169n
  meas tran qz4 find v(xcol.xc4.q) at=180n
  meas tran fa4 find v(flag) at=169.8n
  meas tran fm4 max v(flag) from=170n to=175n
  meas tran vd4 min v(xcol.vddv) from=170n to=180n
  meas tran vs4 max v(xcol.vssv) from=170n to=180n
  meas tran cd4 integ i(vrdd) from=170n to=173n
  meas tran cs4 integ i(vrss) from=170n to=173n
  let flip = abs(qz4 - qa4) gt vh
  let set = fm4 gt vh
  let tf = 175n
  if set
    meas tran tf when v(flag)=$vhs rise=1 from=170n to=175n
  end
  let dly = (tf - 170n)*1e9
  if flip
    let nflip = nflip + 1
    let flaggedpre = flaggedpre + (fa4 gt vh)
    if qcrit gt 30
      let qcrit = 30
    end
    if not set
      let missed = missed + 1
    end
    if set and (dly gt worst)
      let worst = dly
    end
    let rq = abs(cd4)*1e15
    if abs(cs4)*1e15 gt rq
      let rq = abs(cs4)*1e15
    end
    if flipq gt rq
      let flipq = rq
    end
  end
  if set and (qflag gt 30)
    let qflag = 30
  end
  echo "strike mode=$m q=30f flip=$&flip flagged=$&set before=$&fa4 delay_ns=$&dly vddv_min=$&vd4 vssv_max=$&vs4 qdd=$&cd4 qss=$&cs4"
  meas tran qa5 find v(xcol.xc5.q) at=204n
  meas tran qz5 find v(xcol.xc5.q) at=215n
  meas tran fa5 find v(flag) at=204.8n
  meas tran fm5 max v(flag) from=205n to=210n
  meas tran vd5 min v(xcol.vddv) from=205n to=215n
  meas tran vs5 max v(xcol.vssv) from=205n to=215n
  meas tran cd5 integ i(vrdd) from=205n to=208n
  meas tran cs5 integ i(vrss) from=205n to=208n
  let flip = abs(qz5 - qa5) gt vh
  let set = fm5 gt vh
  let tf = 210n
  if set
    meas tran tf when v(flag)=$vhs rise=1 from=205n to=210n
  end
  let dly = (tf - 205n)*1e9
  if flip
    let nflip = nflip + 1
    let flaggedpre = flaggedpre + (fa5 gt vh)
    if qcrit gt 20
      let qcrit = 20
    end
    if not set
      let missed = missed + 1
    end
    if set and (dly gt worst)
      let worst = dly
    end
    let rq = abs(cd5)*1e15
    if abs(cs5)*1e15 gt rq
      let rq = abs(cs5)*1e15
    end
    if flipq gt rq
      let flipq = rq
    end
  end
  if set and (qflag gt 20)
    let qflag = 20
  end
  echo "strike mode=$m q=20f flip=$&flip flagged=$&set before=$&fa5 delay_ns=$&dly vddv_min=$&vd5 vssv_max=$&vs5 qdd=$&cd5 qss=$&cs5"
  meas tran qa6 find v(xcol.xc6.q) at=239n
  meas tran qz6 find v(xcol.xc6.q) at=250n
  meas tran fa6 find v(flag) at=239.8n
  meas tran fm6 max v(flag) from=240n to=245n
  meas tran vd6 min v(xcol.vddv) from=240n to=250n
  meas tran vs6 max v(xcol.vssv) from=240n to=250n
  meas tran cd6 integ i(vrdd) from=240n to=243n
  meas tran cs6 integ i(vrss) from=240n to=243n
  let flip = abs(qz6 - qa6) gt vh
  let set = fm6 gt vh
  let tf = 245n
  if set
    meas tran tf when v(flag)=$vhs rise=1 from=240n to=245n
  end
  let dly = (tf - 240n)*1e9
  if flip
    let nflip = nflip + 1
    let flaggedpre = flaggedpre + (fa6 gt vh)
    if qcrit gt 15
      let qcrit = 15
    end
    if not set
      let missed = missed + 1
    end
    if set and (dly gt worst)
      let worst = dly
    end
    let rq = abs(cd6)*1e15
    if abs(cs6)*1e15 gt rq
      let rq = abs(cs6)*1e15
    end
    if flipq gt rq
      let flipq = rq
    end
  end
  if set and (qflag gt 15)
    let qflag = 15
  end
  echo "strike mode=$m q=15f flip=$&flip flagged=$&set before=$&fa6 delay_ns=$&dly vddv_min=$&vd6 vssv_max=$&vs6 qdd=$&cd6 qss=$&cs6"
  meas tran qa7 find v(xcol.xc7.q) at=274n
  meas tran qz7 find v(xcol.xc7.q) at=285n
  meas tran fa7 find v(flag) at=274.8n
  meas tran fm7 max v(flag) from=275n to=280n
  meas tran vd7 min v(xcol.vddv) from=275n to=285n
  meas tran vs7 max v(xcol.vssv) from=275n to=285n
  meas tran cd7 integ i(vrdd) from=275n to=278n
  meas tran cs7 integ i(vrss) from=275n to=278n
  let flip = abs(qz7 - qa7) gt vh
  let set = fm7 gt vh
  let tf = 280n
  if set
    meas tran tf when v(flag)=$vhs rise=1 from=275n to=280n
  end
  let dly = (tf - 275n)*1e9
  if flip
    let nflip = nflip + 1
    let flaggedpre = flaggedpre + (fa7 gt vh)
    if qcrit gt 10
      let qcrit = 10
    end
    if not set
      let missed = missed + 1
    end
    if set and (dly gt worst)
      let worst = dly
    end
    let rq = abs(cd7)*1e15
    if abs(cs7)*1e15 gt rq
      let rq = abs(cs7)*1e15
    end
    if flipq gt rq
      let flipq = rq
    end
  end
  if set and (qflag gt 10)
    let qflag = 10
  end
  echo "strike mode=$m q=10f flip=$&flip flagged=$&set before=$&fa7 delay_ns=$&dly vddv_min=$&vd7 vssv_max=$&vs7 qdd=$&cd7 qss=$&cs7"
  meas tran qa8 find v(xcol.xc8.q) at=309n
  meas tran qz8 find v(xcol.xc8.q) at=320n
  meas tran fa8 find v(flag) at=309.8n
  meas tran fm8 max v(flag) from=310n to=315n
  meas tran vd8 min v(xcol.vddv) from=310n to=320n
  meas tran vs8 max v(xcol.vssv) from=310n to=320n
  meas tran cd8 integ i(vrdd) from=310n to=313n
  meas tran cs8 integ i(vrss) from=310n to=313n
  let flip = abs(qz8 - qa8) gt vh
  let set = fm8 gt vh
  let tf = 315n
  if set
    meas tran tf when v(flag)=$vhs rise=1 from=310n to=315n
  end
  let dly = (tf - 310n)*1e9
  if flip
    let nflip = nflip + 1
    let flaggedpre = flaggedpre + (fa8 gt vh)
    if qcrit gt 7
      let qcrit = 7
    end
    if not set
      let missed = missed + 1
    end
    if set and (dly gt worst)
      let worst = dly
    end
    let rq = abs(cd8)*1e15
    if abs(cs8)*1e15 gt rq
      let rq = abs(cs8)*1e15
    end
    if flipq gt rq
      let flipq = rq
    end
  end
  if set and (qflag gt 7)
    let qflag = 7
  end
  echo "strike mode=$m q=7f flip=$&flip flagged=$&set before=$&fa8 delay_ns=$&dly vddv_min=$&vd8 vssv_max=$&vs8 qdd=$&cd8 qss=$&cs8"
  meas tran qa9 find v(xcol.xc9.q) at=344n
  meas tran qz9 find v(xcol.xc9.q) at=355n
  meas tran fa9 find v(flag) at=344.8n
  meas tran fm9 max v(flag) from=345n to=350n
  meas tran vd9 min v(xcol.vddv) from=345n to=355n
  meas tran vs9 max v(xcol.vssv) from=345n to=355n
  meas tran cd9 integ i(vrdd) from=345n to=348n
  meas tran cs9 integ i(vrss) from=345n to=348n
  let flip = abs(qz9 - qa9) gt vh
  let set = fm9 gt vh
  let tf = 350n
  if set
    meas tran tf when v(flag)=$vhs rise=1 from=345n to=350n
  end
  let dly = (tf - 345n)*1e9
  if flip
    let nflip = nflip + 1
    let flaggedpre = flaggedpre + (fa9 gt vh)
    if qcrit gt 5
      let qcrit = 5
    end
    if not set
      let missed = missed + 1
    end
    if set and (dly gt worst)
      let worst = dly
    end
    let rq = abs(cd9)*1e15
    if abs(cs9)*1e15 gt rq
      let rq = abs(cs9)*1e15
    end
    if flipq gt rq
      let flipq = rq
    end
  end
  if set and (qflag gt 5)
    let qflag = 5
  end
  echo "strike mode=$m q=5f flip=$&flip flagged=$&set before=$&fa9 delay_ns=$&dly vddv_min=$&vd9 vssv_max=$&vs9 qdd=$&cd9 qss=$&cs9"
  meas tran qa10 find v(xcol.xc10.q) at=379n
  meas tran qz10 find v(xcol.xc10.q) at=390n
  meas tran fa10 find v(flag) at=379.8n
  meas tran fm10 max v(flag) from=380n to=385n
  meas tran vd10 min v(xcol.vddv) from=380n to=390n
  meas tran vs10 max v(xcol.vssv) from=380n to=390n
  meas tran cd10 integ i(vrdd) from=380n to=383n
  meas tran cs10 integ i(vrss) from=380n to=383n
  let flip = abs(qz10 - qa10) gt vh
  let set = fm10 gt vh
  let tf = 385n
  if set
    meas tran tf when v(flag)=$vhs rise=1 from=380n to=385n
  end
  let dly = (tf - 380n)*1e9
  if flip
    let nflip = nflip + 1
    let flaggedpre = flaggedpre + (fa10 gt vh)
    if qcrit gt 3
      let qcrit = 3
    end
    if not set
      let missed = missed + 1
    end
    if set and (dly gt worst)
      let worst = dly
    end
    let rq = abs(cd10)*1e15
    if abs(cs10)*1e15 gt rq
      let rq = abs(cs10)*1e15
    end
    if flipq gt rq
      let flipq = rq
    end
  end
  if set and (qflag gt 3)
    let qflag = 3
  end
  echo "strike mode=$m q=3f flip=$&flip flagged=$&set before=$&fa10 delay_ns=$&dly vddv_min=$&vd10 vssv_max=$&vs10 qdd=$&cd10 qss=$&cs10"
  meas tran qa11 find v(xcol.xc11.q) at=414n
  meas tran qz11 find v(xcol.xc11.q) at=425n
  meas tran fa11 find v(flag) at=414.8n
  meas tran fm11 max v(flag) from=415n to=420n
  meas tran vd11 min v(xcol.vddv) from=415n to=425n
  meas tran vs11 max v(xcol.vssv) from=415n to=425n
  meas tran cd11 integ i(vrdd) from=415n to=418n
  meas tran cs11 integ i(vrss) from=415n to=418n
  let flip = abs(qz11 - qa11) gt vh
  let set = fm11 gt vh
  let tf = 420n
  if set
    meas tran tf when v(flag)=$vhs rise=1 from=415n to=420n
  end
  let dly = (tf - 415n)*1e9
  if flip
    let nflip = nflip + 1
    let flaggedpre = flaggedpre + (fa11 gt vh)
    if qcrit gt 2
      let qcrit = 2
    end
    if not set
      let missed = missed + 1
    end
    if set and (dly gt worst)
      let worst = dly
    end
    let rq = abs(cd11)*1e15
    if abs(cs11)*1e15 gt rq
      let rq = abs(cs11)*1e15
    end
    if flipq gt rq
      let flipq = rq
    end
  end
  if set and (qflag gt 2)
    let qflag = 2
  end
  echo "strike mode=$m q=2f flip=$&flip flagged=$&set before=$&fa11 delay_ns=$&dly vddv_min=$&vd11 vssv_max=$&vs11 qdd=$&cd11 qss=$&cs11"
  meas tran qa12 find v(xcol.xc12.q) at=449n
  meas tran qz12 find v(xcol.xc12.q) at=460n
  meas tran fa12 find v(flag) at=449.8n
  meas tran fm12 max v(flag) from=450n to=455n
  meas tran vd12 min v(xcol.vddv) from=450n to=460n
  meas tran vs12 max v(xcol.vssv) from=450n to=460n
  meas tran cd12 integ i(vrdd) from=450n to=453n
  meas tran cs12 integ i(vrss) from=450n to=453n
  let flip = abs(qz12 - qa12) gt vh
  let set = fm12 gt vh
  let tf = 455n
  if set
    meas tran tf when v(flag)=$vhs rise=1 from=450n to=455n
  end
  let dly = (tf - 450n)*1e9
  if flip
    let nflip = nflip + 1
    let flaggedpre = flaggedpre + (fa12 gt vh)
    if qcrit gt 1
      let qcrit = 1
    end
    if not set
      let missed = missed + 1
    end
    if set and (dly gt worst)
      let worst = dly
    end
    let rq = abs(cd12)*1e15
    if abs(cs12)*1e15 gt rq
      let rq = abs(cs12)*1e15
    end
    if flipq gt rq
      let flipq = rq
    end
  end
  if set and (qflag gt 1)
    let qflag = 1
  end
  echo "strike mode=$m q=1f flip=$&flip flagged=$&set before=$&fa12 delay_ns=$&dly vddv_min=$&vd12 vssv_max=$&vs12 qdd=$&cd12 qss=$&cs12"
end
echo "critical_charge_fc = $&qcrit"
echo "min_flagged_charge_fc = $&qflag"
echo "min flip rail charge on stiff rails, fC: $&flipq"
echo "flipping_strikes = $&nflip"
echo "flag_before_strike = $&flaggedpre"
let missed = missed + flaggedpre
echo "missed = $&missed"
echo "flag_delay_ns = $&worst"
.endc
.end
