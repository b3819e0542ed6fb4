access: clock to Q through the read path, both values, first and last word
* ============================================================================
* access.sp     read access time of one column with its periphery
* ============================================================================
.include $ROOT/spice/column.spice

VDD    vdd    0  {vdd}

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* Inputs change 1.0 ns before each sampling edge, the macro's setup time.
VCLK   clks   0  pwl(0 0 4.95n 0 5.05n {vdd} 9.95n {vdd} 10.05n 0 14.95n 0 15.05n {vdd} 19.95n {vdd} 20.05n 0 24.95n 0 25.05n {vdd} 29.95n {vdd} 30.05n 0 34.95n 0 35.05n {vdd} 39.95n {vdd} 40.05n 0 44.95n 0 45.05n {vdd} 49.95n {vdd} 50.05n 0 54.95n 0 55.05n {vdd} 59.95n {vdd} 60.05n 0 64.95n 0 65.05n {vdd} 69.95n {vdd} 70.05n 0 74.95n 0 75.05n {vdd} 79.95n {vdd} 80.05n 0 84.95n 0 85.05n {vdd} 89.95n {vdd} 90.05n 0 94.95n 0 95.05n {vdd} 99.95n {vdd} 100.05n 0)
VCEN   cens   0  pwl(0n {vdd} 14n {vdd} 14.1n 0 94n 0 94.1n {vdd})
VWEN   wens   0  pwl(0n {vdd} 14n {vdd} 14.1n 0 34n 0 34.1n {vdd} 54n {vdd} 54.1n 0 74n 0 74.1n {vdd})
VA0    a0s    0  pwl(0n 0 24n 0 24.1n {vdd} 34n {vdd} 34.1n 0 44n 0 44.1n {vdd} 54n {vdd} 54.1n 0 64n 0 64.1n {vdd} 84n {vdd} 84.1n 0)
VA1    a1s    0  pwl(0n 0 24n 0 24.1n {vdd} 34n {vdd} 34.1n 0 44n 0 44.1n {vdd} 54n {vdd} 54.1n 0 64n 0 64.1n {vdd} 84n {vdd} 84.1n 0)
VA2    a2s    0  pwl(0n 0 24n 0 24.1n {vdd} 34n {vdd} 34.1n 0 44n 0 44.1n {vdd} 54n {vdd} 54.1n 0 64n 0 64.1n {vdd} 84n {vdd} 84.1n 0)
VA3    a3s    0  pwl(0n 0 24n 0 24.1n {vdd} 34n {vdd} 34.1n 0 44n 0 44.1n {vdd} 54n {vdd} 54.1n 0 64n 0 64.1n {vdd} 84n {vdd} 84.1n 0)
VD     ds     0  pwl(0n 0 14n 0 14.1n {vdd} 24n {vdd} 24.1n 0 64n 0 64.1n {vdd})
VREADY readys 0  {vdd}
* the sequencer's bypass output, registered from CEN at each edge
VBYPS  bypss  0  pwl(0 0 15.3n 0 15.4n {vdd} 95.3n {vdd} 95.4n 0)
VPD    pds    0  0
VARM   arms   0  {vdd}
VCLR   clrs   0  0
VPDREF pdrefs 0  0

XBCLK  clk    clks   vdd 0 sg13g2_buf_1
XBCEN  cen    cens   vdd 0 sg13g2_buf_1
XBWEN  wen    wens   vdd 0 sg13g2_buf_1
XBA0   a0     a0s    vdd 0 sg13g2_buf_1
XBA1   a1     a1s    vdd 0 sg13g2_buf_1
XBA2   a2     a2s    vdd 0 sg13g2_buf_1
XBA3   a3     a3s    vdd 0 sg13g2_buf_1
XBD    d      ds     vdd 0 sg13g2_buf_1
XBRDY  ready  readys vdd 0 sg13g2_buf_1
XBPDR  pdref  pdrefs vdd 0 sg13g2_buf_1
XBBYPS byps   bypss  vdd 0 sg13g2_buf_1
XBPD   pd     pds    vdd 0 sg13g2_buf_1
XBCLR  clr    clrs   vdd 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Clock entry and registers, as in the macro
* ----------------------------------------------------------------------------
XCLKBUF clki  clk    vdd 0 sg13g2_buf_8
XRCEN  clki cen  cenq vdd 0 inreg
XRWEN  clki wen  wenq vdd 0 inreg
XRA0   clki a0   aq0  vdd 0 inreg
XRA1   clki a1   aq1  vdd 0 inreg
XRA2   clki a2   aq2  vdd 0 inreg
XRA3   clki a3   aq3  vdd 0 inreg
XRD    clki d    dq   vdd 0 inreg
XCEGATE ce cenq ready vdd 0 sg13g2_nor2b_1
XWEINV  we wenq vdd 0       sg13g2_inv_1

* ----------------------------------------------------------------------------
* Timing, decoder and column
* ----------------------------------------------------------------------------
XTIMING clki ce we pd byps byp pchb wlen sae wep hold bypr pdl vdd 0 timing
XROWDEC aq0 aq1 aq2 aq3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7
+ wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 rowdec
XCOL wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7
+ wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pchb sae wep dq q byp hold arm clr flag vbn vbp vdd 0 column

* bypass and hold as in the macro, the sequencer ready
XBBYP  byp    bypr   vdd 0 sg13g2_buf_8
XBARM  arm    arms   vdd 0 sg13g2_buf_4

XREF   pdref vbn vbp vdd 0 reference

* ----------------------------------------------------------------------------
* Loads of the other 15 columns
* ----------------------------------------------------------------------------
* Gate area of 15 precharge stages, sense amplifiers and write drivers, and
* of 30 access devices on each wordline.
XMLPCHB 0 pchb vdd vdd sg13_lv_pmos w=24u l=0.13u ng=1 ad=6.96p as=6.96p pd=48.6u ps=48.6u
XMLSAEN 0 sae  0   0   sg13_lv_nmos w=15u l=0.13u ng=1 ad=4.35p as=4.35p pd=30.6u ps=30.6u
XMLSAEP 0 sae  vdd vdd sg13_lv_pmos w=21u l=0.13u ng=1 ad=6.09p as=6.09p pd=42.6u ps=42.6u
XMLWEP  0 wep  0   0   sg13_lv_nmos w=36u l=0.13u ng=1 ad=10.4p as=10.4p pd=72.6u ps=72.6u
XMLWL0  vdd wl0  vdd 0 sg13_lv_nmos w=7.2u l=0.13u ng=1 ad=2.09p as=2.09p pd=15.0u ps=15.0u
XMLWL1  vdd wl1  vdd 0 sg13_lv_nmos w=7.2u l=0.13u ng=1 ad=2.09p as=2.09p pd=15.0u ps=15.0u
XMLWL2  vdd wl2  vdd 0 sg13_lv_nmos w=7.2u l=0.13u ng=1 ad=2.09p as=2.09p pd=15.0u ps=15.0u
XMLWL3  vdd wl3  vdd 0 sg13_lv_nmos w=7.2u l=0.13u ng=1 ad=2.09p as=2.09p pd=15.0u ps=15.0u
XMLWL4  vdd wl4  vdd 0 sg13_lv_nmos w=7.2u l=0.13u ng=1 ad=2.09p as=2.09p pd=15.0u ps=15.0u
XMLWL5  vdd wl5  vdd 0 sg13_lv_nmos w=7.2u l=0.13u ng=1 ad=2.09p as=2.09p pd=15.0u ps=15.0u
XMLWL6  vdd wl6  vdd 0 sg13_lv_nmos w=7.2u l=0.13u ng=1 ad=2.09p as=2.09p pd=15.0u ps=15.0u
XMLWL7  vdd wl7  vdd 0 sg13_lv_nmos w=7.2u l=0.13u ng=1 ad=2.09p as=2.09p pd=15.0u ps=15.0u
XMLWL8  vdd wl8  vdd 0 sg13_lv_nmos w=7.2u l=0.13u ng=1 ad=2.09p as=2.09p pd=15.0u ps=15.0u
XMLWL9  vdd wl9  vdd 0 sg13_lv_nmos w=7.2u l=0.13u ng=1 ad=2.09p as=2.09p pd=15.0u ps=15.0u
XMLWL10 vdd wl10 vdd 0 sg13_lv_nmos w=7.2u l=0.13u ng=1 ad=2.09p as=2.09p pd=15.0u ps=15.0u
XMLWL11 vdd wl11 vdd 0 sg13_lv_nmos w=7.2u l=0.13u ng=1 ad=2.09p as=2.09p pd=15.0u ps=15.0u
XMLWL12 vdd wl12 vdd 0 sg13_lv_nmos w=7.2u l=0.13u ng=1 ad=2.09p as=2.09p pd=15.0u ps=15.0u
XMLWL13 vdd wl13 vdd 0 sg13_lv_nmos w=7.2u l=0.13u ng=1 ad=2.09p as=2.09p pd=15.0u ps=15.0u
XMLWL14 vdd wl14 vdd 0 sg13_lv_nmos w=7.2u l=0.13u ng=1 ad=2.09p as=2.09p pd=15.0u ps=15.0u
XMLWL15 vdd wl15 vdd 0 sg13_lv_nmos w=7.2u l=0.13u ng=1 ad=2.09p as=2.09p pd=15.0u ps=15.0u
* est. load: the local bypass drivers of 15 more columns on the bypass line,
* their hold switches and HOLDB inverters on the hold line
CLBYP  byp  0 40f
CLHOLD hold 0 100f
* est. wire: control lines and wordlines across 16 columns
CWBYP  byp  0 10f
CWHOLD hold 0 10f
CWPCHB pchb 0 10f
CWSAE  sae  0 10f
CWWEP  wep  0 10f
CWWL0  wl0  0 10f
CWWL1  wl1  0 10f
CWWL2  wl2  0 10f
CWWL3  wl3  0 10f
CWWL4  wl4  0 10f
CWWL5  wl5  0 10f
CWWL6  wl6  0 10f
CWWL7  wl7  0 10f
CWWL8  wl8  0 10f
CWWL9  wl9  0 10f
CWWL10 wl10 0 10f
CWWL11 wl11 0 10f
CWWL12 wl12 0 10f
CWWL13 wl13 0 10f
CWWL14 wl14 0 10f
CWWL15 wl15 0 10f

* Q load
XQLOAD qload q vdd 0 sg13g2_buf_1
CQLOAD q 0 10f

* ----------------------------------------------------------------------------
* Initial state
* ----------------------------------------------------------------------------
* Registers start idle and the tested cells hold the opposite of their first
* write, so every write flips its cell.
.ic v(xrcen.s)=0 v(xrwen.s)=0 v(xra0.s)={vdd} v(xra1.s)={vdd} v(xra2.s)={vdd} v(xra3.s)={vdd} v(xrd.s)={vdd}
.ic v(xcol.xc0.q)=0 v(xcol.xc0.qb)={vdd} v(xcol.xc15.q)={vdd} v(xcol.xc15.qb)=0
.ic v(q)=0 v(xcol.xsense.qk)={vdd}

.control
set num_threads=1
option klu
save v(vdd) v(clk) v(q)
tran 50p 103n

* clock rise to Q, every read
let half = vecmax(v(vdd))/2
let read3_ns = -1
meas tran read3_ns trig v(clk) val=$&half rise=1 td=34n targ v(q) val=$&half rise=1 td=35n
let read4_ns = -1
meas tran read4_ns trig v(clk) val=$&half rise=1 td=44n targ v(q) val=$&half fall=1 td=45n
let read7_ns = -1
meas tran read7_ns trig v(clk) val=$&half rise=1 td=74n targ v(q) val=$&half rise=1 td=75n
let read8_ns = -1
meas tran read8_ns trig v(clk) val=$&half rise=1 td=84n targ v(q) val=$&half fall=1 td=85n

* data just before the next edge
meas tran q3 find v(q) at=44.5n
meas tran q4 find v(q) at=54.5n
meas tran q7 find v(q) at=84.5n
meas tran q8 find v(q) at=94.5n

* worst read, or a failing figure when a read was wrong or missing
let read_ns = 0
let bad = 0
if read3_ns le 0 or read3_ns gt 9n
  let bad = 1
end
if q3 lt 0.8*half*2
  let bad = 1
end
if read3_ns*1e9 gt read_ns
  let read_ns = read3_ns*1e9
end
if read4_ns le 0 or read4_ns gt 9n
  let bad = 1
end
if q4 gt 0.2*half*2
  let bad = 1
end
if read4_ns*1e9 gt read_ns
  let read_ns = read4_ns*1e9
end
if read7_ns le 0 or read7_ns gt 9n
  let bad = 1
end
if q7 lt 0.8*half*2
  let bad = 1
end
if read7_ns*1e9 gt read_ns
  let read_ns = read7_ns*1e9
end
if read8_ns le 0 or read8_ns gt 9n
  let bad = 1
end
if q8 gt 0.2*half*2
  let bad = 1
end
if read8_ns*1e9 gt read_ns
  let read_ns = read8_ns*1e9
end
if bad
  let read_ns = 99
end
print read_ns
.endc
.end
