* ---------------------------------------------------------------------------
* ctrl_steady.spice : logic outputs held as after the chirp
* ---------------------------------------------------------------------------
* Stands in for the sequencer once the chirp has ended: the ring, the
* drivers and the boost are off, done is high and the code is 0, each pin
* redriven by a kit buffer as in the d_cosim run. READY is launched on a fall of the
* slicer clock by a kit negative-edge flop, as the qualifier launches it,
* once the arming input rises at t_arm.

.subckt tobkick_ctrl VDD VSS EN BIAS_OK CHIRP NSEL3 NSEL2 NSEL1 NSEL0 BOOST_EN XCLK QUAL BOOST_ON
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 RING_EN DRV_EN DONE READY BOOST
+ t_arm={t_arm_us*1u}

* ---------------------------------------------------------------------------
* Input pins
* ---------------------------------------------------------------------------
Xin_clk   CHIRP   VSS VSS VDD VDD clk_b   sky130_fd_sc_hd__buf_1
Xin_xclk  XCLK    VSS VSS VDD VDD xclk_b  sky130_fd_sc_hd__buf_1

* ---------------------------------------------------------------------------
* Held outputs
* ---------------------------------------------------------------------------
Xout_c5   VSS     VSS VSS VDD VDD CODE5   sky130_fd_sc_hd__buf_1
Xout_c4   VSS     VSS VSS VDD VDD CODE4   sky130_fd_sc_hd__buf_1
Xout_c3   VSS     VSS VSS VDD VDD CODE3   sky130_fd_sc_hd__buf_1
Xout_c2   VSS     VSS VSS VDD VDD CODE2   sky130_fd_sc_hd__buf_1
Xout_c1   VSS     VSS VSS VDD VDD CODE1   sky130_fd_sc_hd__buf_1
Xout_c0   VSS     VSS VSS VDD VDD CODE0   sky130_fd_sc_hd__buf_1
Xout_ring VSS     VSS VSS VDD VDD RING_EN sky130_fd_sc_hd__buf_1
Xout_drv  VSS     VSS VSS VDD VDD DRV_EN  sky130_fd_sc_hd__buf_1
Xout_done VDD     VSS VSS VDD VDD DONE    sky130_fd_sc_hd__buf_1
Xout_bst  VSS     VSS VSS VDD VDD BOOST   sky130_fd_sc_hd__buf_1

* ---------------------------------------------------------------------------
* READY launch
* ---------------------------------------------------------------------------
* The reset holds the flop clear through the operating point, where a
* latch has no defined state.
Vreset    reset_s VSS pwl 0 0 50n 0 60n {vdd}
Varm      arm_s   VSS pwl 0 0 {t_arm} 0 {t_arm + 0.1n} {vdd}
Xrst      reset_s VSS VSS VDD VDD reset_b sky130_fd_sc_hd__buf_1
Xarm      arm_s   VSS VSS VDD VDD armed   sky130_fd_sc_hd__buf_1
Xlaunch   xclk_b  armed reset_b VSS VSS VDD VDD ready_q sky130_fd_sc_hd__dfrtn_1
Xout_rdy  ready_q VSS VSS VDD VDD READY   sky130_fd_sc_hd__buf_1

.ends tobkick_ctrl
