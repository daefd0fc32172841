* ---------------------------------------------------------------------------
* tobkick.spice : top level of the chirp-start crystal oscillator
* ---------------------------------------------------------------------------

.subckt tobkick VDD VSS EN NSEL3 NSEL2 NSEL1 NSEL0 BOOST_EN XIN XOUT CLK READY

* ---------------------------------------------------------------------------
* Analog blocks
* ---------------------------------------------------------------------------
Xbias   VDD VSS EN VBP BIAS_OK VBB                          bias
Xcore   VDD VSS EN VBP DRV_EN CHIRP CHIRP_LATE XIN XOUT     xo_core
Xring   VDD VSS RING_EN CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 CHIRP CHIRP_LATE ring
Xslicer VDD VSS EN XOUT CLK_RAW                             slicer
Xampdet VDD VSS EN VBP DRV_EN XOUT QUAL                     ampdet
Xrestore VDD VSS DRV_EN XIN XOUT                            restore
Xboost  VDD VSS VBB BOOST XIN XOUT BOOST_ON                boost

* ---------------------------------------------------------------------------
* Clock gate
* ---------------------------------------------------------------------------
* READY changes just after a fall of CLK_RAW, while the gate's latch is
* open and CLK_RAW is low, so the first gated pulse is a whole one.
Xgate   CLK_RAW READY VSS VSS VDD VDD CLK                   sky130_fd_sc_hd__dlclkp_2

* ---------------------------------------------------------------------------
* Sequencer
* ---------------------------------------------------------------------------
Xctrl   VDD VSS EN BIAS_OK CHIRP NSEL3 NSEL2 NSEL1 NSEL0 BOOST_EN CLK_RAW QUAL BOOST_ON
+       CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 RING_EN DRV_EN DONE READY BOOST tobkick_ctrl

* ---------------------------------------------------------------------------
* Estimated wire loads between blocks
* ---------------------------------------------------------------------------
Cw_vbp     VBP     VDD  20f
Cw_chirp   CHIRP   VSS  15f
Cw_late    CHIRP_LATE VSS 15f
Cw_drv     DRV_EN  VSS  15f
Cw_boost   BOOST   VSS  15f
Cw_bston   BOOST_ON VSS  10f
Cw_vbb     VBB     VSS  10f
Cw_ring    RING_EN VSS  10f
Cw_bok     BIAS_OK VSS   5f
Cw_clkraw  CLK_RAW VSS  10f
Cw_qual    QUAL    VSS   5f
Cw_ready   READY   VSS   5f
Cw_code5   CODE5   VSS  10f
Cw_code4   CODE4   VSS  10f
Cw_code3   CODE3   VSS  10f
Cw_code2   CODE2   VSS  10f
Cw_code1   CODE1   VSS  10f
Cw_code0   CODE0   VSS  10f

.ends tobkick
