mc: two cells of a column with its periphery, write and read both values
* ============================================================================
* mc.sp     read and write failures of a column slice
* ============================================================================
VDD    vdd    0  {vdd}

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
VCLK   clks   0  pwl(0 0 4.95n 0 5.05n {vdd} 9.95n {vdd} 10.05n 0 14.95n 0 15.05n {vdd} 19.95n {vdd} 20.05n 0 24.95n 0 25.05n {vdd} 29.95n {vdd} 30.05n 0 34.95n 0 35.05n {vdd} 39.95n {vdd} 40.05n 0)
VCE    ces    0  {vdd}
VWE    wes    0  pwl(0n {vdd} 24n {vdd} 24.1n 0)
VSELA  selas  0  pwl(0n {vdd} 14n {vdd} 14.1n 0 24n 0 24.1n {vdd} 34n {vdd} 34.1n 0)
VSELB  selbs  0  pwl(0n 0 14n 0 14.1n {vdd} 24n {vdd} 24.1n 0 34n 0 34.1n {vdd})
VD     ds     0  pwl(0n 0 14n 0 14.1n {vdd})

XBCLK  clk    clks   vdd 0 sg13g2_buf_1
XBCE   ce     ces    vdd 0 sg13g2_buf_1
XBWE   we     wes    vdd 0 sg13g2_buf_1
XBSELA sela   selas  vdd 0 sg13g2_buf_1
XBSELB selb   selbs  vdd 0 sg13g2_buf_1
XBD    d      ds     vdd 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Timing and wordlines
* ----------------------------------------------------------------------------
* Two of the decoder's own wordline drivers; kit buffers stand in for the
* predecode lines to keep the run short.
* The sequencer is held not ready (BYPS high), so the bypass stays closed,
* as for every access, and the wordline never waits for it.
XTIMING clk ce we lo ces byp pchb wlen sae wep hold bypr pdl vdd 0 timing
XBPH   ph     ces    vdd 0 sg13g2_buf_1
XWLA   wlen   sela   ph   wla  vdd 0 wldriver
XWLB   wlen   selb   ph   wlb  vdd 0 wldriver

* ----------------------------------------------------------------------------
* Column slice
* ----------------------------------------------------------------------------
XCA    bl blb wla vddv vssv vdd 0 bitcell
XCB    bl blb wlb vddv vssv vdd 0 bitcell
XPRE   pchb bl blb vdd       precharge
XWRITE wep d bl blb vdd 0    wdriver
XSENSE bl blb sae q vdd 0    senseamp
* rails through both sensors, bypass closed as in every access
XSVDD  vddv byp bypb hold holdb setn vbn vbp vdd 0 bics_vdd
XSVSS  vssv byp bypb hold holdb setp vbn vbp vdd 0 bics_vss
XHINV  holdb hold vdd 0 sg13g2_inv_1
XREF   lo   vbn vbp vdd 0 reference
XBBYP  byp  bypr vdd 0 sg13g2_buf_4
XBBYPB bypb lo   vdd 0 sg13g2_buf_4
VLO    lo   0    0
* est. wire: bias nets across the macro and rail straps
CVBN   vbn  0 1p
CVBP   vbp  0 1p
CVDDV  vddv 0 14f
CVSSV  vssv 0 8f
* drain junctions and leakage of the other 14 cells
XMLBL  bl   0 0 0 sg13_lv_nmos w=3.36u l=0.13u ng=1 ad=0.974p as=0.974p pd=7.30u ps=7.30u
XMLBLB blb  0 0 0 sg13_lv_nmos w=3.36u l=0.13u ng=1 ad=0.974p as=0.974p pd=7.30u ps=7.30u
* est. wire: bitlines, as in the column
CBL    bl   0 5f
CBLB   blb  0 5f

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* Gate area of the other 15 columns on the control lines, of the other 30
* access devices on each wordline, and of the row NAND3 inputs on WLEN.
XMLPCHB 0 pchb vdd vdd sg13_lv_pmos w=24u l=0.13u ng=1 ad=6.96p as=6.96p pd=48.6u ps=48.6u
XMLSAEN 0 sae  0   0   sg13_lv_nmos w=15u l=0.13u ng=1 ad=4.35p as=4.35p pd=30.6u ps=30.6u
XMLSAEP 0 sae  vdd vdd sg13_lv_pmos w=21u l=0.13u ng=1 ad=6.09p as=6.09p pd=42.6u ps=42.6u
XMLWEP  0 wep  0   0   sg13_lv_nmos w=36u l=0.13u ng=1 ad=10.4p as=10.4p pd=72.6u ps=72.6u
XMLWLA  vdd wla vdd 0  sg13_lv_nmos w=7.2u l=0.13u ng=1 ad=2.09p as=2.09p pd=15.0u ps=15.0u
XMLWLB  vdd wlb vdd 0  sg13_lv_nmos w=7.2u l=0.13u ng=1 ad=2.09p as=2.09p pd=15.0u ps=15.0u
XMLWLEN 0 wlen 0 0     sg13_lv_nmos w=9.6u l=0.13u ng=1 ad=2.78p as=2.78p pd=19.8u ps=19.8u
* est. wire: control lines and wordlines across 16 columns
CWPCHB pchb 0 10f
CWSAE  sae  0 10f
CWWEP  wep  0 10f
CWWLA  wla  0 10f
CWWLB  wlb  0 10f

XQLOAD qload q vdd 0 sg13g2_buf_1
CQLOAD q 0 10f

* every write flips its cell, and the first read flips Q
.ic v(xca.q)={vdd} v(xca.qb)=0 v(xcb.q)=0 v(xcb.qb)={vdd}
.ic v(q)={vdd} v(xsense.qk)=0

.control
set num_threads=1
* reltol 1e-3 finds the same failures as 1e-4 in 40% less time. The printed
* split moves by up to 10 mV, against a spread of 30 mV over mismatch.
* A 0.5 ns maximum step in place of the 50 ps default cuts the run by about
* 22%. Over six samples the split read within 6 mV rms of a 10 ps reference
* with either step (at most 12 mV off with 50 ps, 9 mV with 0.5 ns).
option klu reltol=1e-3
save v(vdd) v(q) v(sae) v(bl) v(blb) v(xca.q) v(xca.qb) v(xcb.q) v(xcb.qb)
tran 50p 44.5n 0 0.5n
let half = vecmax(v(vdd))/2
let failures = 0
let split = v(bl) - v(blb)

* writes: the cell node must have crossed before the next edge
meas tran w0 find v(xca.q) at=14.5n
if w0 gt half
  let failures = failures + 1
end
meas tran w1 find v(xcb.q) at=24.5n
if w1 lt half
  let failures = failures + 1
end

* reads: Q before the next edge, and the split in the right sense at SAE
let worst_split_mv = 1e3
meas tran r2 find v(q) at=34.5n
if r2 gt half
  let failures = failures + 1
end
let split2 = -1
meas tran split2 find split when v(sae)=$&half rise=1 td=25n
if split2 eq -1
  let failures = failures + 1
end
let sense2 = -1e3*split2
if sense2 lt worst_split_mv
  let worst_split_mv = sense2
end
meas tran r3 find v(q) at=44.5n
if r3 lt half
  let failures = failures + 1
end
let split3 = -1
meas tran split3 find split when v(sae)=$&half rise=1 td=35n
if split3 eq -1
  let failures = failures + 1
end
let sense3 = 1e3*split3
if sense3 lt worst_split_mv
  let worst_split_mv = sense3
end
print failures
print worst_split_mv
.endc
.end
