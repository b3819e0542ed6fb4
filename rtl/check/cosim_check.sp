cosim_check: sequencer through d_cosim at transistor pins
* ============================================================================
* cosim_check.sp     sequencer through d_cosim at transistor pins
* ============================================================================
.include $ROOT/spice/sequencer_cosim.spice

VDD    vdd     0  {vdd}
VSEQ   vseq    0  {vdd}

* ----------------------------------------------------------------------------
* Stimulus through kit buffers, 100 ps edges
* ----------------------------------------------------------------------------
* CLK rises at 5 ns and every 10 ns after. PD moves 2 ns after a rising edge.
VCLK   clk_src 0  PULSE(0 {vdd} 5n 100p 100p 4.9n 10n)
VRSTN  rstn_src 0 PWL(0 0 22n 0 22.1n {vdd})
VCEN   cen_src 0  PWL(0 {vdd} 178n {vdd} 178.1n 0 188n 0 188.1n {vdd} 218n {vdd} 218.1n 0 228n 0 228.1n {vdd})
VPD    pd_src  0  PWL(0 0 407n 0 407.1n {vdd} 457n {vdd} 457.1n 0)
VFLAG3 flag3_src 0 PWL(0 0 200n 0 200.1n {vdd} 250n {vdd} 250.1n 0)
VFLAG12 flag12_src 0 PWL(0 0 300n 0 300.1n {vdd} 350n {vdd} 350.1n 0)
VECLR3 eclr3_src 0 PWL(0 0 303n 0 303.1n {vdd} 313n {vdd} 313.1n 0)
VLOW   low     0  0

XBCLK  clk_buf clk_src  vdd 0 sg13g2_buf_1
XBRSTN rstn    rstn_src vdd 0 sg13g2_buf_1
XBCEN  cen     cen_src  vdd 0 sg13g2_buf_1
XBPD   pd      pd_src   vdd 0 sg13g2_buf_1
XBF3   flag3   flag3_src vdd 0 sg13g2_buf_1
XBF12  flag12  flag12_src vdd 0 sg13g2_buf_1
XBE3   eclr3   eclr3_src vdd 0 sg13g2_buf_1
XBLOW  low_buf low      vdd 0 sg13g2_buf_1

* clock held high in power-down, as at the macro top
XGATE  clk     clk_buf pd vdd 0 sg13g2_or2_1

* ----------------------------------------------------------------------------
* Sequencer, each output loaded by a buffer input and 10 fF
* ----------------------------------------------------------------------------
XSEQ clk rstn cen pd low_buf low_buf low_buf flag3 low_buf low_buf low_buf
+ low_buf low_buf low_buf low_buf low_buf flag12 low_buf low_buf low_buf
+ low_buf low_buf low_buf eclr3 low_buf low_buf low_buf low_buf low_buf
+ low_buf low_buf low_buf low_buf low_buf low_buf low_buf byp arm pdref ready
+ clr0 clr1 clr2 clr3 clr4 clr5 clr6 clr7 clr8 clr9 clr10 clr11 clr12 clr13
+ clr14 clr15 err0 err1 err2 err3 err4 err5 err6 err7 err8 err9 err10 err11
+ err12 err13 err14 err15 vseq 0 sequencer

XLbyp    load_byp    byp    vdd 0 sg13g2_buf_1
CLbyp    byp    0 10f
XLarm    load_arm    arm    vdd 0 sg13g2_buf_1
CLarm    arm    0 10f
XLpdref  load_pdref  pdref  vdd 0 sg13g2_buf_1
CLpdref  pdref  0 10f
XLready  load_ready  ready  vdd 0 sg13g2_buf_1
CLready  ready  0 10f
XLclr0   load_clr0   clr0   vdd 0 sg13g2_buf_1
CLclr0   clr0   0 10f
XLclr1   load_clr1   clr1   vdd 0 sg13g2_buf_1
CLclr1   clr1   0 10f
XLclr2   load_clr2   clr2   vdd 0 sg13g2_buf_1
CLclr2   clr2   0 10f
XLclr3   load_clr3   clr3   vdd 0 sg13g2_buf_1
CLclr3   clr3   0 10f
XLclr4   load_clr4   clr4   vdd 0 sg13g2_buf_1
CLclr4   clr4   0 10f
XLclr5   load_clr5   clr5   vdd 0 sg13g2_buf_1
CLclr5   clr5   0 10f
XLclr6   load_clr6   clr6   vdd 0 sg13g2_buf_1
CLclr6   clr6   0 10f
XLclr7   load_clr7   clr7   vdd 0 sg13g2_buf_1
CLclr7   clr7   0 10f
XLclr8   load_clr8   clr8   vdd 0 sg13g2_buf_1
CLclr8   clr8   0 10f
XLclr9   load_clr9   clr9   vdd 0 sg13g2_buf_1
CLclr9   clr9   0 10f
XLclr10  load_clr10  clr10  vdd 0 sg13g2_buf_1
CLclr10  clr10  0 10f
XLclr11  load_clr11  clr11  vdd 0 sg13g2_buf_1
CLclr11  clr11  0 10f
XLclr12  load_clr12  clr12  vdd 0 sg13g2_buf_1
CLclr12  clr12  0 10f
XLclr13  load_clr13  clr13  vdd 0 sg13g2_buf_1
CLclr13  clr13  0 10f
XLclr14  load_clr14  clr14  vdd 0 sg13g2_buf_1
CLclr14  clr14  0 10f
XLclr15  load_clr15  clr15  vdd 0 sg13g2_buf_1
CLclr15  clr15  0 10f
XLerr0   load_err0   err0   vdd 0 sg13g2_buf_1
CLerr0   err0   0 10f
XLerr1   load_err1   err1   vdd 0 sg13g2_buf_1
CLerr1   err1   0 10f
XLerr2   load_err2   err2   vdd 0 sg13g2_buf_1
CLerr2   err2   0 10f
XLerr3   load_err3   err3   vdd 0 sg13g2_buf_1
CLerr3   err3   0 10f
XLerr4   load_err4   err4   vdd 0 sg13g2_buf_1
CLerr4   err4   0 10f
XLerr5   load_err5   err5   vdd 0 sg13g2_buf_1
CLerr5   err5   0 10f
XLerr6   load_err6   err6   vdd 0 sg13g2_buf_1
CLerr6   err6   0 10f
XLerr7   load_err7   err7   vdd 0 sg13g2_buf_1
CLerr7   err7   0 10f
XLerr8   load_err8   err8   vdd 0 sg13g2_buf_1
CLerr8   err8   0 10f
XLerr9   load_err9   err9   vdd 0 sg13g2_buf_1
CLerr9   err9   0 10f
XLerr10  load_err10  err10  vdd 0 sg13g2_buf_1
CLerr10  err10  0 10f
XLerr11  load_err11  err11  vdd 0 sg13g2_buf_1
CLerr11  err11  0 10f
XLerr12  load_err12  err12  vdd 0 sg13g2_buf_1
CLerr12  err12  0 10f
XLerr13  load_err13  err13  vdd 0 sg13g2_buf_1
CLerr13  err13  0 10f
XLerr14  load_err14  err14  vdd 0 sg13g2_buf_1
CLerr14  err14  0 10f
XLerr15  load_err15  err15  vdd 0 sg13g2_buf_1
CLerr15  err15  0 10f

.control
set num_threads=1
save vseq clk pd byp arm pdref ready clr3 err3 clr12 err12 i(vseq)
tran 20p 620n
let half = 0.5 * v(vseq)[0]

* wake from reset: edge at 45 ns, ready 12 edges later
meas tran ready_ns when v(ready)=$&half rise=1
meas tran pdref_fall_ns when v(pdref)=$&half fall=1
* first idle cycle opens the bypass, accesses close it
meas tran byp_open_ns when v(byp)=$&half fall=1
meas tran byp_access_ns when v(byp)=$&half rise=1 td=170n
meas tran clk_access_ns when v(clk)=$&half rise=1 td=184n
* flag in column 3, cleared by ECLR3; flag in column 12
meas tran err3_ns when v(err3)=$&half rise=1
meas tran clr3_ns when v(clr3)=$&half rise=1 td=100n
meas tran err3_clear_ns when v(err3)=$&half fall=1
meas tran err12_ns when v(err12)=$&half rise=1
meas tran clr12_ns when v(clr12)=$&half rise=1 td=100n
* power-down and wake
meas tran pdref_pd_ns when v(pdref)=$&half rise=1 td=100n
meas tran ready_wake_ns when v(ready)=$&half rise=2
meas tran err12_end find v(err12) at=615n
meas tran err3_end find v(err3) at=615n
* supply of the sequencer alone, idle and ready
meas tran idle_ua avg i(vseq) from=380n to=400n

let byp_delay_ps = (byp_access_ns - clk_access_ns) * 1e12
let ready_ns_at = ready_ns * 1e9
let wake_ns = (ready_wake_ns - 465e-9) * 1e9
let idle_uw = -idle_ua * v(vseq)[0] * 1e6
print ready_ns_at pdref_fall_ns byp_open_ns byp_delay_ps err3_ns clr3_ns
print err3_clear_ns err12_ns clr12_ns pdref_pd_ns wake_ns err12_end err3_end idle_uw
.endc
.end
