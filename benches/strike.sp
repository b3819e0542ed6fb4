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
* holding: wordlines low, precharge on standby, sense and write idle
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
XBPCH pchb hi vbench 0 sg13g2_buf_1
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

* CLR pulses 15 ns after each strike
VCLR clr0 0 PWL(0 0
+ 45n 0 45.1n {vdd} 47n {vdd} 47.1n 0
+ 75n 0 75.1n {vdd} 77n {vdd} 77.1n 0
+ 105n 0 105.1n {vdd} 107n {vdd} 107.1n 0
+ 135n 0 135.1n {vdd} 137n {vdd} 137.1n 0
+ 165n 0 165.1n {vdd} 167n {vdd} 167.1n 0
+ 195n 0 195.1n {vdd} 197n {vdd} 197.1n 0
+ 225n 0 225.1n {vdd} 227n {vdd} 227.1n 0
+ 255n 0 255.1n {vdd} 257n {vdd} 257.1n 0
+ 285n 0 285.1n {vdd} 287n {vdd} 287.1n 0
+ 315n 0 315.1n {vdd} 317n {vdd} 317.1n 0
+ 345n 0 345.1n {vdd} 347n {vdd} 347.1n 0
+ 375n 0 375.1n {vdd} 377n {vdd} 377.1n 0
+ 405n 0 405.1n {vdd} 407n {vdd} 407.1n 0
+ )
XBCLR clr clr0 vbench 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Strikes
* ----------------------------------------------------------------------------
* I(t) = Q/(ta-tb) (exp(-t/ta) - exp(-t/tb)), ta = 200 ps, tb = 50 ps, between
* the struck node and its bulk rail. mode 0 and 2 hit Q and QB storing 1
* (n-diffusion to VSS), mode 1 and 3 hit them storing 0 (p-diffusion from
* VDD). Cell k takes the k-th charge; a stiff-rail copy takes the same
* strike to give the charge of the flip.
.param mode=0
.param st={(mode==0 || mode==3) ? 1 : 0}
.param t0=30n q0=1f
.param t1=60n q1=2f
.param t2=90n q2=3f
.param t3=120n q3=5f
.param t4=150n q4=7f
.param t5=180n q5=10f
.param t6=210n q6=15f
.param t7=240n q7=20f
.param t8=270n q8=30f
.param t9=300n q9=50f
.param t10=330n q10=100f
.param t11=360n q11=200f
.param t12=390n q12=300f
.func strike(q, t0) {time > t0 ? q/150p*(exp(-(time-t0)/200p)-exp(-(time-t0)/50p)) : 0}
BSQN0  xcol.xc0.q  0  I={mode==0 ? 1 : 0}*strike(q0, t0)
BSQP0  vdd xcol.xc0.q  I={mode==1 ? 1 : 0}*strike(q0, t0)
BSBN0  xcol.xc0.qb 0  I={mode==2 ? 1 : 0}*strike(q0, t0)
BSBP0  vdd xcol.xc0.qb I={mode==3 ? 1 : 0}*strike(q0, t0)
BSQN1  xcol.xc1.q  0  I={mode==0 ? 1 : 0}*strike(q1, t1)
BSQP1  vdd xcol.xc1.q  I={mode==1 ? 1 : 0}*strike(q1, t1)
BSBN1  xcol.xc1.qb 0  I={mode==2 ? 1 : 0}*strike(q1, t1)
BSBP1  vdd xcol.xc1.qb I={mode==3 ? 1 : 0}*strike(q1, t1)
BSQN2  xcol.xc2.q  0  I={mode==0 ? 1 : 0}*strike(q2, t2)
BSQP2  vdd xcol.xc2.q  I={mode==1 ? 1 : 0}*strike(q2, t2)
BSBN2  xcol.xc2.qb 0  I={mode==2 ? 1 : 0}*strike(q2, t2)
BSBP2  vdd xcol.xc2.qb I={mode==3 ? 1 : 0}*strike(q2, t2)
BSQN3  xcol.xc3.q  0  I={mode==0 ? 1 : 0}*strike(q3, t3)
BSQP3  vdd xcol.xc3.q  I={mode==1 ? 1 : 0}*strike(q3, t3)
BSBN3  xcol.xc3.qb 0  I={mode==2 ? 1 : 0}*strike(q3, t3)
BSBP3  vdd xcol.xc3.qb I={mode==3 ? 1 : 0}*strike(q3, t3)
BSQN4  xcol.xc4.q  0  I={mode==0 ? 1 : 0}*strike(q4, t4)
BSQP4  vdd xcol.xc4.q  I={mode==1 ? 1 : 0}*strike(q4, t4)
BSBN4  xcol.xc4.qb 0  I={mode==2 ? 1 : 0}*strike(q4, t4)
BSBP4  vdd xcol.xc4.qb I={mode==3 ? 1 : 0}*strike(q4, t4)
BSQN5  xcol.xc5.q  0  I={mode==0 ? 1 : 0}*strike(q5, t5)
BSQP5  vdd xcol.xc5.q  I={mode==1 ? 1 : 0}*strike(q5, t5)
BSBN5  xcol.xc5.qb 0  I={mode==2 ? 1 : 0}*strike(q5, t5)
BSBP5  vdd xcol.xc5.qb I={mode==3 ? 1 : 0}*strike(q5, t5)
BSQN6  xcol.xc6.q  0  I={mode==0 ? 1 : 0}*strike(q6, t6)
BSQP6  vdd xcol.xc6.q  I={mode==1 ? 1 : 0}*strike(q6, t6)
BSBN6  xcol.xc6.qb 0  I={mode==2 ? 1 : 0}*strike(q6, t6)
BSBP6  vdd xcol.xc6.qb I={mode==3 ? 1 : 0}*strike(q6, t6)
BSQN7  xcol.xc7.q  0  I={mode==0 ? 1 : 0}*strike(q7, t7)
BSQP7  vdd xcol.xc7.q  I={mode==1 ? 1 : 0}*strike(q7, t7)
BSBN7  xcol.xc7.qb 0  I={mode==2 ? 1 : 0}*strike(q7, t7)
BSBP7  vdd xcol.xc7.qb I={mode==3 ? 1 : 0}*strike(q7, t7)
BSQN8  xcol.xc8.q  0  I={mode==0 ? 1 : 0}*strike(q8, t8)
BSQP8  vdd xcol.xc8.q  I={mode==1 ? 1 : 0}*strike(q8, t8)
BSBN8  xcol.xc8.qb 0  I={mode==2 ? 1 : 0}*strike(q8, t8)
BSBP8  vdd xcol.xc8.qb I={mode==3 ? 1 : 0}*strike(q8, t8)
BSQN9  xcol.xc9.q  0  I={mode==0 ? 1 : 0}*strike(q9, t9)
BSQP9  vdd xcol.xc9.q  I={mode==1 ? 1 : 0}*strike(q9, t9)
BSBN9  xcol.xc9.qb 0  I={mode==2 ? 1 : 0}*strike(q9, t9)
BSBP9  vdd xcol.xc9.qb I={mode==3 ? 1 : 0}*strike(q9, t9)
BSQN10 xcol.xc10.q  0  I={mode==0 ? 1 : 0}*strike(q10, t10)
BSQP10 vdd xcol.xc10.q  I={mode==1 ? 1 : 0}*strike(q10, t10)
BSBN10 xcol.xc10.qb 0  I={mode==2 ? 1 : 0}*strike(q10, t10)
BSBP10 vdd xcol.xc10.qb I={mode==3 ? 1 : 0}*strike(q10, t10)
BSQN11 xcol.xc11.q  0  I={mode==0 ? 1 : 0}*strike(q11, t11)
BSQP11 vdd xcol.xc11.q  I={mode==1 ? 1 : 0}*strike(q11, t11)
BSBN11 xcol.xc11.qb 0  I={mode==2 ? 1 : 0}*strike(q11, t11)
BSBP11 vdd xcol.xc11.qb I={mode==3 ? 1 : 0}*strike(q11, t11)
BSQN12 xcol.xc12.q  0  I={mode==0 ? 1 : 0}*strike(q12, t12)
BSQP12 vdd xcol.xc12.q  I={mode==1 ? 1 : 0}*strike(q12, t12)
BSBN12 xcol.xc12.qb 0  I={mode==2 ? 1 : 0}*strike(q12, t12)
BSBP12 vdd xcol.xc12.qb I={mode==3 ? 1 : 0}*strike(q12, t12)

* stiff-rail copy at the hold point, for the charge of each flip
VRDD rdd 0 {vdd-0.11}
VRSS rss 0 0.11
VRBL rbl 0 {vdd}
XRC rbl rbl 0 rdd rss vdd 0 bitcell
BRQN xrc.q  0  I={mode==0 ? 1 : 0}*(strike(q0, t0) + strike(q1, t1) + strike(q2, t2) + strike(q3, t3) + strike(q4, t4) + strike(q5, t5) + strike(q6, t6) + strike(q7, t7) + strike(q8, t8) + strike(q9, t9) + strike(q10, t10) + strike(q11, t11) + strike(q12, t12))
BRQP vdd xrc.q  I={mode==1 ? 1 : 0}*(strike(q0, t0) + strike(q1, t1) + strike(q2, t2) + strike(q3, t3) + strike(q4, t4) + strike(q5, t5) + strike(q6, t6) + strike(q7, t7) + strike(q8, t8) + strike(q9, t9) + strike(q10, t10) + strike(q11, t11) + strike(q12, t12))
BRBN xrc.qb 0  I={mode==2 ? 1 : 0}*(strike(q0, t0) + strike(q1, t1) + strike(q2, t2) + strike(q3, t3) + strike(q4, t4) + strike(q5, t5) + strike(q6, t6) + strike(q7, t7) + strike(q8, t8) + strike(q9, t9) + strike(q10, t10) + strike(q11, t11) + strike(q12, t12))
BRBP vdd xrc.qb I={mode==3 ? 1 : 0}*(strike(q0, t0) + strike(q1, t1) + strike(q2, t2) + strike(q3, t3) + strike(q4, t4) + strike(q5, t5) + strike(q6, t6) + strike(q7, t7) + strike(q8, t8) + strike(q9, t9) + strike(q10, t10) + strike(q11, t11) + strike(q12, t12))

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
.ic v(xrc.q)={st*vdd} v(xrc.qb)={vdd-st*vdd} v(xcol.xflag.q)=0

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
save v(flag) v(xcol.vddv) v(xcol.vssv) i(vrdd) i(vrss)
save v(xcol.xc0.q) v(xrc.q)
save v(xcol.xc1.q) v(xrc.q)
save v(xcol.xc2.q) v(xrc.q)
save v(xcol.xc3.q) v(xrc.q)
save v(xcol.xc4.q) v(xrc.q)
save v(xcol.xc5.q) v(xrc.q)
save v(xcol.xc6.q) v(xrc.q)
save v(xcol.xc7.q) v(xrc.q)
save v(xcol.xc8.q) v(xrc.q)
save v(xcol.xc9.q) v(xrc.q)
save v(xcol.xc10.q) v(xrc.q)
save v(xcol.xc11.q) v(xrc.q)
save v(xcol.xc12.q) v(xrc.q)
let qs = vector(13)
let qs[0] = 1
let qs[0] = 1
let qs[1] = 2
let qs[2] = 3
let qs[3] = 5
let qs[4] = 7
let qs[5] = 10
let qs[6] = 15
let qs[7] = 20
let qs[8] = 30
let qs[9] = 50
let qs[10] = 100
let qs[11] = 200
let qs[12] = 300
foreach m 0 1 2 3
  alterparam mode=$m
  reset
  tran 20p 420n
  let vh = 0.5*v(hi)[0]
  meas tran qa0 find v(xcol.xc0.q) at=29n
  meas tran qz0 find v(xcol.xc0.q) at=40n
  meas tran fa0 find v(flag) at=29.8n
  meas tran fm0 max v(flag) from=30n to=35n
  meas tran vd0 min v(xcol.vddv) from=30n to=40n
  meas tran vs0 max v(xcol.vssv) from=30n to=40n
  meas tran cd0 integ i(vrdd) from=30n to=40n
  meas tran cs0 integ i(vrss) from=30n to=40n
  let flip = abs(qz0 - qa0) > vh
  let set = fm0 > vh
  let tf = 35n
  if set
    meas tran tf when v(flag)=vh rise=1 from=30n to=35n
  end
  let dly = (tf - 30n)*1e9
  let flaggedpre = flaggedpre + (fa0 > vh)
  if flip
    let nflip = nflip + 1
    let qcrit = qcrit < 1 ? qcrit : 1
    let missed = missed + (set ? 0 : 1)
    let worst = (set && (dly > worst)) ? dly : worst
    let rq = abs(cd0) > abs(cs0) ? abs(cd0) : abs(cs0)
    let flipq = flipq < rq*1e15 ? flipq : rq*1e15
  end
  if set
    let qflag = qflag < 1 ? qflag : 1
  end
  echo "strike mode=$m q=1f flip=$&flip flagged=$&set delay_ns=$&dly vddv_min=$&vd0 vssv_max=$&vs0 qdd_fc=$&cd0 qss_fc=$&cs0"
  meas tran qa1 find v(xcol.xc1.q) at=59n
  meas tran qz1 find v(xcol.xc1.q) at=70n
  meas tran fa1 find v(flag) at=59.8n
  meas tran fm1 max v(flag) from=60n to=65n
  meas tran vd1 min v(xcol.vddv) from=60n to=70n
  meas tran vs1 max v(xcol.vssv) from=60n to=70n
  meas tran cd1 integ i(vrdd) from=60n to=70n
  meas tran cs1 integ i(vrss) from=60n to=70n
  let flip = abs(qz1 - qa1) > vh
  let set = fm1 > vh
  let tf = 65n
  if set
    meas tran tf when v(flag)=vh rise=1 from=60n to=65n
  end
  let dly = (tf - 60n)*1e9
  let flaggedpre = flaggedpre + (fa1 > vh)
  if flip
    let nflip = nflip + 1
    let qcrit = qcrit < 2 ? qcrit : 2
    let missed = missed + (set ? 0 : 1)
    let worst = (set && (dly > worst)) ? dly : worst
    let rq = abs(cd1) > abs(cs1) ? abs(cd1) : abs(cs1)
    let flipq = flipq < rq*1e15 ? flipq : rq*1e15
  end
  if set
    let qflag = qflag < 2 ? qflag : 2
  end
  echo "strike mode=$m q=2f flip=$&flip flagged=$&set delay_ns=$&dly vddv_min=$&vd1 vssv_max=$&vs1 qdd_fc=$&cd1 qss_fc=$&cs1"
  meas tran qa2 find v(xcol.xc2.q) at=89n
  meas tran qz2 find v(xcol.xc2.q) at=100n
  meas tran fa2 find v(flag) at=89.8n
  meas tran fm2 max v(flag) from=90n to=95n
  meas tran vd2 min v(xcol.vddv) from=90n to=100n
  meas tran vs2 max v(xcol.vssv) from=90n to=100n
  meas tran cd2 integ i(vrdd) from=90n to=100n
  meas tran cs2 integ i(vrss) from=90n to=100n
  let flip = abs(qz2 - qa2) > vh
  let set = fm2 > vh
  let tf = 95n
  if set
    meas tran tf when v(flag)=vh rise=1 from=90n to=95n
  end
  let dly = (tf - 90n)*1e9
  let flaggedpre = flaggedpre + (fa2 > vh)
  if flip
    let nflip = nflip + 1
    let qcrit = qcrit < 3 ? qcrit : 3
    let missed = missed + (set ? 0 : 1)
    let worst = (set && (dly > worst)) ? dly : worst
    let rq = abs(cd2) > abs(cs2) ? abs(cd2) : abs(cs2)
    let flipq = flipq < rq*1e15 ? flipq : rq*1e15
  end
  if set
    let qflag = qflag < 3 ? qflag : 3
  end
  echo "strike mode=$m q=3f flip=$&flip flagged=$&set delay_ns=$&dly vddv_min=$&vd2 vssv_max=$&vs2 qdd_fc=$&cd2 qss_fc=$&cs2"
  meas tran qa3 find v(xcol.xc3.q) at=119n
  meas tran qz3 find v(xcol.xc3.q) at=130n
  meas tran fa3 find v(flag) at=119.8n
  meas tran fm3 max v(flag) from=120n to=125n
  meas tran vd3 min v(xcol.vddv) from=120n to=130n
  meas tran vs3 max v(xcol.vssv) from=120n to=130n
  meas tran cd3 integ i(vrdd) from=120n to=130n
  meas tran cs3 integ i(vrss) from=120n to=130n
  let flip = abs(qz3 - qa3) > vh
  let set = fm3 > vh
  let tf = 125n
  if set
    meas tran tf when v(flag)=vh rise=1 from=120n to=125n
  end
  let dly = (tf - 120n)*1e9
  let flaggedpre = flaggedpre + (fa3 > vh)
  if flip
    let nflip = nflip + 1
    let qcrit = qcrit < 5 ? qcrit : 5
    let missed = missed + (set ? 0 : 1)
    let worst = (set && (dly > worst)) ? dly : worst
    let rq = abs(cd3) > abs(cs3) ? abs(cd3) : abs(cs3)
    let flipq = flipq < rq*1e15 ? flipq : rq*1e15
  end
  if set
    let qflag = qflag < 5 ? qflag : 5
  end
  echo "strike mode=$m q=5f flip=$&flip flagged=$&set delay_ns=$&dly vddv_min=$&vd3 vssv_max=$&vs3 qdd_fc=$&cd3 qss_fc=$&cs3"
  meas tran qa4 find v(xcol.xc4.q) at=149n
  meas tran qz4 find v(xcol.xc4.q) at=160n
  meas tran fa4 find v(flag) at=149.8n
  meas tran fm4 max v(flag) from=150n to=155n
  meas tran vd4 min v(xcol.vddv) from=150n to=160n
  meas tran vs4 max v(xcol.vssv) from=150n to=160n
  meas tran cd4 integ i(vrdd) from=150n to=160n
  meas tran cs4 integ i(vrss) from=150n to=160n
  let flip = abs(qz4 - qa4) > vh
  let set = fm4 > vh
  let tf = 155n
  if set
    meas tran tf when v(flag)=vh rise=1 from=150n to=155n
  end
  let dly = (tf - 150n)*1e9
  let flaggedpre = flaggedpre + (fa4 > vh)
  if flip
    let nflip = nflip + 1
    let qcrit = qcrit < 7 ? qcrit : 7
    let missed = missed + (set ? 0 : 1)
    let worst = (set && (dly > worst)) ? dly : worst
    let rq = abs(cd4) > abs(cs4) ? abs(cd4) : abs(cs4)
    let flipq = flipq < rq*1e15 ? flipq : rq*1e15
  end
  if set
    let qflag = qflag < 7 ? qflag : 7
  end
  echo "strike mode=$m q=7f flip=$&flip flagged=$&set delay_ns=$&dly vddv_min=$&vd4 vssv_max=$&vs4 qdd_fc=$&cd4 qss_fc=$&cs4"
  meas tran qa5 find v(xcol.xc5.q) at=179n
  meas tran qz5 find v(xcol.xc5.q) at=190n
  meas tran fa5 find v(flag) at=179.8n
  meas tran fm5 max v(flag) from=180n to=185n
  meas tran vd5 min v(xcol.vddv) from=180n to=190n
  meas tran vs5 max v(xcol.vssv) from=180n to=190n
  meas tran cd5 integ i(vrdd) from=180n to=190n
  meas tran cs5 integ i(vrss) from=180n to=190n
  let flip = abs(qz5 - qa5) > vh
  let set = fm5 > vh
  let tf = 185n
  if set
    meas tran tf when v(flag)=vh rise=1 from=180n to=185n
  end
  let dly = (tf - 180n)*1e9
  let flaggedpre = flaggedpre + (fa5 > vh)
  if flip
    let nflip = nflip + 1
    let qcrit = qcrit < 10 ? qcrit : 10
    let missed = missed + (set ? 0 : 1)
    let worst = (set && (dly > worst)) ? dly : worst
    let rq = abs(cd5) > abs(cs5) ? abs(cd5) : abs(cs5)
    let flipq = flipq < rq*1e15 ? flipq : rq*1e15
  end
  if set
    let qflag = qflag < 10 ? qflag : 10
  end
  echo "strike mode=$m q=10f flip=$&flip flagged=$&set delay_ns=$&dly vddv_min=$&vd5 vssv_max=$&vs5 qdd_fc=$&cd5 qss_fc=$&cs5"
  meas tran qa6 find v(xcol.xc6.q) at=209n
  meas tran qz6 find v(xcol.xc6.q) at=220n
  meas tran fa6 find v(flag) at=209.8n
  meas tran fm6 max v(flag) from=210n to=215n
  meas tran vd6 min v(xcol.vddv) from=210n to=220n
  meas tran vs6 max v(xcol.vssv) from=210n to=220n
  meas tran cd6 integ i(vrdd) from=210n to=220n
  meas tran cs6 integ i(vrss) from=210n to=220n
  let flip = abs(qz6 - qa6) > vh
  let set = fm6 > vh
  let tf = 215n
  if set
    meas tran tf when v(flag)=vh rise=1 from=210n to=215n
  end
  let dly = (tf - 210n)*1e9
  let flaggedpre = flaggedpre + (fa6 > vh)
  if flip
    let nflip = nflip + 1
    let qcrit = qcrit < 15 ? qcrit : 15
    let missed = missed + (set ? 0 : 1)
    let worst = (set && (dly > worst)) ? dly : worst
    let rq = abs(cd6) > abs(cs6) ? abs(cd6) : abs(cs6)
    let flipq = flipq < rq*1e15 ? flipq : rq*1e15
  end
  if set
    let qflag = qflag < 15 ? qflag : 15
  end
  echo "strike mode=$m q=15f flip=$&flip flagged=$&set delay_ns=$&dly vddv_min=$&vd6 vssv_max=$&vs6 qdd_fc=$&cd6 qss_fc=$&cs6"
  meas tran qa7 find v(xcol.xc7.q) at=239n
  meas tran qz7 find v(xcol.xc7.q) at=250n
  meas tran fa7 find v(flag) at=239.8n
  meas tran fm7 max v(flag) from=240n to=245n
  meas tran vd7 min v(xcol.vddv) from=240n to=250n
  meas tran vs7 max v(xcol.vssv) from=240n to=250n
  meas tran cd7 integ i(vrdd) from=240n to=250n
  meas tran cs7 integ i(vrss) from=240n to=250n
  let flip = abs(qz7 - qa7) > vh
  let set = fm7 > vh
  let tf = 245n
  if set
    meas tran tf when v(flag)=vh rise=1 from=240n to=245n
  end
  let dly = (tf - 240n)*1e9
  let flaggedpre = flaggedpre + (fa7 > vh)
  if flip
    let nflip = nflip + 1
    let qcrit = qcrit < 20 ? qcrit : 20
    let missed = missed + (set ? 0 : 1)
    let worst = (set && (dly > worst)) ? dly : worst
    let rq = abs(cd7) > abs(cs7) ? abs(cd7) : abs(cs7)
    let flipq = flipq < rq*1e15 ? flipq : rq*1e15
  end
  if set
    let qflag = qflag < 20 ? qflag : 20
  end
  echo "strike mode=$m q=20f flip=$&flip flagged=$&set delay_ns=$&dly vddv_min=$&vd7 vssv_max=$&vs7 qdd_fc=$&cd7 qss_fc=$&cs7"
  meas tran qa8 find v(xcol.xc8.q) at=269n
  meas tran qz8 find v(xcol.xc8.q) at=280n
  meas tran fa8 find v(flag) at=269.8n
  meas tran fm8 max v(flag) from=270n to=275n
  meas tran vd8 min v(xcol.vddv) from=270n to=280n
  meas tran vs8 max v(xcol.vssv) from=270n to=280n
  meas tran cd8 integ i(vrdd) from=270n to=280n
  meas tran cs8 integ i(vrss) from=270n to=280n
  let flip = abs(qz8 - qa8) > vh
  let set = fm8 > vh
  let tf = 275n
  if set
    meas tran tf when v(flag)=vh rise=1 from=270n to=275n
  end
  let dly = (tf - 270n)*1e9
  let flaggedpre = flaggedpre + (fa8 > vh)
  if flip
    let nflip = nflip + 1
    let qcrit = qcrit < 30 ? qcrit : 30
    let missed = missed + (set ? 0 : 1)
    let worst = (set && (dly > worst)) ? dly : worst
    let rq = abs(cd8) > abs(cs8) ? abs(cd8) : abs(cs8)
    let flipq = flipq < rq*1e15 ? flipq : rq*1e15
  end
  if set
    let qflag = qflag < 30 ? qflag : 30
  end
  echo "strike mode=$m q=30f flip=$&flip flagged=$&set delay_ns=$&dly vddv_min=$&vd8 vssv_max=$&vs8 qdd_fc=$&cd8 qss_fc=$&cs8"
  meas tran qa9 find v(xcol.xc9.q) at=299n
  meas tran qz9 find v(xcol.xc9.q) at=310n
  meas tran fa9 find v(flag) at=299.8n
  meas tran fm9 max v(flag) from=300n to=305n
  meas tran vd9 min v(xcol.vddv) from=300n to=310n
  meas tran vs9 max v(xcol.vssv) from=300n to=310n
  meas tran cd9 integ i(vrdd) from=300n to=310n
  meas tran cs9 integ i(vrss) from=300n to=310n
  let flip = abs(qz9 - qa9) > vh
  let set = fm9 > vh
  let tf = 305n
  if set
    meas tran tf when v(flag)=vh rise=1 from=300n to=305n
  end
  let dly = (tf - 300n)*1e9
  let flaggedpre = flaggedpre + (fa9 > vh)
  if flip
    let nflip = nflip + 1
    let qcrit = qcrit < 50 ? qcrit : 50
    let missed = missed + (set ? 0 : 1)
    let worst = (set && (dly > worst)) ? dly : worst
    let rq = abs(cd9) > abs(cs9) ? abs(cd9) : abs(cs9)
    let flipq = flipq < rq*1e15 ? flipq : rq*1e15
  end
  if set
    let qflag = qflag < 50 ? qflag : 50
  end
  echo "strike mode=$m q=50f flip=$&flip flagged=$&set delay_ns=$&dly vddv_min=$&vd9 vssv_max=$&vs9 qdd_fc=$&cd9 qss_fc=$&cs9"
  meas tran qa10 find v(xcol.xc10.q) at=329n
  meas tran qz10 find v(xcol.xc10.q) at=340n
  meas tran fa10 find v(flag) at=329.8n
  meas tran fm10 max v(flag) from=330n to=335n
  meas tran vd10 min v(xcol.vddv) from=330n to=340n
  meas tran vs10 max v(xcol.vssv) from=330n to=340n
  meas tran cd10 integ i(vrdd) from=330n to=340n
  meas tran cs10 integ i(vrss) from=330n to=340n
  let flip = abs(qz10 - qa10) > vh
  let set = fm10 > vh
  let tf = 335n
  if set
    meas tran tf when v(flag)=vh rise=1 from=330n to=335n
  end
  let dly = (tf - 330n)*1e9
  let flaggedpre = flaggedpre + (fa10 > vh)
  if flip
    let nflip = nflip + 1
    let qcrit = qcrit < 100 ? qcrit : 100
    let missed = missed + (set ? 0 : 1)
    let worst = (set && (dly > worst)) ? dly : worst
    let rq = abs(cd10) > abs(cs10) ? abs(cd10) : abs(cs10)
    let flipq = flipq < rq*1e15 ? flipq : rq*1e15
  end
  if set
    let qflag = qflag < 100 ? qflag : 100
  end
  echo "strike mode=$m q=100f flip=$&flip flagged=$&set delay_ns=$&dly vddv_min=$&vd10 vssv_max=$&vs10 qdd_fc=$&cd10 qss_fc=$&cs10"
  meas tran qa11 find v(xcol.xc11.q) at=359n
  meas tran qz11 find v(xcol.xc11.q) at=370n
  meas tran fa11 find v(flag) at=359.8n
  meas tran fm11 max v(flag) from=360n to=365n
  meas tran vd11 min v(xcol.vddv) from=360n to=370n
  meas tran vs11 max v(xcol.vssv) from=360n to=370n
  meas tran cd11 integ i(vrdd) from=360n to=370n
  meas tran cs11 integ i(vrss) from=360n to=370n
  let flip = abs(qz11 - qa11) > vh
  let set = fm11 > vh
  let tf = 365n
  if set
    meas tran tf when v(flag)=vh rise=1 from=360n to=365n
  end
  let dly = (tf - 360n)*1e9
  let flaggedpre = flaggedpre + (fa11 > vh)
  if flip
    let nflip = nflip + 1
    let qcrit = qcrit < 200 ? qcrit : 200
    let missed = missed + (set ? 0 : 1)
    let worst = (set && (dly > worst)) ? dly : worst
    let rq = abs(cd11) > abs(cs11) ? abs(cd11) : abs(cs11)
    let flipq = flipq < rq*1e15 ? flipq : rq*1e15
  end
  if set
    let qflag = qflag < 200 ? qflag : 200
  end
  echo "strike mode=$m q=200f flip=$&flip flagged=$&set delay_ns=$&dly vddv_min=$&vd11 vssv_max=$&vs11 qdd_fc=$&cd11 qss_fc=$&cs11"
  meas tran qa12 find v(xcol.xc12.q) at=389n
  meas tran qz12 find v(xcol.xc12.q) at=400n
  meas tran fa12 find v(flag) at=389.8n
  meas tran fm12 max v(flag) from=390n to=395n
  meas tran vd12 min v(xcol.vddv) from=390n to=400n
  meas tran vs12 max v(xcol.vssv) from=390n to=400n
  meas tran cd12 integ i(vrdd) from=390n to=400n
  meas tran cs12 integ i(vrss) from=390n to=400n
  let flip = abs(qz12 - qa12) > vh
  let set = fm12 > vh
  let tf = 395n
  if set
    meas tran tf when v(flag)=vh rise=1 from=390n to=395n
  end
  let dly = (tf - 390n)*1e9
  let flaggedpre = flaggedpre + (fa12 > vh)
  if flip
    let nflip = nflip + 1
    let qcrit = qcrit < 300 ? qcrit : 300
    let missed = missed + (set ? 0 : 1)
    let worst = (set && (dly > worst)) ? dly : worst
    let rq = abs(cd12) > abs(cs12) ? abs(cd12) : abs(cs12)
    let flipq = flipq < rq*1e15 ? flipq : rq*1e15
  end
  if set
    let qflag = qflag < 300 ? qflag : 300
  end
  echo "strike mode=$m q=300f flip=$&flip flagged=$&set delay_ns=$&dly vddv_min=$&vd12 vssv_max=$&vs12 qdd_fc=$&cd12 qss_fc=$&cs12"
end
echo "critical_charge_fc = $&qcrit"
echo "min_flagged_charge_fc = $&qflag"
echo "min_flip_rail_charge_fc = $&flipq"
echo "flipping_strikes = $&nflip"
echo "flag_before_strike = $&flaggedpre"
let missed = missed + flaggedpre
echo "missed = $&missed"
echo "flag_delay_ns = $&worst"
.endc
.end
