* ---------------------------------------------------------------------------
* qual_cosim.spice : qualifier RTL with a short hand-over count
* ---------------------------------------------------------------------------
* The qualifier alone, compiled with a hand-over count of 192 slicer cycles
* (build/rtl/tobkick_qual_short.vvp), so a block deck sees BOOST rise and
* fall within a few microseconds. Its outputs pass kit buffers, as in
* ctrl_cosim.spice.

.subckt tobkick_qual_short VDD VSS RST_N XCLK DONE QUAL BOOST_EN BOOST_ON READY BOOST

* ---------------------------------------------------------------------------
* Input pins
* ---------------------------------------------------------------------------
Xin_xclk  XCLK    VSS VSS VDD VDD xclk_b  sky130_fd_sc_hd__buf_1

Aread [RST_N xclk_b DONE QUAL BOOST_EN BOOST_ON] [d_rst d_xclk d_done d_qual d_ben d_bon] qual_read

* ---------------------------------------------------------------------------
* Qualifier
* ---------------------------------------------------------------------------
Aqual [d_rst d_xclk d_done d_qual d_ben d_bon] [d_ready d_boost] qual_rtl

* ---------------------------------------------------------------------------
* Output pins
* ---------------------------------------------------------------------------
Adrive [d_ready d_boost] [ready_a boost_a] qual_drive

Xout_rdy  ready_a VSS VSS VDD VDD READY   sky130_fd_sc_hd__buf_1
Xout_bst  boost_a VSS VSS VDD VDD BOOST   sky130_fd_sc_hd__buf_1

.model qual_read  adc_bridge in_low=0.8 in_high=0.8
.model qual_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+                 t_rise=150p t_fall=150p
.model qual_rtl   d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tobkick_qual_short.vvp"]

.ends tobkick_qual_short
