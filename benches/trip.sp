* trip bench: injected column current at which the flag sets

* ----------------------------------------------------------------------------
* Column, reference and loads
* ----------------------------------------------------------------------------
.include $ROOT/spice/column.spice

VDD    vdd    0 {vdd}
VBENCH vbench 0 {vdd}
XCOL lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo q byp bypb arm clr flag vbn vbp vdd 0 column
XREF lo vbn vbp vdd 0 reference
* est. wire: bias nets across the macro
CVBN vbn 0 1p
CVBP vbp 0 1p
XQLOAD qload q vbench 0 sg13g2_buf_1
CQLOAD q 0 10f
XFLOAD fload flag vbench 0 sg13g2_buf_1
CFLOAD flag 0 10f
VLO lo 0 0

* ----------------------------------------------------------------------------
* Controls
* ----------------------------------------------------------------------------
* the bypass opens and ARM rises at 10 ns; the ramp starts at 100 ns
VBYP  byp0  0 PWL(0 {vdd} 10n {vdd} 10.1n 0)
VBYPB bypb0 0 PWL(0 0 10n 0 10.1n {vdd})
VARM  arm0  0 PWL(0 0 10n 0 10.1n {vdd})
XBBYP  byp  byp0  vbench 0 sg13g2_buf_4
XBBYPB bypb bypb0 vbench 0 sg13g2_buf_4
XBARM  arm  arm0  vbench 0 sg13g2_buf_1
XBCLR  clr  clr0  vbench 0 sg13g2_buf_1

* injection in two ramps of 1 uA over 400 ns, slow against the sensor loop:
* first drawn from VDDV (100 to 500 ns), then pushed into VSSV (700 to
* 1100 ns). CLR at 600 ns clears the flag in between.
.param tramp=400n imax=1u
BIDD xcol.vddv 0 I=(time > 100n && time < 500n) ? imax*(time-100n)/tramp : 0
BISS vdd xcol.vssv I=(time > 700n && time < 1100n) ? imax*(time-700n)/tramp : 0
VCLR clr0 0 PWL(0 0 600n 0 600.1n {vdd} 602n {vdd} 602.1n 0)

* ----------------------------------------------------------------------------
* Leakage copy
* ----------------------------------------------------------------------------
* 16 cells with the same data on the column's own rail voltages, read
* through bench sources, give the column leakage at hold.
ECDD cdd 0 xcol.vddv 0 1
ECSS css 0 xcol.vssv 0 1
VCBL cbl 0 {vdd}
XLC0  cbl cbl 0 cdd css vdd 0 bitcell
XLC1  cbl cbl 0 cdd css vdd 0 bitcell
XLC2  cbl cbl 0 cdd css vdd 0 bitcell
XLC3  cbl cbl 0 cdd css vdd 0 bitcell
XLC4  cbl cbl 0 cdd css vdd 0 bitcell
XLC5  cbl cbl 0 cdd css vdd 0 bitcell
XLC6  cbl cbl 0 cdd css vdd 0 bitcell
XLC7  cbl cbl 0 cdd css vdd 0 bitcell
XLC8  cbl cbl 0 cdd css vdd 0 bitcell
XLC9  cbl cbl 0 cdd css vdd 0 bitcell
XLC10 cbl cbl 0 cdd css vdd 0 bitcell
XLC11 cbl cbl 0 cdd css vdd 0 bitcell
XLC12 cbl cbl 0 cdd css vdd 0 bitcell
XLC13 cbl cbl 0 cdd css vdd 0 bitcell
XLC14 cbl cbl 0 cdd css vdd 0 bitcell
XLC15 cbl cbl 0 cdd css vdd 0 bitcell

* alternating data, as in the column
.ic v(xcol.xc0.q)=0 v(xcol.xc0.qb)={vdd} v(xlc0.q)=0 v(xlc0.qb)={vdd}
.ic v(xcol.xc1.q)={vdd} v(xcol.xc1.qb)=0 v(xlc1.q)={vdd} v(xlc1.qb)=0
.ic v(xcol.xc2.q)=0 v(xcol.xc2.qb)={vdd} v(xlc2.q)=0 v(xlc2.qb)={vdd}
.ic v(xcol.xc3.q)={vdd} v(xcol.xc3.qb)=0 v(xlc3.q)={vdd} v(xlc3.qb)=0
.ic v(xcol.xc4.q)=0 v(xcol.xc4.qb)={vdd} v(xlc4.q)=0 v(xlc4.qb)={vdd}
.ic v(xcol.xc5.q)={vdd} v(xcol.xc5.qb)=0 v(xlc5.q)={vdd} v(xlc5.qb)=0
.ic v(xcol.xc6.q)=0 v(xcol.xc6.qb)={vdd} v(xlc6.q)=0 v(xlc6.qb)={vdd}
.ic v(xcol.xc7.q)={vdd} v(xcol.xc7.qb)=0 v(xlc7.q)={vdd} v(xlc7.qb)=0
.ic v(xcol.xc8.q)=0 v(xcol.xc8.qb)={vdd} v(xlc8.q)=0 v(xlc8.qb)={vdd}
.ic v(xcol.xc9.q)={vdd} v(xcol.xc9.qb)=0 v(xlc9.q)={vdd} v(xlc9.qb)=0
.ic v(xcol.xc10.q)=0 v(xcol.xc10.qb)={vdd} v(xlc10.q)=0 v(xlc10.qb)={vdd}
.ic v(xcol.xc11.q)={vdd} v(xcol.xc11.qb)=0 v(xlc11.q)={vdd} v(xlc11.qb)=0
.ic v(xcol.xc12.q)=0 v(xcol.xc12.qb)={vdd} v(xlc12.q)=0 v(xlc12.qb)={vdd}
.ic v(xcol.xc13.q)={vdd} v(xcol.xc13.qb)=0 v(xlc13.q)={vdd} v(xlc13.qb)=0
.ic v(xcol.xc14.q)=0 v(xcol.xc14.qb)={vdd} v(xlc14.q)=0 v(xlc14.qb)={vdd}
.ic v(xcol.xc15.q)={vdd} v(xcol.xc15.qb)=0 v(xlc15.q)={vdd} v(xlc15.qb)=0
.ic v(xcol.xflag.q)=0

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------
.control
set num_threads=1
save v(flag) v(vdd) i(ecdd) i(ecss)
tran 1n 1.1u
let vh = 0.5*v(vdd)[0]
set vhs = "$&vh"
meas tran leakdd find i(ecdd) at=95n
meas tran leakss find i(ecss) at=695n
let margin = 1e9
foreach s 0 1
  if $s eq 0
    let tstart = 100n
    let leak = abs(leakdd)
  else
    let tstart = 700n
    let leak = abs(leakss)
  end
  set t0 = "$&tstart"
  let t1 = tstart - 80n
  let t2 = tstart + 400n
  set t1s = "$&t1"
  set t2s = "$&t2"
  meas tran f0 max v(flag) from=$t1s to=$t0
  meas tran f1 max v(flag) from=$t0 to=$t2s
  let itrip = 1u
  if f0 gt vh
    let itrip = 0
  end
  if (f0 lt vh) and (f1 gt vh)
    meas tran ttrip when v(flag)=$vhs rise=1 from=$t0
    let itrip = 1u*(ttrip - tstart)/400n
  end
  let m = 100*itrip/leak
  let tn = itrip*1e9
  let ln = leak*1e9
  echo "sensor $s: leakage $&ln nA, trip $&tn nA, margin $&m %"
  if m lt margin
    let margin = m
  end
end
echo "margin_pct = $&margin"
.endc
.end
