* ---------------------------------------------------------------------------
* ctrl_cosim.spice : sequencer, boost and qualifier RTL in d_cosim
* ---------------------------------------------------------------------------
* The sequencer runs as compiled RTL (Icarus, build/rtl/tobkick_ctrl.vvp).
* Each output is redriven by a kit buffer, so every analog pin sees the
* edge of a real gate.

.subckt tobkick_ctrl VDD VSS EN BIAS_OK CHIRP NSEL3 NSEL2 NSEL1 NSEL0 BOOST_EN XCLK QUAL BOOST_ON
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 RING_EN DRV_EN DONE READY BOOST

* ---------------------------------------------------------------------------
* Input pins
* ---------------------------------------------------------------------------
* CHIRP and XCLK are read behind the gates that load them in the logic.
* The other inputs are static or slow and are read directly.
Xin_clk   CHIRP   VSS VSS VDD VDD clk_b   sky130_fd_sc_hd__buf_1
Xin_xclk  XCLK    VSS VSS VDD VDD xclk_b  sky130_fd_sc_hd__buf_1

Aread [EN BIAS_OK clk_b NSEL3 NSEL2 NSEL1 NSEL0 BOOST_EN xclk_b QUAL BOOST_ON]
+     [d_en d_bok d_clk d_n3 d_n2 d_n1 d_n0 d_boost_en d_xclk d_qual d_boost_on] ctrl_read

* ---------------------------------------------------------------------------
* Sequencer
* ---------------------------------------------------------------------------
* The vectors follow the order of the module's inputs and outputs.
Actrl [d_en d_bok d_clk d_n3 d_n2 d_n1 d_n0 d_boost_en d_xclk d_qual d_boost_on]
+     [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_ring d_drv d_done d_ready d_boost] ctrl_rtl

* ---------------------------------------------------------------------------
* Output pins
* ---------------------------------------------------------------------------
Adrive [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_ring d_drv d_done d_ready d_boost]
+      [c5_a c4_a c3_a c2_a c1_a c0_a ring_a drv_a done_a ready_a boost_a] ctrl_drive

Xout_c5   c5_a    VSS VSS VDD VDD CODE5   sky130_fd_sc_hd__buf_1
Xout_c4   c4_a    VSS VSS VDD VDD CODE4   sky130_fd_sc_hd__buf_1
Xout_c3   c3_a    VSS VSS VDD VDD CODE3   sky130_fd_sc_hd__buf_1
Xout_c2   c2_a    VSS VSS VDD VDD CODE2   sky130_fd_sc_hd__buf_1
Xout_c1   c1_a    VSS VSS VDD VDD CODE1   sky130_fd_sc_hd__buf_1
Xout_c0   c0_a    VSS VSS VDD VDD CODE0   sky130_fd_sc_hd__buf_1
Xout_ring ring_a  VSS VSS VDD VDD RING_EN sky130_fd_sc_hd__buf_1
Xout_drv  drv_a   VSS VSS VDD VDD DRV_EN  sky130_fd_sc_hd__buf_1
Xout_done done_a  VSS VSS VDD VDD DONE    sky130_fd_sc_hd__buf_1
Xout_rdy  ready_a VSS VSS VDD VDD READY   sky130_fd_sc_hd__buf_1
Xout_bst  boost_a VSS VSS VDD VDD BOOST   sky130_fd_sc_hd__buf_1

* The inputs have one threshold with no band between low and high,
* because a pin that passes through an unknown state gives the RTL two
* edges. It sits at mid-supply of the lowest supply. The outputs swing to
* the run's own supply with the edges of a small kit gate.
.model ctrl_read  adc_bridge in_low=0.8 in_high=0.8
.model ctrl_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+                 t_rise=150p t_fall=150p
.model ctrl_rtl   d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tobkick_ctrl.vvp"]

.ends tobkick_ctrl
