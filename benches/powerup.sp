powerup: flag latches and ERR after reset, three supply ramps
* ============================================================================
* powerup.sp     flags after reset for slow and fast supply ramps
* ============================================================================
.include $ROOT/spice/sequencer_cosim.spice

* ----------------------------------------------------------------------------
* Supplies and stimulus
* ----------------------------------------------------------------------------
* Both supplies ramp from zero over tramp with RSTN and PD high, as at
* power-up. RSTN rises 20 ns after the ramp, PD falls a cycle later, and the
* run ends 16 cycles after the sequencer's wake count, with READY high.
.param tramp=2n
.param trst={tramp+20n}
.param tpd={tramp+30n}
VDD    vdd    0 PWL(0 0 {tramp} {vdd})
VBENCH vbench 0 PWL(0 0 {tramp} {vdd})
VCLK   clks   0 PULSE(0 {vdd} 5n 100p 100p 4.9n 10n)
VRSTN  rstns  0 PWL(0 0 {trst} 0 {trst+100p} {vdd})
VPD    pds    0 PWL(0 {vdd} {tpd} {vdd} {tpd+100p} 0)
VLO    lo     0 0
* no access is requested
VCEN   cen    0 {vdd}
XBCLK  clk    clks   vbench 0 sg13g2_buf_1
XBRSTN rstn   rstns  vbench 0 sg13g2_buf_1
XBPD   pd     pds    vbench 0 sg13g2_buf_1

* clock entry as in the macro
XCLKGATE clkg clk pd vdd 0 sg13g2_or2_2
XCLKBUF  clki clkg vdd 0   sg13g2_buf_8

* ----------------------------------------------------------------------------
* Sequencer, reference, sensors and flag latches
* ----------------------------------------------------------------------------
XSEQ clki rstn cen pd
+ flag0 flag1 flag2 flag3 flag4 flag5 flag6 flag7 flag8 flag9 flag10 flag11 flag12 flag13 flag14 flag15
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ byps arms pdref ready
+ clr0 clr1 clr2 clr3 clr4 clr5 clr6 clr7 clr8 clr9 clr10 clr11 clr12 clr13 clr14 clr15
+ err0 err1 err2 err3 err4 err5 err6 err7 err8 err9 err10 err11 err12 err13 err14 err15 vdd 0 sequencer
XBYPBUF byp  byps vdd 0 sg13g2_buf_8
XBYPINV bypb byps vdd 0 sg13g2_inv_8
XARMBUF arm  arms vdd 0 sg13g2_buf_4
XREF pdref vbn vbp vdd 0 reference
* est. wire: bias nets across the macro
CVBN vbn 0 1p
CVBP vbp 0 1p

* Each column's rails carry an estimated load and 1 nA of leakage, as in the
* stability bench; the cells are left out, since no set can reach a latch
* while ARM is low.
XSD0  vddv0 byp bypb lo vdd setn0 vbn vbp vdd 0 bics_vdd
XSS0  vssv0 byp bypb lo vdd setp0 vbn vbp vdd 0 bics_vss
XFL0  setn0 setp0 arm clr0 flag0 vdd 0 flaglatch
CRD0  vddv0 0 60f
RRD0  vddv0 0 1g
CRS0  vssv0 0 60f
RRS0  vdd vssv0 1g
XSD1  vddv1 byp bypb lo vdd setn1 vbn vbp vdd 0 bics_vdd
XSS1  vssv1 byp bypb lo vdd setp1 vbn vbp vdd 0 bics_vss
XFL1  setn1 setp1 arm clr1 flag1 vdd 0 flaglatch
CRD1  vddv1 0 60f
RRD1  vddv1 0 1g
CRS1  vssv1 0 60f
RRS1  vdd vssv1 1g
XSD2  vddv2 byp bypb lo vdd setn2 vbn vbp vdd 0 bics_vdd
XSS2  vssv2 byp bypb lo vdd setp2 vbn vbp vdd 0 bics_vss
XFL2  setn2 setp2 arm clr2 flag2 vdd 0 flaglatch
CRD2  vddv2 0 60f
RRD2  vddv2 0 1g
CRS2  vssv2 0 60f
RRS2  vdd vssv2 1g
XSD3  vddv3 byp bypb lo vdd setn3 vbn vbp vdd 0 bics_vdd
XSS3  vssv3 byp bypb lo vdd setp3 vbn vbp vdd 0 bics_vss
XFL3  setn3 setp3 arm clr3 flag3 vdd 0 flaglatch
CRD3  vddv3 0 60f
RRD3  vddv3 0 1g
CRS3  vssv3 0 60f
RRS3  vdd vssv3 1g
XSD4  vddv4 byp bypb lo vdd setn4 vbn vbp vdd 0 bics_vdd
XSS4  vssv4 byp bypb lo vdd setp4 vbn vbp vdd 0 bics_vss
XFL4  setn4 setp4 arm clr4 flag4 vdd 0 flaglatch
CRD4  vddv4 0 60f
RRD4  vddv4 0 1g
CRS4  vssv4 0 60f
RRS4  vdd vssv4 1g
XSD5  vddv5 byp bypb lo vdd setn5 vbn vbp vdd 0 bics_vdd
XSS5  vssv5 byp bypb lo vdd setp5 vbn vbp vdd 0 bics_vss
XFL5  setn5 setp5 arm clr5 flag5 vdd 0 flaglatch
CRD5  vddv5 0 60f
RRD5  vddv5 0 1g
CRS5  vssv5 0 60f
RRS5  vdd vssv5 1g
XSD6  vddv6 byp bypb lo vdd setn6 vbn vbp vdd 0 bics_vdd
XSS6  vssv6 byp bypb lo vdd setp6 vbn vbp vdd 0 bics_vss
XFL6  setn6 setp6 arm clr6 flag6 vdd 0 flaglatch
CRD6  vddv6 0 60f
RRD6  vddv6 0 1g
CRS6  vssv6 0 60f
RRS6  vdd vssv6 1g
XSD7  vddv7 byp bypb lo vdd setn7 vbn vbp vdd 0 bics_vdd
XSS7  vssv7 byp bypb lo vdd setp7 vbn vbp vdd 0 bics_vss
XFL7  setn7 setp7 arm clr7 flag7 vdd 0 flaglatch
CRD7  vddv7 0 60f
RRD7  vddv7 0 1g
CRS7  vssv7 0 60f
RRS7  vdd vssv7 1g
XSD8  vddv8 byp bypb lo vdd setn8 vbn vbp vdd 0 bics_vdd
XSS8  vssv8 byp bypb lo vdd setp8 vbn vbp vdd 0 bics_vss
XFL8  setn8 setp8 arm clr8 flag8 vdd 0 flaglatch
CRD8  vddv8 0 60f
RRD8  vddv8 0 1g
CRS8  vssv8 0 60f
RRS8  vdd vssv8 1g
XSD9  vddv9 byp bypb lo vdd setn9 vbn vbp vdd 0 bics_vdd
XSS9  vssv9 byp bypb lo vdd setp9 vbn vbp vdd 0 bics_vss
XFL9  setn9 setp9 arm clr9 flag9 vdd 0 flaglatch
CRD9  vddv9 0 60f
RRD9  vddv9 0 1g
CRS9  vssv9 0 60f
RRS9  vdd vssv9 1g
XSD10 vddv10 byp bypb lo vdd setn10 vbn vbp vdd 0 bics_vdd
XSS10 vssv10 byp bypb lo vdd setp10 vbn vbp vdd 0 bics_vss
XFL10 setn10 setp10 arm clr10 flag10 vdd 0 flaglatch
CRD10 vddv10 0 60f
RRD10 vddv10 0 1g
CRS10 vssv10 0 60f
RRS10 vdd vssv10 1g
XSD11 vddv11 byp bypb lo vdd setn11 vbn vbp vdd 0 bics_vdd
XSS11 vssv11 byp bypb lo vdd setp11 vbn vbp vdd 0 bics_vss
XFL11 setn11 setp11 arm clr11 flag11 vdd 0 flaglatch
CRD11 vddv11 0 60f
RRD11 vddv11 0 1g
CRS11 vssv11 0 60f
RRS11 vdd vssv11 1g
XSD12 vddv12 byp bypb lo vdd setn12 vbn vbp vdd 0 bics_vdd
XSS12 vssv12 byp bypb lo vdd setp12 vbn vbp vdd 0 bics_vss
XFL12 setn12 setp12 arm clr12 flag12 vdd 0 flaglatch
CRD12 vddv12 0 60f
RRD12 vddv12 0 1g
CRS12 vssv12 0 60f
RRS12 vdd vssv12 1g
XSD13 vddv13 byp bypb lo vdd setn13 vbn vbp vdd 0 bics_vdd
XSS13 vssv13 byp bypb lo vdd setp13 vbn vbp vdd 0 bics_vss
XFL13 setn13 setp13 arm clr13 flag13 vdd 0 flaglatch
CRD13 vddv13 0 60f
RRD13 vddv13 0 1g
CRS13 vssv13 0 60f
RRS13 vdd vssv13 1g
XSD14 vddv14 byp bypb lo vdd setn14 vbn vbp vdd 0 bics_vdd
XSS14 vssv14 byp bypb lo vdd setp14 vbn vbp vdd 0 bics_vss
XFL14 setn14 setp14 arm clr14 flag14 vdd 0 flaglatch
CRD14 vddv14 0 60f
RRD14 vddv14 0 1g
CRS14 vssv14 0 60f
RRS14 vdd vssv14 1g
XSD15 vddv15 byp bypb lo vdd setn15 vbn vbp vdd 0 bics_vdd
XSS15 vssv15 byp bypb lo vdd setp15 vbn vbp vdd 0 bics_vss
XFL15 setn15 setp15 arm clr15 flag15 vdd 0 flaglatch
CRD15 vddv15 0 60f
RRD15 vddv15 0 1g
CRS15 vssv15 0 60f
RRS15 vdd vssv15 1g

* ----------------------------------------------------------------------------
* Runs and figure
* ----------------------------------------------------------------------------
* Every FLAG and ERR must be low at the end of the run. The figure counts
* the high ones; a run that does not reach READY counts all 32. One ramp a
* run, because the co-simulated sequencer does not survive a reset.
.control
set num_threads=1
option klu
set xtrtol=7
save v(vdd) v(ready) v(flag0) v(err0) v(flag1) v(err1) v(flag2) v(err2) v(flag3) v(err3) v(flag4) v(err4) v(flag5) v(err5) v(flag6) v(err6) v(flag7) v(err7) v(flag8) v(err8) v(flag9) v(err9) v(flag10) v(err10) v(flag11) v(err11) v(flag12) v(err12) v(flag13) v(err13) v(flag14) v(err14) v(flag15) v(err15)
let tend = @vdd[pwl][2] + 300n
tran 100p $&tend 0 1n
let half = v(vdd)[length(v(vdd))-1]/2
let last = length(time) - 1
let flags = 32*(v(ready)[last] lt half)
if flags eq 0
  let flags = flags + (v(flag0)[last] gt half) + (v(err0)[last] gt half)
  let flags = flags + (v(flag1)[last] gt half) + (v(err1)[last] gt half)
  let flags = flags + (v(flag2)[last] gt half) + (v(err2)[last] gt half)
  let flags = flags + (v(flag3)[last] gt half) + (v(err3)[last] gt half)
  let flags = flags + (v(flag4)[last] gt half) + (v(err4)[last] gt half)
  let flags = flags + (v(flag5)[last] gt half) + (v(err5)[last] gt half)
  let flags = flags + (v(flag6)[last] gt half) + (v(err6)[last] gt half)
  let flags = flags + (v(flag7)[last] gt half) + (v(err7)[last] gt half)
  let flags = flags + (v(flag8)[last] gt half) + (v(err8)[last] gt half)
  let flags = flags + (v(flag9)[last] gt half) + (v(err9)[last] gt half)
  let flags = flags + (v(flag10)[last] gt half) + (v(err10)[last] gt half)
  let flags = flags + (v(flag11)[last] gt half) + (v(err11)[last] gt half)
  let flags = flags + (v(flag12)[last] gt half) + (v(err12)[last] gt half)
  let flags = flags + (v(flag13)[last] gt half) + (v(err13)[last] gt half)
  let flags = flags + (v(flag14)[last] gt half) + (v(err14)[last] gt half)
  let flags = flags + (v(flag15)[last] gt half) + (v(err15)[last] gt half)
end
let up = 0
if vecmax(v(ready)) gt half
  meas tran up when v(ready)=$&half rise=1
end
echo "ready at $&up s"
echo "flags = $&flags"
.endc
.end
