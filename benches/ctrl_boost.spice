* ---------------------------------------------------------------------------
* ctrl_boost.spice : logic outputs from the end of a chirp
* ---------------------------------------------------------------------------
* Stands in for the sequencer from the end of its chirp: the ring is off
* and the code is 0 throughout, DRV_EN falls and done rises at t_release,
* and READY and BOOST come from the qualifier RTL of qual_cosim.spice, with
* its short hand-over count. Each held pin is redriven by a kit buffer.

.subckt tobkick_ctrl VDD VSS EN BIAS_OK CHIRP NSEL3 NSEL2 NSEL1 NSEL0 BOOST_EN XCLK QUAL BOOST_ON
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 RING_EN DRV_EN DONE READY BOOST
+ t_release=0.3u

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

* ---------------------------------------------------------------------------
* End of the chirp
* ---------------------------------------------------------------------------
Vdrv      drv_s   VSS pwl 0 {vdd} {t_release} {vdd} {t_release + 20n} 0
Vdone     done_s  VSS pwl 0 0 {t_release} 0 {t_release + 20n} {vdd}
Xout_drv  drv_s   VSS VSS VDD VDD DRV_EN  sky130_fd_sc_hd__buf_1
Xout_done done_s  VSS VSS VDD VDD DONE    sky130_fd_sc_hd__buf_1

* ---------------------------------------------------------------------------
* Qualifier
* ---------------------------------------------------------------------------
* The RTL starts unknown and needs one assertion of its reset, so its
* reset is released at 0.1 us by its own copy of EN while the blocks run
* from the operating point.
Vrun      run_s   VSS pwl 0 0 0.1u 0 0.12u {vdd}
Xrun      run_s   VSS VSS VDD VDD run     sky130_fd_sc_hd__buf_1
Xrstn     run EN BIAS_OK VSS VSS VDD VDD rst_n sky130_fd_sc_hd__and3_1
Xqual     VDD VSS rst_n XCLK DONE QUAL BOOST_EN BOOST_ON READY BOOST tobkick_qual_short

.ends tobkick_ctrl
