* strike bench: particle strikes on a holding column

* ----------------------------------------------------------------------------
* Column, reference and loads
* ----------------------------------------------------------------------------
.include $ROOT/spice/column.spice

* the column alone is measured; stimulus buffers have their own supply
VDD    vdd    0 {vdd}
VBENCH vbench 0 {vdd}

XCOL wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pchb sae wep d q byp hold arm clr flag vbn vbp vdd 0 column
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

* sequencer outputs, rewritten for every run
VBYP  byp0   0 PWL(0 {vdd})
VHOLD hold0  0 PWL(0 0)
VARM  arm0   0 PWL(0 0)
VCLR  clr0   0 PWL(0 0)
VPD   pdref0 0 PWL(0 0)
XBBYP  byp   byp0   vbench 0 sg13g2_buf_4
XBHOLD hold  hold0  vbench 0 sg13g2_buf_4
XBARM  arm   arm0   vbench 0 sg13g2_buf_1
XBCLR  clr   clr0   vbench 0 sg13g2_buf_1
XBPD   pdref pdref0 vbench 0 sg13g2_buf_1

* sequencer timing from an access edge and from the rise of PD, which comes
* pd_after_edge after a rising clock edge. The access edges are those of the
* timing block in the access bench at 1.32, 1.2 and 1.08 V (fast_hot,
* typical, and the mean of sf_cold and fs_hot). The bypass opens after the
* sequencer's own bypass output falls at the next edge. At PD entry the hold
* ends with the shortest power-down delay of the supply's corners.
.param tper=10n
.param fast={vdd > 1.3}
.param slow={vdd < 1.1}
.param access_hold_on={fast ? 0.28n : slow ? 0.49n : 0.38n}
.param access_bypass_close={fast ? 0.54n : slow ? 0.86n : 0.66n}
.param access_hold_off={fast ? 5.29n : slow ? 5.50n : 5.40n}
.param access_bypass_open={fast ? 10.6n : slow ? 10.95n : 10.75n}
.param pd_hold_on={fast ? 0.2n : slow ? 0.35n : 0.25n}
.param pd_bypass_close={fast ? 0.46n : slow ? 0.7n : 0.53n}
.param pd_hold_off={fast ? 5.0n : 5.3n}
.param pd_arm_off={fast ? 5.4n : 5.7n}
.param pd_after_edge=2n
.csparam tper=tper
.csparam access_hold_on=access_hold_on access_bypass_close=access_bypass_close
.csparam access_hold_off=access_hold_off access_bypass_open=access_bypass_open
.csparam pd_hold_on=pd_hold_on pd_bypass_close=pd_bypass_close
.csparam pd_hold_off=pd_hold_off pd_arm_off=pd_arm_off pd_after_edge=pd_after_edge

* ----------------------------------------------------------------------------
* Strikes
* ----------------------------------------------------------------------------
* I(t) = Q/(ta-tb) (exp(-t/ta) - exp(-t/tb)), ta = 200 ps, tb = 50 ps, between
* the struck node and its bulk rail. Cell k takes its strike at ts<k> with
* charge qs<k> in mode ms<k>: 0 and 2 hit Q and QB storing 1 (n-diffusion to
* VSS), 1 and 3 hit them storing 0 (p-diffusion from VDD), -1 none. Every
* cell of a run stores st. Modes are compared as abs(m-k) < 0.5, because an
* equality test in a B-source gives 0 for some values in ngspice 45.
.param st=1 copies=1
.param ts0=1 qs0=0 ms0=-1
.param ts1=1 qs1=0 ms1=-1
.param ts2=1 qs2=0 ms2=-1
.param ts3=1 qs3=0 ms3=-1
.param ts4=1 qs4=0 ms4=-1
.param ts5=1 qs5=0 ms5=-1
.param ts6=1 qs6=0 ms6=-1
.param ts7=1 qs7=0 ms7=-1
.param ts8=1 qs8=0 ms8=-1
.param ts9=1 qs9=0 ms9=-1
.param ts10=1 qs10=0 ms10=-1
.param ts11=1 qs11=0 ms11=-1
.param ts12=1 qs12=0 ms12=-1
.param ts13=1 qs13=0 ms13=-1
.param ts14=1 qs14=0 ms14=-1
.param ts15=1 qs15=0 ms15=-1
BSQN0  xcol.xc0.q    0             I={(abs(ms0-0) < 0.5 ? qs0 : 0)}/150p*(time > ts0 ? exp(-(time-ts0)/200p)-exp(-(time-ts0)/50p) : 0)
BSQP0  vdd           xcol.xc0.q    I={(abs(ms0-1) < 0.5 ? qs0 : 0)}/150p*(time > ts0 ? exp(-(time-ts0)/200p)-exp(-(time-ts0)/50p) : 0)
BSBN0  xcol.xc0.qb   0             I={(abs(ms0-2) < 0.5 ? qs0 : 0)}/150p*(time > ts0 ? exp(-(time-ts0)/200p)-exp(-(time-ts0)/50p) : 0)
BSBP0  vdd           xcol.xc0.qb   I={(abs(ms0-3) < 0.5 ? qs0 : 0)}/150p*(time > ts0 ? exp(-(time-ts0)/200p)-exp(-(time-ts0)/50p) : 0)
BSQN1  xcol.xc1.q    0             I={(abs(ms1-0) < 0.5 ? qs1 : 0)}/150p*(time > ts1 ? exp(-(time-ts1)/200p)-exp(-(time-ts1)/50p) : 0)
BSQP1  vdd           xcol.xc1.q    I={(abs(ms1-1) < 0.5 ? qs1 : 0)}/150p*(time > ts1 ? exp(-(time-ts1)/200p)-exp(-(time-ts1)/50p) : 0)
BSBN1  xcol.xc1.qb   0             I={(abs(ms1-2) < 0.5 ? qs1 : 0)}/150p*(time > ts1 ? exp(-(time-ts1)/200p)-exp(-(time-ts1)/50p) : 0)
BSBP1  vdd           xcol.xc1.qb   I={(abs(ms1-3) < 0.5 ? qs1 : 0)}/150p*(time > ts1 ? exp(-(time-ts1)/200p)-exp(-(time-ts1)/50p) : 0)
BSQN2  xcol.xc2.q    0             I={(abs(ms2-0) < 0.5 ? qs2 : 0)}/150p*(time > ts2 ? exp(-(time-ts2)/200p)-exp(-(time-ts2)/50p) : 0)
BSQP2  vdd           xcol.xc2.q    I={(abs(ms2-1) < 0.5 ? qs2 : 0)}/150p*(time > ts2 ? exp(-(time-ts2)/200p)-exp(-(time-ts2)/50p) : 0)
BSBN2  xcol.xc2.qb   0             I={(abs(ms2-2) < 0.5 ? qs2 : 0)}/150p*(time > ts2 ? exp(-(time-ts2)/200p)-exp(-(time-ts2)/50p) : 0)
BSBP2  vdd           xcol.xc2.qb   I={(abs(ms2-3) < 0.5 ? qs2 : 0)}/150p*(time > ts2 ? exp(-(time-ts2)/200p)-exp(-(time-ts2)/50p) : 0)
BSQN3  xcol.xc3.q    0             I={(abs(ms3-0) < 0.5 ? qs3 : 0)}/150p*(time > ts3 ? exp(-(time-ts3)/200p)-exp(-(time-ts3)/50p) : 0)
BSQP3  vdd           xcol.xc3.q    I={(abs(ms3-1) < 0.5 ? qs3 : 0)}/150p*(time > ts3 ? exp(-(time-ts3)/200p)-exp(-(time-ts3)/50p) : 0)
BSBN3  xcol.xc3.qb   0             I={(abs(ms3-2) < 0.5 ? qs3 : 0)}/150p*(time > ts3 ? exp(-(time-ts3)/200p)-exp(-(time-ts3)/50p) : 0)
BSBP3  vdd           xcol.xc3.qb   I={(abs(ms3-3) < 0.5 ? qs3 : 0)}/150p*(time > ts3 ? exp(-(time-ts3)/200p)-exp(-(time-ts3)/50p) : 0)
BSQN4  xcol.xc4.q    0             I={(abs(ms4-0) < 0.5 ? qs4 : 0)}/150p*(time > ts4 ? exp(-(time-ts4)/200p)-exp(-(time-ts4)/50p) : 0)
BSQP4  vdd           xcol.xc4.q    I={(abs(ms4-1) < 0.5 ? qs4 : 0)}/150p*(time > ts4 ? exp(-(time-ts4)/200p)-exp(-(time-ts4)/50p) : 0)
BSBN4  xcol.xc4.qb   0             I={(abs(ms4-2) < 0.5 ? qs4 : 0)}/150p*(time > ts4 ? exp(-(time-ts4)/200p)-exp(-(time-ts4)/50p) : 0)
BSBP4  vdd           xcol.xc4.qb   I={(abs(ms4-3) < 0.5 ? qs4 : 0)}/150p*(time > ts4 ? exp(-(time-ts4)/200p)-exp(-(time-ts4)/50p) : 0)
BSQN5  xcol.xc5.q    0             I={(abs(ms5-0) < 0.5 ? qs5 : 0)}/150p*(time > ts5 ? exp(-(time-ts5)/200p)-exp(-(time-ts5)/50p) : 0)
BSQP5  vdd           xcol.xc5.q    I={(abs(ms5-1) < 0.5 ? qs5 : 0)}/150p*(time > ts5 ? exp(-(time-ts5)/200p)-exp(-(time-ts5)/50p) : 0)
BSBN5  xcol.xc5.qb   0             I={(abs(ms5-2) < 0.5 ? qs5 : 0)}/150p*(time > ts5 ? exp(-(time-ts5)/200p)-exp(-(time-ts5)/50p) : 0)
BSBP5  vdd           xcol.xc5.qb   I={(abs(ms5-3) < 0.5 ? qs5 : 0)}/150p*(time > ts5 ? exp(-(time-ts5)/200p)-exp(-(time-ts5)/50p) : 0)
BSQN6  xcol.xc6.q    0             I={(abs(ms6-0) < 0.5 ? qs6 : 0)}/150p*(time > ts6 ? exp(-(time-ts6)/200p)-exp(-(time-ts6)/50p) : 0)
BSQP6  vdd           xcol.xc6.q    I={(abs(ms6-1) < 0.5 ? qs6 : 0)}/150p*(time > ts6 ? exp(-(time-ts6)/200p)-exp(-(time-ts6)/50p) : 0)
BSBN6  xcol.xc6.qb   0             I={(abs(ms6-2) < 0.5 ? qs6 : 0)}/150p*(time > ts6 ? exp(-(time-ts6)/200p)-exp(-(time-ts6)/50p) : 0)
BSBP6  vdd           xcol.xc6.qb   I={(abs(ms6-3) < 0.5 ? qs6 : 0)}/150p*(time > ts6 ? exp(-(time-ts6)/200p)-exp(-(time-ts6)/50p) : 0)
BSQN7  xcol.xc7.q    0             I={(abs(ms7-0) < 0.5 ? qs7 : 0)}/150p*(time > ts7 ? exp(-(time-ts7)/200p)-exp(-(time-ts7)/50p) : 0)
BSQP7  vdd           xcol.xc7.q    I={(abs(ms7-1) < 0.5 ? qs7 : 0)}/150p*(time > ts7 ? exp(-(time-ts7)/200p)-exp(-(time-ts7)/50p) : 0)
BSBN7  xcol.xc7.qb   0             I={(abs(ms7-2) < 0.5 ? qs7 : 0)}/150p*(time > ts7 ? exp(-(time-ts7)/200p)-exp(-(time-ts7)/50p) : 0)
BSBP7  vdd           xcol.xc7.qb   I={(abs(ms7-3) < 0.5 ? qs7 : 0)}/150p*(time > ts7 ? exp(-(time-ts7)/200p)-exp(-(time-ts7)/50p) : 0)
BSQN8  xcol.xc8.q    0             I={(abs(ms8-0) < 0.5 ? qs8 : 0)}/150p*(time > ts8 ? exp(-(time-ts8)/200p)-exp(-(time-ts8)/50p) : 0)
BSQP8  vdd           xcol.xc8.q    I={(abs(ms8-1) < 0.5 ? qs8 : 0)}/150p*(time > ts8 ? exp(-(time-ts8)/200p)-exp(-(time-ts8)/50p) : 0)
BSBN8  xcol.xc8.qb   0             I={(abs(ms8-2) < 0.5 ? qs8 : 0)}/150p*(time > ts8 ? exp(-(time-ts8)/200p)-exp(-(time-ts8)/50p) : 0)
BSBP8  vdd           xcol.xc8.qb   I={(abs(ms8-3) < 0.5 ? qs8 : 0)}/150p*(time > ts8 ? exp(-(time-ts8)/200p)-exp(-(time-ts8)/50p) : 0)
BSQN9  xcol.xc9.q    0             I={(abs(ms9-0) < 0.5 ? qs9 : 0)}/150p*(time > ts9 ? exp(-(time-ts9)/200p)-exp(-(time-ts9)/50p) : 0)
BSQP9  vdd           xcol.xc9.q    I={(abs(ms9-1) < 0.5 ? qs9 : 0)}/150p*(time > ts9 ? exp(-(time-ts9)/200p)-exp(-(time-ts9)/50p) : 0)
BSBN9  xcol.xc9.qb   0             I={(abs(ms9-2) < 0.5 ? qs9 : 0)}/150p*(time > ts9 ? exp(-(time-ts9)/200p)-exp(-(time-ts9)/50p) : 0)
BSBP9  vdd           xcol.xc9.qb   I={(abs(ms9-3) < 0.5 ? qs9 : 0)}/150p*(time > ts9 ? exp(-(time-ts9)/200p)-exp(-(time-ts9)/50p) : 0)
BSQN10 xcol.xc10.q   0             I={(abs(ms10-0) < 0.5 ? qs10 : 0)}/150p*(time > ts10 ? exp(-(time-ts10)/200p)-exp(-(time-ts10)/50p) : 0)
BSQP10 vdd           xcol.xc10.q   I={(abs(ms10-1) < 0.5 ? qs10 : 0)}/150p*(time > ts10 ? exp(-(time-ts10)/200p)-exp(-(time-ts10)/50p) : 0)
BSBN10 xcol.xc10.qb  0             I={(abs(ms10-2) < 0.5 ? qs10 : 0)}/150p*(time > ts10 ? exp(-(time-ts10)/200p)-exp(-(time-ts10)/50p) : 0)
BSBP10 vdd           xcol.xc10.qb  I={(abs(ms10-3) < 0.5 ? qs10 : 0)}/150p*(time > ts10 ? exp(-(time-ts10)/200p)-exp(-(time-ts10)/50p) : 0)
BSQN11 xcol.xc11.q   0             I={(abs(ms11-0) < 0.5 ? qs11 : 0)}/150p*(time > ts11 ? exp(-(time-ts11)/200p)-exp(-(time-ts11)/50p) : 0)
BSQP11 vdd           xcol.xc11.q   I={(abs(ms11-1) < 0.5 ? qs11 : 0)}/150p*(time > ts11 ? exp(-(time-ts11)/200p)-exp(-(time-ts11)/50p) : 0)
BSBN11 xcol.xc11.qb  0             I={(abs(ms11-2) < 0.5 ? qs11 : 0)}/150p*(time > ts11 ? exp(-(time-ts11)/200p)-exp(-(time-ts11)/50p) : 0)
BSBP11 vdd           xcol.xc11.qb  I={(abs(ms11-3) < 0.5 ? qs11 : 0)}/150p*(time > ts11 ? exp(-(time-ts11)/200p)-exp(-(time-ts11)/50p) : 0)
BSQN12 xcol.xc12.q   0             I={(abs(ms12-0) < 0.5 ? qs12 : 0)}/150p*(time > ts12 ? exp(-(time-ts12)/200p)-exp(-(time-ts12)/50p) : 0)
BSQP12 vdd           xcol.xc12.q   I={(abs(ms12-1) < 0.5 ? qs12 : 0)}/150p*(time > ts12 ? exp(-(time-ts12)/200p)-exp(-(time-ts12)/50p) : 0)
BSBN12 xcol.xc12.qb  0             I={(abs(ms12-2) < 0.5 ? qs12 : 0)}/150p*(time > ts12 ? exp(-(time-ts12)/200p)-exp(-(time-ts12)/50p) : 0)
BSBP12 vdd           xcol.xc12.qb  I={(abs(ms12-3) < 0.5 ? qs12 : 0)}/150p*(time > ts12 ? exp(-(time-ts12)/200p)-exp(-(time-ts12)/50p) : 0)
BSQN13 xcol.xc13.q   0             I={(abs(ms13-0) < 0.5 ? qs13 : 0)}/150p*(time > ts13 ? exp(-(time-ts13)/200p)-exp(-(time-ts13)/50p) : 0)
BSQP13 vdd           xcol.xc13.q   I={(abs(ms13-1) < 0.5 ? qs13 : 0)}/150p*(time > ts13 ? exp(-(time-ts13)/200p)-exp(-(time-ts13)/50p) : 0)
BSBN13 xcol.xc13.qb  0             I={(abs(ms13-2) < 0.5 ? qs13 : 0)}/150p*(time > ts13 ? exp(-(time-ts13)/200p)-exp(-(time-ts13)/50p) : 0)
BSBP13 vdd           xcol.xc13.qb  I={(abs(ms13-3) < 0.5 ? qs13 : 0)}/150p*(time > ts13 ? exp(-(time-ts13)/200p)-exp(-(time-ts13)/50p) : 0)
BSQN14 xcol.xc14.q   0             I={(abs(ms14-0) < 0.5 ? qs14 : 0)}/150p*(time > ts14 ? exp(-(time-ts14)/200p)-exp(-(time-ts14)/50p) : 0)
BSQP14 vdd           xcol.xc14.q   I={(abs(ms14-1) < 0.5 ? qs14 : 0)}/150p*(time > ts14 ? exp(-(time-ts14)/200p)-exp(-(time-ts14)/50p) : 0)
BSBN14 xcol.xc14.qb  0             I={(abs(ms14-2) < 0.5 ? qs14 : 0)}/150p*(time > ts14 ? exp(-(time-ts14)/200p)-exp(-(time-ts14)/50p) : 0)
BSBP14 vdd           xcol.xc14.qb  I={(abs(ms14-3) < 0.5 ? qs14 : 0)}/150p*(time > ts14 ? exp(-(time-ts14)/200p)-exp(-(time-ts14)/50p) : 0)
BSQN15 xcol.xc15.q   0             I={(abs(ms15-0) < 0.5 ? qs15 : 0)}/150p*(time > ts15 ? exp(-(time-ts15)/200p)-exp(-(time-ts15)/50p) : 0)
BSQP15 vdd           xcol.xc15.q   I={(abs(ms15-1) < 0.5 ? qs15 : 0)}/150p*(time > ts15 ? exp(-(time-ts15)/200p)-exp(-(time-ts15)/50p) : 0)
BSBN15 xcol.xc15.qb  0             I={(abs(ms15-2) < 0.5 ? qs15 : 0)}/150p*(time > ts15 ? exp(-(time-ts15)/200p)-exp(-(time-ts15)/50p) : 0)
BSBP15 vdd           xcol.xc15.qb  I={(abs(ms15-3) < 0.5 ? qs15 : 0)}/150p*(time > ts15 ? exp(-(time-ts15)/200p)-exp(-(time-ts15)/50p) : 0)

* stiff-rail copies at the hold point, struck with cells 0 to 12 in the grid
* runs only, for the charge that each flip draws from each rail; the timing
* runs leave them out, which saves a fifth of their device evaluations
VRDD rdd 0 {vdd-0.11}
VRSS rss 0 0.11
VRBL rbl 0 {vdd}
.if (copies == 1)
XRC0  rbl rbl 0 rdd rss vdd 0 bitcell
BRQN0  xrc0.q        0             I={(abs(ms0-0) < 0.5 ? qs0 : 0)}/150p*(time > ts0 ? exp(-(time-ts0)/200p)-exp(-(time-ts0)/50p) : 0)
BRQP0  vdd           xrc0.q        I={(abs(ms0-1) < 0.5 ? qs0 : 0)}/150p*(time > ts0 ? exp(-(time-ts0)/200p)-exp(-(time-ts0)/50p) : 0)
BRBN0  xrc0.qb       0             I={(abs(ms0-2) < 0.5 ? qs0 : 0)}/150p*(time > ts0 ? exp(-(time-ts0)/200p)-exp(-(time-ts0)/50p) : 0)
BRBP0  vdd           xrc0.qb       I={(abs(ms0-3) < 0.5 ? qs0 : 0)}/150p*(time > ts0 ? exp(-(time-ts0)/200p)-exp(-(time-ts0)/50p) : 0)
XRC1  rbl rbl 0 rdd rss vdd 0 bitcell
BRQN1  xrc1.q        0             I={(abs(ms1-0) < 0.5 ? qs1 : 0)}/150p*(time > ts1 ? exp(-(time-ts1)/200p)-exp(-(time-ts1)/50p) : 0)
BRQP1  vdd           xrc1.q        I={(abs(ms1-1) < 0.5 ? qs1 : 0)}/150p*(time > ts1 ? exp(-(time-ts1)/200p)-exp(-(time-ts1)/50p) : 0)
BRBN1  xrc1.qb       0             I={(abs(ms1-2) < 0.5 ? qs1 : 0)}/150p*(time > ts1 ? exp(-(time-ts1)/200p)-exp(-(time-ts1)/50p) : 0)
BRBP1  vdd           xrc1.qb       I={(abs(ms1-3) < 0.5 ? qs1 : 0)}/150p*(time > ts1 ? exp(-(time-ts1)/200p)-exp(-(time-ts1)/50p) : 0)
XRC2  rbl rbl 0 rdd rss vdd 0 bitcell
BRQN2  xrc2.q        0             I={(abs(ms2-0) < 0.5 ? qs2 : 0)}/150p*(time > ts2 ? exp(-(time-ts2)/200p)-exp(-(time-ts2)/50p) : 0)
BRQP2  vdd           xrc2.q        I={(abs(ms2-1) < 0.5 ? qs2 : 0)}/150p*(time > ts2 ? exp(-(time-ts2)/200p)-exp(-(time-ts2)/50p) : 0)
BRBN2  xrc2.qb       0             I={(abs(ms2-2) < 0.5 ? qs2 : 0)}/150p*(time > ts2 ? exp(-(time-ts2)/200p)-exp(-(time-ts2)/50p) : 0)
BRBP2  vdd           xrc2.qb       I={(abs(ms2-3) < 0.5 ? qs2 : 0)}/150p*(time > ts2 ? exp(-(time-ts2)/200p)-exp(-(time-ts2)/50p) : 0)
XRC3  rbl rbl 0 rdd rss vdd 0 bitcell
BRQN3  xrc3.q        0             I={(abs(ms3-0) < 0.5 ? qs3 : 0)}/150p*(time > ts3 ? exp(-(time-ts3)/200p)-exp(-(time-ts3)/50p) : 0)
BRQP3  vdd           xrc3.q        I={(abs(ms3-1) < 0.5 ? qs3 : 0)}/150p*(time > ts3 ? exp(-(time-ts3)/200p)-exp(-(time-ts3)/50p) : 0)
BRBN3  xrc3.qb       0             I={(abs(ms3-2) < 0.5 ? qs3 : 0)}/150p*(time > ts3 ? exp(-(time-ts3)/200p)-exp(-(time-ts3)/50p) : 0)
BRBP3  vdd           xrc3.qb       I={(abs(ms3-3) < 0.5 ? qs3 : 0)}/150p*(time > ts3 ? exp(-(time-ts3)/200p)-exp(-(time-ts3)/50p) : 0)
XRC4  rbl rbl 0 rdd rss vdd 0 bitcell
BRQN4  xrc4.q        0             I={(abs(ms4-0) < 0.5 ? qs4 : 0)}/150p*(time > ts4 ? exp(-(time-ts4)/200p)-exp(-(time-ts4)/50p) : 0)
BRQP4  vdd           xrc4.q        I={(abs(ms4-1) < 0.5 ? qs4 : 0)}/150p*(time > ts4 ? exp(-(time-ts4)/200p)-exp(-(time-ts4)/50p) : 0)
BRBN4  xrc4.qb       0             I={(abs(ms4-2) < 0.5 ? qs4 : 0)}/150p*(time > ts4 ? exp(-(time-ts4)/200p)-exp(-(time-ts4)/50p) : 0)
BRBP4  vdd           xrc4.qb       I={(abs(ms4-3) < 0.5 ? qs4 : 0)}/150p*(time > ts4 ? exp(-(time-ts4)/200p)-exp(-(time-ts4)/50p) : 0)
XRC5  rbl rbl 0 rdd rss vdd 0 bitcell
BRQN5  xrc5.q        0             I={(abs(ms5-0) < 0.5 ? qs5 : 0)}/150p*(time > ts5 ? exp(-(time-ts5)/200p)-exp(-(time-ts5)/50p) : 0)
BRQP5  vdd           xrc5.q        I={(abs(ms5-1) < 0.5 ? qs5 : 0)}/150p*(time > ts5 ? exp(-(time-ts5)/200p)-exp(-(time-ts5)/50p) : 0)
BRBN5  xrc5.qb       0             I={(abs(ms5-2) < 0.5 ? qs5 : 0)}/150p*(time > ts5 ? exp(-(time-ts5)/200p)-exp(-(time-ts5)/50p) : 0)
BRBP5  vdd           xrc5.qb       I={(abs(ms5-3) < 0.5 ? qs5 : 0)}/150p*(time > ts5 ? exp(-(time-ts5)/200p)-exp(-(time-ts5)/50p) : 0)
XRC6  rbl rbl 0 rdd rss vdd 0 bitcell
BRQN6  xrc6.q        0             I={(abs(ms6-0) < 0.5 ? qs6 : 0)}/150p*(time > ts6 ? exp(-(time-ts6)/200p)-exp(-(time-ts6)/50p) : 0)
BRQP6  vdd           xrc6.q        I={(abs(ms6-1) < 0.5 ? qs6 : 0)}/150p*(time > ts6 ? exp(-(time-ts6)/200p)-exp(-(time-ts6)/50p) : 0)
BRBN6  xrc6.qb       0             I={(abs(ms6-2) < 0.5 ? qs6 : 0)}/150p*(time > ts6 ? exp(-(time-ts6)/200p)-exp(-(time-ts6)/50p) : 0)
BRBP6  vdd           xrc6.qb       I={(abs(ms6-3) < 0.5 ? qs6 : 0)}/150p*(time > ts6 ? exp(-(time-ts6)/200p)-exp(-(time-ts6)/50p) : 0)
XRC7  rbl rbl 0 rdd rss vdd 0 bitcell
BRQN7  xrc7.q        0             I={(abs(ms7-0) < 0.5 ? qs7 : 0)}/150p*(time > ts7 ? exp(-(time-ts7)/200p)-exp(-(time-ts7)/50p) : 0)
BRQP7  vdd           xrc7.q        I={(abs(ms7-1) < 0.5 ? qs7 : 0)}/150p*(time > ts7 ? exp(-(time-ts7)/200p)-exp(-(time-ts7)/50p) : 0)
BRBN7  xrc7.qb       0             I={(abs(ms7-2) < 0.5 ? qs7 : 0)}/150p*(time > ts7 ? exp(-(time-ts7)/200p)-exp(-(time-ts7)/50p) : 0)
BRBP7  vdd           xrc7.qb       I={(abs(ms7-3) < 0.5 ? qs7 : 0)}/150p*(time > ts7 ? exp(-(time-ts7)/200p)-exp(-(time-ts7)/50p) : 0)
XRC8  rbl rbl 0 rdd rss vdd 0 bitcell
BRQN8  xrc8.q        0             I={(abs(ms8-0) < 0.5 ? qs8 : 0)}/150p*(time > ts8 ? exp(-(time-ts8)/200p)-exp(-(time-ts8)/50p) : 0)
BRQP8  vdd           xrc8.q        I={(abs(ms8-1) < 0.5 ? qs8 : 0)}/150p*(time > ts8 ? exp(-(time-ts8)/200p)-exp(-(time-ts8)/50p) : 0)
BRBN8  xrc8.qb       0             I={(abs(ms8-2) < 0.5 ? qs8 : 0)}/150p*(time > ts8 ? exp(-(time-ts8)/200p)-exp(-(time-ts8)/50p) : 0)
BRBP8  vdd           xrc8.qb       I={(abs(ms8-3) < 0.5 ? qs8 : 0)}/150p*(time > ts8 ? exp(-(time-ts8)/200p)-exp(-(time-ts8)/50p) : 0)
XRC9  rbl rbl 0 rdd rss vdd 0 bitcell
BRQN9  xrc9.q        0             I={(abs(ms9-0) < 0.5 ? qs9 : 0)}/150p*(time > ts9 ? exp(-(time-ts9)/200p)-exp(-(time-ts9)/50p) : 0)
BRQP9  vdd           xrc9.q        I={(abs(ms9-1) < 0.5 ? qs9 : 0)}/150p*(time > ts9 ? exp(-(time-ts9)/200p)-exp(-(time-ts9)/50p) : 0)
BRBN9  xrc9.qb       0             I={(abs(ms9-2) < 0.5 ? qs9 : 0)}/150p*(time > ts9 ? exp(-(time-ts9)/200p)-exp(-(time-ts9)/50p) : 0)
BRBP9  vdd           xrc9.qb       I={(abs(ms9-3) < 0.5 ? qs9 : 0)}/150p*(time > ts9 ? exp(-(time-ts9)/200p)-exp(-(time-ts9)/50p) : 0)
XRC10 rbl rbl 0 rdd rss vdd 0 bitcell
BRQN10 xrc10.q       0             I={(abs(ms10-0) < 0.5 ? qs10 : 0)}/150p*(time > ts10 ? exp(-(time-ts10)/200p)-exp(-(time-ts10)/50p) : 0)
BRQP10 vdd           xrc10.q       I={(abs(ms10-1) < 0.5 ? qs10 : 0)}/150p*(time > ts10 ? exp(-(time-ts10)/200p)-exp(-(time-ts10)/50p) : 0)
BRBN10 xrc10.qb      0             I={(abs(ms10-2) < 0.5 ? qs10 : 0)}/150p*(time > ts10 ? exp(-(time-ts10)/200p)-exp(-(time-ts10)/50p) : 0)
BRBP10 vdd           xrc10.qb      I={(abs(ms10-3) < 0.5 ? qs10 : 0)}/150p*(time > ts10 ? exp(-(time-ts10)/200p)-exp(-(time-ts10)/50p) : 0)
XRC11 rbl rbl 0 rdd rss vdd 0 bitcell
BRQN11 xrc11.q       0             I={(abs(ms11-0) < 0.5 ? qs11 : 0)}/150p*(time > ts11 ? exp(-(time-ts11)/200p)-exp(-(time-ts11)/50p) : 0)
BRQP11 vdd           xrc11.q       I={(abs(ms11-1) < 0.5 ? qs11 : 0)}/150p*(time > ts11 ? exp(-(time-ts11)/200p)-exp(-(time-ts11)/50p) : 0)
BRBN11 xrc11.qb      0             I={(abs(ms11-2) < 0.5 ? qs11 : 0)}/150p*(time > ts11 ? exp(-(time-ts11)/200p)-exp(-(time-ts11)/50p) : 0)
BRBP11 vdd           xrc11.qb      I={(abs(ms11-3) < 0.5 ? qs11 : 0)}/150p*(time > ts11 ? exp(-(time-ts11)/200p)-exp(-(time-ts11)/50p) : 0)
XRC12 rbl rbl 0 rdd rss vdd 0 bitcell
BRQN12 xrc12.q       0             I={(abs(ms12-0) < 0.5 ? qs12 : 0)}/150p*(time > ts12 ? exp(-(time-ts12)/200p)-exp(-(time-ts12)/50p) : 0)
BRQP12 vdd           xrc12.q       I={(abs(ms12-1) < 0.5 ? qs12 : 0)}/150p*(time > ts12 ? exp(-(time-ts12)/200p)-exp(-(time-ts12)/50p) : 0)
BRBN12 xrc12.qb      0             I={(abs(ms12-2) < 0.5 ? qs12 : 0)}/150p*(time > ts12 ? exp(-(time-ts12)/200p)-exp(-(time-ts12)/50p) : 0)
BRBP12 vdd           xrc12.qb      I={(abs(ms12-3) < 0.5 ? qs12 : 0)}/150p*(time > ts12 ? exp(-(time-ts12)/200p)-exp(-(time-ts12)/50p) : 0)
.endif

* ----------------------------------------------------------------------------
* Step clamp
* ----------------------------------------------------------------------------
* ngspice cannot change its maximum step within a run, and a breakpoint every
* 10 ps costs four time points each. Two capacitors driven in quadrature at
* clampfreq are switched on over the 5 ns after each strike instead. Their
* truncation error holds the step under 8.6 ps at 13 GHz and near 4 ps at
* 26 GHz. The bench prints the longest step of every window.
.param clampfreq=13e9
VENV env 0 PWL(0 0)
BCLS cls 0 V=1+0.1*v(env)*sin(6.283185307*clampfreq*time)
BCLC clc 0 V=1+0.1*v(env)*cos(6.283185307*clampfreq*time)
CCLS cls 0 1p
CCLC clc 0 1p

* ----------------------------------------------------------------------------
* Initial state
* ----------------------------------------------------------------------------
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
.if (copies == 1)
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
.endif
.ic v(xcol.xflag.q)=0

* ----------------------------------------------------------------------------
* Runs and figures
* ----------------------------------------------------------------------------
* Clock edges fall on multiples of tper. Every run starts with the bypass
* closed, as after a wake, opens it half a cycle in, raises ARM at 10 ns and
* ends at a PD entry. Runs 0 to 3 land the charge grid in modes 0 to 3 on a
* settled column; the others carry the timing cases at the near-critical
* charge (the smallest flipping charge of the grid for that polarity) and at
* 300 fC.
*
* CLR and the capture that reports each strike follow the sequencer. On an
* idle sequencer a flag due 2.5 ns after the strike is seen at the next edge,
* captured two edges later and cleared two edges after that. While the
* capture clock still runs after a clear, the capture is the first edge after
* the flag. A strike that lands between a capture and the end of its clear is
* reported only at the recheck two edges after the clear, and the second
* clear comes two edges later. A strike before PD is reported at the capture
* after wake, so FLAG must still be high at the end of the run.
*
* A flip counts as flagged when FLAG is high 5 ns after the strike and at its
* capture. Edges are found on the sampled vectors and not by meas when, which
* fails on a missing edge and keeps its old value.
.control
set num_threads=1
setplot const
let vdd = @vhi[dc]

* case tables, charges in fC and times in ns
compose grid values 300 200 100 50 30 20 15 10 7 5 3 2 1
compose idledelay values 0 0.5 1 2 3 5
compose edgedelay values 6 5 4 3 2 1 0.5 0.1
compose aftersep values 2 5 15 40
compose beforesep values 20 40
compose pdvariant values 1 3 0 2

* Timing slots. Kinds: 1 into the idle cycle after an access, 2 before an
* access edge, 3 before PD, 4 pair across a clear, 5 pair before the clear,
* 6 at the start of CLR. Variants: 0 and 1 are n-diffusion strikes at the
* near-critical charge and 300 fC, 2 and 3 the same from p-diffusion. The
* first strike of kinds 4 to 6 waits until the capture clock has stopped, so
* that its own capture comes 22.5 to 32.5 ns after it.
let slotkind = 0*vector(80)
let slotvar = 0*vector(80)
let slotval = 0*vector(80)
let ns = 0
let v = 0
while v lt 4
  let i = 0
  while i lt 6
    let slotkind[ns] = 1
    let slotvar[ns] = v
    let slotval[ns] = idledelay[i]
    let ns = ns + 1
    let i = i + 1
  end
  let i = 0
  while i lt 8
    let slotkind[ns] = 2
    let slotvar[ns] = v
    let slotval[ns] = edgedelay[i]
    let ns = ns + 1
    let i = i + 1
  end
  let v = v + 1
end
let v = 0
while v lt 4
  let i = 0
  while i lt 4
    let slotkind[ns] = 4
    let slotvar[ns] = v
    let slotval[ns] = aftersep[i]
    let ns = ns + 1
    let i = i + 1
  end
  let i = 0
  while i lt 2
    let slotkind[ns] = 5
    let slotvar[ns] = v
    let slotval[ns] = beforesep[i]
    let ns = ns + 1
    let i = i + 1
  end
  let v = v + 2
end
let v = 0
while v lt 4
  let slotkind[ns] = 6
  let slotvar[ns] = v
  let ns = ns + 1
  let v = v + 1
end

* class tallies (grid, idle, edge, pd, paired, clear), kept in the constant
* plot because every run makes a new plot
let classflips = 0*vector(6)
let classflagged = 0*vector(6)
let classmissed = 0*vector(6)
let clears = 0
let stuck = 0
let badsources = 0

* other tallies, kept as shell variables
set missed = 0
set worst = 0
set nflip = 0
set npre = 0
set nflippre = 0
set qcrit = 1e3
set qflag = 1e3
set flipq = 1e6
set qncn = 1e3
set qncp = 1e3
set relflags = 0
set nwin = 0
set coarse = 0
set longest = 0

foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31

  * --------------------------------------------------------------------------
  * Slots of the run
  * --------------------------------------------------------------------------
  * kinds 0 grid and 7 two accesses without a strike, which begin the grid
  * runs; every run ends with one of the 32 PD cases
  let rk = 0*vector(20)
  let rv = 0*vector(20)
  let rx = 0*vector(20)
  let nrs = 0
  if $r lt 4
    let st = ($r eq 0) or ($r eq 3)
    let rk[0] = 7
    let nrs = 1
    let i = 0
    while i lt 13
      let rk[nrs] = 0
      let rv[nrs] = $r
      let rx[nrs] = i
      let nrs = nrs + 1
      let i = i + 1
    end
  else
    let st = $r - 2*floor($r/2)
    let i = $r - 4
    while i lt ns
      let rk[nrs] = slotkind[i]
      let rv[nrs] = slotvar[i]
      let rx[nrs] = slotval[i]
      let nrs = nrs + 1
      let i = i + 28
    end
  end
  let p = floor($r/8)
  let rk[nrs] = 3
  let rv[nrs] = pdvariant[p]
  let rx[nrs] = edgedelay[$r - 8*p]
  let nrs = nrs + 1

  * near-critical charges of each polarity, 300 fC where the grid found no
  * flip
  let qnc = 0*vector(2)
  let qnc[0] = $qncn
  let qnc[1] = $qncp
  if qnc[0] gt 300
    let qnc[0] = 300
  end
  if qnc[1] gt 300
    let qnc[1] = 300
  end

  * --------------------------------------------------------------------------
  * Schedule
  * --------------------------------------------------------------------------
  * strikes: time, mode, charge in fC, kind, value, first or second of its
  * slot, capture time and path (0 flag already set, 1 recheck, 2 running
  * capture clock, 3 idle sequencer, 4 after wake)
  let stt = 0*vector(24)
  let stm = 0*vector(24)
  let stq = 0*vector(24)
  let stk = 0*vector(24)
  let stv = 0*vector(24)
  let sto = 0*vector(24)
  let stcap = 0*vector(24)
  let stpath = 0*vector(24)
  let nst = 0

  * bypass transitions (1 closed), hold pulses, CLR rises
  let bt = 0*vector(40)
  let bl = 0*vector(40)
  let bt[0] = access_bypass_open
  let nbt = 1
  let ht = 0*vector(24)
  let hf = 0*vector(24)
  let nht = 0
  let clrt = 0*vector(24)
  let nclr = 0
  let caplast = -1
  let clrlast = -1

  let at = 0*vector(2)
  let am = 0*vector(2)
  let aq = 0*vector(2)
  let acc = 0*vector(2)
  let ts0 = 30n
  let tp = 0
  let js = 0
  while js lt nrs
    let kind = rk[js]
    let var = rv[js]
    let val = rx[js]
    let pol = floor(var/2)
    let big = var - 2*pol
    let mode = (1 - pol)*2*(1 - st) + pol*(1 + 2*st)
    let other = (1 - pol)*(1 + 2*st) + pol*2*(1 - st)
    let q = big*300 + (1 - big)*qnc[pol]
    let qother = qnc[1 - pol]
    if qother lt 10
      let qother = 10
    end
    let na = 1
    let nacc = 0
    let at[0] = ts0 + 5n
    let am[0] = mode
    let aq[0] = q
    let floor0 = ts0
    if kind eq 0
      let am[0] = var
      let aq[0] = grid[val]
    end
    if kind eq 1
      let acc[0] = ts0
      let nacc = 1
      let at[0] = ts0 + tper + val*1n
    end
    if kind eq 2
      let acc[0] = ts0
      let acc[1] = ts0 + 2*tper
      let nacc = 2
      let at[0] = ts0 + 2*tper - val*1n
    end
    if kind eq 3
      let acc[0] = ts0
      let nacc = 1
      let tp = ts0 + 2*tper + pd_after_edge
      let at[0] = tp - val*1n
    end
    if (kind ge 4) and (kind le 6)
      let at[0] = ts0 + 3*tper + 5n
    end
    if (kind eq 4) or (kind eq 5)
      let aq[0] = 300
      let am[1] = other
      let aq[1] = qother
      let na = 2
    end
    if kind eq 6
      let am[0] = other
      let aq[0] = qother
      let am[1] = mode
      let aq[1] = q
      let na = 2
    end
    if kind eq 7
      let acc[0] = ts0
      let acc[1] = ts0 + 2*tper
      let nacc = 2
      let na = 0
      let floor0 = ts0 + 5*tper
    end

    * accesses: hold, then the bypass closed until the falling clock edge
    let i = 0
    while i lt nacc
      let ht[nht] = acc[i] + access_hold_on
      let hf[nht] = acc[i] + access_hold_off
      let nht = nht + 1
      let bt[nbt] = acc[i] + access_bypass_close
      let bl[nbt] = 1
      let bt[nbt+1] = acc[i] + access_bypass_open
      let bl[nbt+1] = 0
      let nbt = nbt + 2
      let i = i + 1
    end

    * strikes, each with its capture and the clear it starts
    let ja = 0
    while ja lt na
      if ja eq 1
        if kind eq 4
          let at[1] = clrlast + tper + val*1n
        end
        if kind eq 5
          let at[1] = at[0] + val*1n
        end
        if kind eq 6
          let at[1] = clrlast
        end
      end
      let t = at[ja]
      let path = 4
      let cap = 0
      if kind ne 3
        if t lt caplast
          let path = 0
          let cap = caplast
        else
          if t lt clrlast + tper
            let path = 1
            let cap = clrlast + 2*tper
            let clrnew = clrlast + 4*tper
          else
            let ec = ceil((t + 2.5n)/tper - 1e-6)*tper
            let path = 2
            let cap = ec
            let clrnew = ec + 2*tper
            if ec gt clrlast + 4*tper + 1p
              let path = 3
              let cap = ec + 2*tper
              let clrnew = ec + 4*tper
            end
          end
          let clrt[nclr] = clrnew
          let nclr = nclr + 1
          let caplast = cap
          let clrlast = clrnew
        end
        let floor0 = clrlast + tper
      end
      let stt[nst] = t
      let stm[nst] = am[ja]
      let stq[nst] = aq[ja]
      let stk[nst] = kind
      let stv[nst] = val
      let sto[nst] = ja
      let stcap[nst] = cap
      let stpath[nst] = path
      let nst = nst + 1
      let ja = ja + 1
    end
    let ts0 = floor0
    let js = js + 1
  end

  * PD entry: hold, bypass closed for good, then ARM and PDREF
  let tstop = tp + tper + 1n
  let ht[nht] = tp + pd_hold_on
  let hf[nht] = tp + pd_hold_off
  let nht = nht + 1
  let bt[nbt] = tp + pd_bypass_close
  let bl[nbt] = 1
  let nbt = nbt + 1
  let i = 0
  while i lt nst
    if stpath[i] eq 4
      let stcap[i] = tstop - 10p
    end
    let i = i + 1
  end
  let relend = stt[0] - 10p

  * --------------------------------------------------------------------------
  * Parameters and sources
  * --------------------------------------------------------------------------
  let copies = $r lt 4
  alterparam st=$&st
  alterparam copies=$&copies
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let a = 1
    let b = 0
    let m = -1
    if $c lt nst
      let a = stt[$c]
      let b = stq[$c]*1e-15
      let m = stm[$c]
    end
    alterparam ts$c=$&a
    alterparam qs$c=$&b
    alterparam ms$c=$&m
  end
  reset

  * reset drops saved instance currents, so every run saves again
  save v(flag) v(hi) v(xcol.setn) v(xcol.setp) i(vrdd) i(vrss)
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save v(xcol.xc{$c}.q) @bsqn{$c}[i] @bsqp{$c}[i] @bsbn{$c}[i] @bsbp{$c}[i]
  end
  if copies
    foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12
      save @brqn{$c}[i] @brqp{$c}[i] @brbn{$c}[i] @brbp{$c}[i]
    end
  end

  let pw = 0*vector(4*nbt + 4)
  let pw[0] = 0
  let pw[1] = vdd
  let lv = vdd
  let i = 0
  while i lt nbt
    let pw[4*i + 2] = bt[i]
    let pw[4*i + 3] = lv
    let lv = vdd*bl[i]
    let pw[4*i + 4] = bt[i] + 100p
    let pw[4*i + 5] = lv
    let i = i + 1
  end
  let pw[4*nbt + 2] = tstop + 1n
  let pw[4*nbt + 3] = lv
  alter @vbyp[pwl] = pw

  let pw = 0*vector(8*nht + 4)
  let i = 0
  while i lt nht
    let pw[8*i + 2] = ht[i]
    let pw[8*i + 4] = ht[i] + 100p
    let pw[8*i + 5] = vdd
    let pw[8*i + 6] = hf[i]
    let pw[8*i + 7] = vdd
    let pw[8*i + 8] = hf[i] + 100p
    let i = i + 1
  end
  let pw[8*nht + 2] = tstop + 1n
  alter @vhold[pwl] = pw

  let pw = 0*vector(12)
  let pw[2] = 10n
  let pw[4] = 10n + 100p
  let pw[5] = vdd
  let pw[6] = tp + pd_arm_off
  let pw[7] = vdd
  let pw[8] = tp + pd_arm_off + 100p
  let pw[10] = tstop + 1n
  alter @varm[pwl] = pw

  let pw = 0*vector(8)
  let pw[2] = tp + pd_arm_off
  let pw[4] = tp + pd_arm_off + 100p
  let pw[5] = vdd
  let pw[6] = tstop + 1n
  let pw[7] = vdd
  alter @vpd[pwl] = pw

  let pw = 0*vector(8*nclr + 4)
  let i = 0
  while i lt nclr
    let pw[8*i + 2] = clrt[i]
    let pw[8*i + 4] = clrt[i] + 100p
    let pw[8*i + 5] = vdd
    let pw[8*i + 6] = clrt[i] + tper
    let pw[8*i + 7] = vdd
    let pw[8*i + 8] = clrt[i] + tper + 100p
    let i = i + 1
  end
  let pw[8*nclr + 2] = tstop + 1n
  alter @vclr[pwl] = pw

  let pw = 0*vector(10*nst + 4)
  let i = 0
  while i lt nst
    let pw[10*i + 2] = stt[i] - 20p
    let pw[10*i + 4] = stt[i] - 10p
    let pw[10*i + 5] = 1
    let pw[10*i + 6] = stt[i]
    let pw[10*i + 7] = 1
    let pw[10*i + 8] = stt[i] + 5n + 10p
    let pw[10*i + 9] = 1
    let pw[10*i + 10] = stt[i] + 5n + 20p
    let i = i + 1
  end
  let pw[10*nst + 2] = tstop + 1n
  alter @venv[pwl] = pw

  tran 1n $&tstop

  * --------------------------------------------------------------------------
  * Strike sources
  * --------------------------------------------------------------------------
  * The struck source must deliver its charge within 1% over its 5 ns window
  * and every other source nothing, or the judged figures are withheld.
  let vh = 0.5*v(hi)[0]
  let n = length(time)
  let ix = vector(n)
  let tb = time[1,n-1]
  let dt = tb - time[0,n-2]
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let m = -1
    let qq = 0
    let wm = 1 + 0*tb
    if $c lt nst
      let m = stm[$c]
      let qq = stq[$c]*1e-15
      let wm = (tb gt stt[$c]) and (tb le stt[$c] + 5n)
    end
    let tol = 1e-20
    if qq gt 0
      let tol = 0.01*qq
    end
    let k = 0
    foreach s sqn sqp sbn sbp rqn rqp rbn rbp
      let kk = k - 4*floor(k/4)
      if (k lt 4) or (copies and ($c lt 13))
        let ia = 0*vector(1)
        let ia = @b{$s}{$c}[i]
        let got = -1
        if length(ia) eq n
          let got = mean(0.5*(ia[1,n-1] + ia[0,n-2])*dt*wm)*(n - 1)
        end
        let want = qq*(m eq kk)
        if abs(got - want) gt tol
          let gf = got*1e15
          let wf = want*1e15
          echo "strike source b$s$c in run $r delivered $&gf fC against $&wf fC"
          let const.badsources = const.badsources + 1
        end
      end
      let k = k + 1
    end
  end

  * --------------------------------------------------------------------------
  * Verdicts
  * --------------------------------------------------------------------------
  let y0 = v(flag) - vh
  let y1 = v(xcol.setn) - vh
  let y2 = vh - v(xcol.setp)

  * no flag before the first strike, after the first release and the
  * accesses that begin the grid runs
  let fl = vecmax(v(flag)*(time le relend)) gt vh
  let x = $relflags + fl
  set relflags = "$&x"
  let nacc = 2*($r lt 4)
  echo "case release_only run=$r accesses=$&nacc flagged=$&fl"

  let j = 0
  while j lt nst
    let ts = stt[j]
    let kind = stk[j]
    let val = stv[j]
    let q = stq[j]
    let mode = stm[j]
    let cap = stcap[j]
    set cs = "$&j"
    let y = v(xcol.xc{$cs}.q)

    * cell node 1 ns before and 10 ns after the strike
    let tq = ts - 1n
    let i1 = vecmin(ix + n*(time lt tq))
    let i0 = i1 - 1
    let qa = y[i0] + (y[i1] - y[i0])*(tq - time[i0])/(time[i1] - time[i0])
    let tq = ts + 10n
    let i1 = vecmin(ix + n*(time lt tq))
    let i0 = i1 - 1
    let qz = y[i0] + (y[i1] - y[i0])*(tq - time[i0])/(time[i1] - time[i0])

    * flag at the strike, 5 ns after it and at its capture
    let y = v(flag)
    let i1 = vecmin(ix + n*(time lt ts))
    let fa = y[i1] gt vh
    let tq = ts + 5n
    let i1 = vecmin(ix + n*(time lt tq))
    let i0 = i1 - 1
    let f5 = (y[i0] + (y[i1] - y[i0])*(tq - time[i0])/(time[i1] - time[i0])) gt vh
    let i1 = vecmin(ix + n*(time lt cap))
    let i0 = i1 - 1
    let fc = (y[i0] + (y[i1] - y[i0])*(cap - time[i0])/(time[i1] - time[i0])) gt vh

    * edges in ns after the strike, 1e3 where there is none: the first
    * sample from the strike on that is asserted (flag low, sensor tripped),
    * then the first crossing of mid-supply after it
    let tfrom = ts - 1p
    let low = 0*vector(3)
    let rise = 0*vector(3)
    foreach s 0 1 2
      let yy = y{$s}
      let low[$s] = 1e3
      let rise[$s] = 1e3
      let k0 = vecmin(ix + n*(1 - (time ge tfrom)*(yy le 0)))
      if k0 lt n
        let low[$s] = (time[k0] - ts)*1e9
        let k1 = vecmin(ix + n*(1 - (ix gt k0)*(yy gt 0)))
        if k1 lt n
          let k2 = k1 - 1
          let rise[$s] = (time[k2] - yy[k2]*(time[k1] - time[k2])/(yy[k1] - yy[k2]) - ts)*1e9
        end
      end
    end

    * verdict
    let flip = abs(qz - qa) gt vh
    let pre = low[0] gt 0.05
    let dly = rise[0]
    let flagged = f5 and fc
    set dtext = "none"
    if (not pre) and (dly lt 1e3)
      set dtext = "$&dly"
    end
    let wm = (tb gt ts) and (tb le ts + 5n)
    let step = vecmax(dt*wm)*1e12
    let x = $nwin + 1
    set nwin = "$&x"
    if step gt 10
      let x = $coarse + 1
      set coarse = "$&x"
    end
    if step gt $longest
      set longest = "$&step"
    end

    let cls = kind - (kind eq 5) - (kind eq 6)
    if flip
      let const.classflips[cls] = const.classflips[cls] + 1
      let const.classflagged[cls] = const.classflagged[cls] + flagged
      let const.classmissed[cls] = const.classmissed[cls] + (1 - flagged)
      let x = $nflip + 1
      set nflip = "$&x"
      let x = $nflippre + pre
      set nflippre = "$&x"
      if $qcrit gt q
        set qcrit = "$&q"
      end
      if flagged
        if (not pre) and (dly gt $worst)
          set worst = "$&dly"
        end
      else
        let x = $missed + 1
        set missed = "$&x"
        * a missed flip enters the delay as 25 ns, five times the limit
        if 25 gt $worst
          set worst = 25
        end
      end
      if kind eq 0
        if (mode eq 0) or (mode eq 2)
          if $qncn gt q
            set qncn = "$&q"
          end
        else
          if $qncp gt q
            set qncp = "$&q"
          end
        end
      end
    end
    let x = $npre + pre
    set npre = "$&x"
    if flagged and (not pre) and ($qflag gt q)
      set qflag = "$&q"
    end

    * sensor release, untripped if the sensor did not trip within 5 ns
    set ntext = "untripped"
    if low[1] le 5
      set ntext = "held"
      if rise[1] lt 1e3
        let x = rise[1]
        set ntext = "$&x"
      end
    end
    set ptext = "untripped"
    if low[2] le 5
      set ptext = "held"
      if rise[2] lt 1e3
        let x = rise[2]
        set ptext = "$&x"
      end
    end

    * case name, struck node and capture
    set name = "grid"
    if kind eq 1
      set name = "idle_$&val"
    end
    if kind eq 2
      set name = "edge_$&val"
    end
    if kind eq 3
      set name = "pd_$&val"
    end
    if kind eq 4
      set name = "paired_after_clear_$&val"
    end
    if kind eq 5
      set name = "paired_before_clear_$&val"
    end
    if kind eq 6
      set name = "clear_start"
    end
    set order = ""
    if (kind eq 4) or (kind eq 5)
      set order = "_second"
      if sto[j] eq 0
        set order = "_first"
      end
    end
    if (kind eq 6) and (sto[j] eq 0)
      set name = "clear_set"
    end
    set node = "q"
    if mode ge 2
      set node = "qb"
    end
    let holds = (mode eq 0) or (mode eq 2)
    let path = stpath[j]
    set ctext = "set"
    if path eq 1
      set ctext = "recheck"
    end
    if path eq 2
      set ctext = "running"
    end
    if path eq 3
      set ctext = "idle"
    end
    if path eq 4
      set ctext = "wake"
    end
    let capns = (cap - ts)*1e9
    set tail = ""

    * charge of the flip from each rail, from the stiff-rail copy
    if (kind eq 0) and flip
      let wq = (tb gt ts) and (tb le ts + 3n)
      let ia = i(vrdd)
      let cd = mean(0.5*(ia[1,n-1] + ia[0,n-2])*dt*wq)*(n - 1)
      let ia = i(vrss)
      let cq = mean(0.5*(ia[1,n-1] + ia[0,n-2])*dt*wq)*(n - 1)
      let rq = abs(cd)*1e15
      if abs(cq)*1e15 gt rq
        let rq = abs(cq)*1e15
      end
      if $flipq gt rq
        set flipq = "$&rq"
      end
      set tail = " qdd=$&cd qss=$&cq"
    end

    echo "case $name$order run=$r q={$&q}f node=$node holds=$&holds flip=$&flip flagged=$&flagged before=$&fa at_5ns=$&f5 capture=$ctext capture_ns=$&capns at_capture=$&fc delay_ns=$dtext setn_ns=$ntext setp_ns=$ptext step_ps=$&step$tail"
    let j = j + 1
  end

  * --------------------------------------------------------------------------
  * Clears
  * --------------------------------------------------------------------------
  * A clear at least 40 ns after the last strike before it, with no strike
  * inside the pulse, must leave FLAG low 10 ns after CLR falls and at the
  * next clear. Both samples move to just before the next strike if it comes
  * earlier.
  let y = v(flag)
  let i = 0
  while i lt nclr
    let c0 = clrt[i]
    let fall = c0 + tper
    let tl = -1
    let tn = tstop
    let j = 0
    while j lt nst
      if (stt[j] lt c0) and (stt[j] gt tl)
        let tl = stt[j]
      end
      if (stt[j] ge c0) and (stt[j] lt tn)
        let tn = stt[j]
      end
      let j = j + 1
    end
    if (c0 - tl gt 40n - 1p) and (tn ge fall)
      let p1 = fall + 10n
      if tn - 10p lt p1
        let p1 = tn - 10p
      end
      let p2 = tstop - 10p
      if i lt nclr - 1
        let p2 = clrt[i+1]
      end
      if tn - 10p lt p2
        let p2 = tn - 10p
      end
      let i1 = vecmin(ix + n*(time lt p1))
      let i0 = i1 - 1
      let g1 = (y[i0] + (y[i1] - y[i0])*(p1 - time[i0])/(time[i1] - time[i0])) gt vh
      let i1 = vecmin(ix + n*(time lt p2))
      let i0 = i1 - 1
      let g2 = (y[i0] + (y[i1] - y[i0])*(p2 - time[i0])/(time[i1] - time[i0])) gt vh
      let bad = g1 or g2
      let const.clears = const.clears + 1
      let const.stuck = const.stuck + bad
      let sincens = (c0 - tl)*1e9
      let c0ns = c0*1e9
      let p1ns = (p1 - fall)*1e9
      let p2ns = (p2 - fall)*1e9
      echo "clear run=$r clr_ns=$&c0ns since_strike_ns=$&sincens first_ns=$&p1ns first_high=$&g1 second_ns=$&p2ns second_high=$&g2 stuck=$&bad"
    end
    let i = i + 1
  end
  destroy all
end

* ----------------------------------------------------------------------------
* Summary
* ----------------------------------------------------------------------------
let k = 0
foreach name grid idle edge pd paired clear
  let a = const.classflips[k]
  let b = const.classflagged[k]
  let m = const.classmissed[k]
  echo "class $name flips=$&a flagged=$&b missed=$&m"
  let k = k + 1
end
set qctext = "none"
if $qcrit lt 1e3
  set qctext = "$qcrit"
end
set qftext = "none"
if $qflag lt 1e3
  set qftext = "$qflag"
end
set qrtext = "none"
if $flipq lt 1e6
  set qrtext = "$flipq"
end
let a = const.clears
let b = const.badsources
echo "charge critical_fc=$qctext min_flagged_fc=$qftext min_flip_rail_fc=$qrtext near_critical_n_fc=$qncn near_critical_p_fc=$qncp"
echo "strikes flipping=$nflip flag_high_before=$npre flipping_with_flag_high=$nflippre"
echo "clears judged=$&a"
echo "steps windows=$nwin over_10ps=$coarse longest_ps=$longest"

* judged figures, withheld when a strike source failed
echo "release_flags = $relflags"
if b gt 0
  echo "$&b strike sources delivered other than their charge, so missed, flag_delay_ns and stuck_flags are not printed"
else
  echo "missed = $missed"
  if $nflip gt 0
    echo "flag_delay_ns = $worst"
  else
    echo "no strike flipped a cell, so there is no flag delay"
  end
  let a = const.stuck
  echo "stuck_flags = $&a"
end
.endc
.end
