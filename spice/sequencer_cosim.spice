* ============================================================================
* sequencer_cosim.spice     sequencer RTL in ngspice through d_cosim
* ============================================================================
* The Icarus model is built by 'make sequencer-vvp'. Every pin sees a kit
* buffer, so the analog side has real input loads and real output drive.

.subckt sequencer CLK RSTN CEN PD FLAG0 FLAG1 FLAG2 FLAG3 FLAG4 FLAG5 FLAG6
+ FLAG7 FLAG8 FLAG9 FLAG10 FLAG11 FLAG12 FLAG13 FLAG14 FLAG15 ECLR0 ECLR1
+ ECLR2 ECLR3 ECLR4 ECLR5 ECLR6 ECLR7 ECLR8 ECLR9 ECLR10 ECLR11 ECLR12 ECLR13
+ ECLR14 ECLR15 BYP ARM PDREF READY CLR0 CLR1 CLR2 CLR3 CLR4 CLR5 CLR6 CLR7
+ CLR8 CLR9 CLR10 CLR11 CLR12 CLR13 CLR14 CLR15 ERR0 ERR1 ERR2 ERR3 ERR4 ERR5
+ ERR6 ERR7 ERR8 ERR9 ERR10 ERR11 ERR12 ERR13 ERR14 ERR15 VDD VSS

* ----------------------------------------------------------------------------
* Input receivers
* ----------------------------------------------------------------------------
XIN_CLK     in_clk     CLK     VDD VSS sg13g2_buf_1
XIN_RSTN    in_rstn    RSTN    VDD VSS sg13g2_buf_1
XIN_CEN     in_cen     CEN     VDD VSS sg13g2_buf_1
XIN_PD      in_pd      PD      VDD VSS sg13g2_buf_1
XIN_FLAG0   in_flag0   FLAG0   VDD VSS sg13g2_buf_1
XIN_FLAG1   in_flag1   FLAG1   VDD VSS sg13g2_buf_1
XIN_FLAG2   in_flag2   FLAG2   VDD VSS sg13g2_buf_1
XIN_FLAG3   in_flag3   FLAG3   VDD VSS sg13g2_buf_1
XIN_FLAG4   in_flag4   FLAG4   VDD VSS sg13g2_buf_1
XIN_FLAG5   in_flag5   FLAG5   VDD VSS sg13g2_buf_1
XIN_FLAG6   in_flag6   FLAG6   VDD VSS sg13g2_buf_1
XIN_FLAG7   in_flag7   FLAG7   VDD VSS sg13g2_buf_1
XIN_FLAG8   in_flag8   FLAG8   VDD VSS sg13g2_buf_1
XIN_FLAG9   in_flag9   FLAG9   VDD VSS sg13g2_buf_1
XIN_FLAG10  in_flag10  FLAG10  VDD VSS sg13g2_buf_1
XIN_FLAG11  in_flag11  FLAG11  VDD VSS sg13g2_buf_1
XIN_FLAG12  in_flag12  FLAG12  VDD VSS sg13g2_buf_1
XIN_FLAG13  in_flag13  FLAG13  VDD VSS sg13g2_buf_1
XIN_FLAG14  in_flag14  FLAG14  VDD VSS sg13g2_buf_1
XIN_FLAG15  in_flag15  FLAG15  VDD VSS sg13g2_buf_1
XIN_ECLR0   in_eclr0   ECLR0   VDD VSS sg13g2_buf_1
XIN_ECLR1   in_eclr1   ECLR1   VDD VSS sg13g2_buf_1
XIN_ECLR2   in_eclr2   ECLR2   VDD VSS sg13g2_buf_1
XIN_ECLR3   in_eclr3   ECLR3   VDD VSS sg13g2_buf_1
XIN_ECLR4   in_eclr4   ECLR4   VDD VSS sg13g2_buf_1
XIN_ECLR5   in_eclr5   ECLR5   VDD VSS sg13g2_buf_1
XIN_ECLR6   in_eclr6   ECLR6   VDD VSS sg13g2_buf_1
XIN_ECLR7   in_eclr7   ECLR7   VDD VSS sg13g2_buf_1
XIN_ECLR8   in_eclr8   ECLR8   VDD VSS sg13g2_buf_1
XIN_ECLR9   in_eclr9   ECLR9   VDD VSS sg13g2_buf_1
XIN_ECLR10  in_eclr10  ECLR10  VDD VSS sg13g2_buf_1
XIN_ECLR11  in_eclr11  ECLR11  VDD VSS sg13g2_buf_1
XIN_ECLR12  in_eclr12  ECLR12  VDD VSS sg13g2_buf_1
XIN_ECLR13  in_eclr13  ECLR13  VDD VSS sg13g2_buf_1
XIN_ECLR14  in_eclr14  ECLR14  VDD VSS sg13g2_buf_1
XIN_ECLR15  in_eclr15  ECLR15  VDD VSS sg13g2_buf_1

* one bridge for all inputs, threshold at half the supply
AIN [ in_clk in_rstn in_cen in_pd in_flag0 in_flag1 in_flag2 in_flag3
+ in_flag4 in_flag5 in_flag6 in_flag7 in_flag8 in_flag9 in_flag10 in_flag11
+ in_flag12 in_flag13 in_flag14 in_flag15 in_eclr0 in_eclr1 in_eclr2 in_eclr3
+ in_eclr4 in_eclr5 in_eclr6 in_eclr7 in_eclr8 in_eclr9 in_eclr10 in_eclr11
+ in_eclr12 in_eclr13 in_eclr14 in_eclr15 ]
+ [ d_clk d_rstn d_cen d_pd d_flag0 d_flag1 d_flag2 d_flag3 d_flag4 d_flag5
+ d_flag6 d_flag7 d_flag8 d_flag9 d_flag10 d_flag11 d_flag12 d_flag13
+ d_flag14 d_flag15 d_eclr0 d_eclr1 d_eclr2 d_eclr3 d_eclr4 d_eclr5 d_eclr6
+ d_eclr7 d_eclr8 d_eclr9 d_eclr10 d_eclr11 d_eclr12 d_eclr13 d_eclr14
+ d_eclr15 ] sequencer_adc
.model sequencer_adc adc_bridge (in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p)

* ----------------------------------------------------------------------------
* Icarus model
* ----------------------------------------------------------------------------
* delay stands for clock-to-output of a register, because the RTL has none.
ACORE [ d_clk d_rstn d_cen d_pd d_flag0 d_flag1 d_flag2 d_flag3 d_flag4
+ d_flag5 d_flag6 d_flag7 d_flag8 d_flag9 d_flag10 d_flag11 d_flag12 d_flag13
+ d_flag14 d_flag15 d_eclr0 d_eclr1 d_eclr2 d_eclr3 d_eclr4 d_eclr5 d_eclr6
+ d_eclr7 d_eclr8 d_eclr9 d_eclr10 d_eclr11 d_eclr12 d_eclr13 d_eclr14
+ d_eclr15 ]
+ [ d_byp d_arm d_pdref d_ready d_clr0 d_clr1 d_clr2 d_clr3 d_clr4 d_clr5
+ d_clr6 d_clr7 d_clr8 d_clr9 d_clr10 d_clr11 d_clr12 d_clr13 d_clr14 d_clr15
+ d_err0 d_err1 d_err2 d_err3 d_err4 d_err5 d_err6 d_err7 d_err8 d_err9
+ d_err10 d_err11 d_err12 d_err13 d_err14 d_err15 ] sequencer_rtl
.model sequencer_rtl d_cosim (simulation="ivlng" delay=200p
+ sim_args=["$ROOT/build/logic/sequencer.vvp"])

* ----------------------------------------------------------------------------
* Output drivers
* ----------------------------------------------------------------------------
AOUT [ d_byp d_arm d_pdref d_ready d_clr0 d_clr1 d_clr2 d_clr3 d_clr4 d_clr5
+ d_clr6 d_clr7 d_clr8 d_clr9 d_clr10 d_clr11 d_clr12 d_clr13 d_clr14 d_clr15
+ d_err0 d_err1 d_err2 d_err3 d_err4 d_err5 d_err6 d_err7 d_err8 d_err9
+ d_err10 d_err11 d_err12 d_err13 d_err14 d_err15 ]
+ [ out_byp out_arm out_pdref out_ready out_clr0 out_clr1 out_clr2 out_clr3
+ out_clr4 out_clr5 out_clr6 out_clr7 out_clr8 out_clr9 out_clr10 out_clr11
+ out_clr12 out_clr13 out_clr14 out_clr15 out_err0 out_err1 out_err2 out_err3
+ out_err4 out_err5 out_err6 out_err7 out_err8 out_err9 out_err10 out_err11
+ out_err12 out_err13 out_err14 out_err15 ] sequencer_dac
.model sequencer_dac dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p input_load=1f)

* BYP and ARM reach all sixteen columns
XOUT_BYP    BYP    out_byp    VDD VSS sg13g2_buf_8
XOUT_ARM    ARM    out_arm    VDD VSS sg13g2_buf_8
XOUT_PDREF  PDREF  out_pdref  VDD VSS sg13g2_buf_2
XOUT_READY  READY  out_ready  VDD VSS sg13g2_buf_2
XOUT_CLR0   CLR0   out_clr0   VDD VSS sg13g2_buf_2
XOUT_CLR1   CLR1   out_clr1   VDD VSS sg13g2_buf_2
XOUT_CLR2   CLR2   out_clr2   VDD VSS sg13g2_buf_2
XOUT_CLR3   CLR3   out_clr3   VDD VSS sg13g2_buf_2
XOUT_CLR4   CLR4   out_clr4   VDD VSS sg13g2_buf_2
XOUT_CLR5   CLR5   out_clr5   VDD VSS sg13g2_buf_2
XOUT_CLR6   CLR6   out_clr6   VDD VSS sg13g2_buf_2
XOUT_CLR7   CLR7   out_clr7   VDD VSS sg13g2_buf_2
XOUT_CLR8   CLR8   out_clr8   VDD VSS sg13g2_buf_2
XOUT_CLR9   CLR9   out_clr9   VDD VSS sg13g2_buf_2
XOUT_CLR10  CLR10  out_clr10  VDD VSS sg13g2_buf_2
XOUT_CLR11  CLR11  out_clr11  VDD VSS sg13g2_buf_2
XOUT_CLR12  CLR12  out_clr12  VDD VSS sg13g2_buf_2
XOUT_CLR13  CLR13  out_clr13  VDD VSS sg13g2_buf_2
XOUT_CLR14  CLR14  out_clr14  VDD VSS sg13g2_buf_2
XOUT_CLR15  CLR15  out_clr15  VDD VSS sg13g2_buf_2
XOUT_ERR0   ERR0   out_err0   VDD VSS sg13g2_buf_2
XOUT_ERR1   ERR1   out_err1   VDD VSS sg13g2_buf_2
XOUT_ERR2   ERR2   out_err2   VDD VSS sg13g2_buf_2
XOUT_ERR3   ERR3   out_err3   VDD VSS sg13g2_buf_2
XOUT_ERR4   ERR4   out_err4   VDD VSS sg13g2_buf_2
XOUT_ERR5   ERR5   out_err5   VDD VSS sg13g2_buf_2
XOUT_ERR6   ERR6   out_err6   VDD VSS sg13g2_buf_2
XOUT_ERR7   ERR7   out_err7   VDD VSS sg13g2_buf_2
XOUT_ERR8   ERR8   out_err8   VDD VSS sg13g2_buf_2
XOUT_ERR9   ERR9   out_err9   VDD VSS sg13g2_buf_2
XOUT_ERR10  ERR10  out_err10  VDD VSS sg13g2_buf_2
XOUT_ERR11  ERR11  out_err11  VDD VSS sg13g2_buf_2
XOUT_ERR12  ERR12  out_err12  VDD VSS sg13g2_buf_2
XOUT_ERR13  ERR13  out_err13  VDD VSS sg13g2_buf_2
XOUT_ERR14  ERR14  out_err14  VDD VSS sg13g2_buf_2
XOUT_ERR15  ERR15  out_err15  VDD VSS sg13g2_buf_2

.ends sequencer
