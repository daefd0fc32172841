* handover: hand-over from the boost mode to the core
* ---------------------------------------------------------------------------
* handover.spice : BOOST edges and VBP on a block deck
* ---------------------------------------------------------------------------
.include ip/bias.spice
.include ip/xo_core.spice
.include ip/inj_driver.spice
.include ip/slicer.spice
.include ip/ampdet.spice
.include ip/restore.spice
.include ip/boost.spice
.include benches/qual_cosim.spice
.include benches/crystal.spice

* ---------------------------------------------------------------------------
* Supply
* ---------------------------------------------------------------------------
Vsupply  vsrc  0     {vdd}
Rsupply  vsrc  vdd   0.5
Cdecap   vdd   0     1n

* ---------------------------------------------------------------------------
* Sequencer outputs through kit buffers
* ---------------------------------------------------------------------------
* EN is high from the operating point. DRV_EN falls at 0.5 us, as at the
* end of a chirp, and DONE rises with it. CHIRP stays low.
Vdrv     drv_s  0    pwl 0 {vdd} 0.5u {vdd} 0.52u 0
Vdone    done_s 0    pwl 0 0 0.5u 0 0.52u {vdd}
Xben     vdd    0 0 vdd vdd en      sky130_fd_sc_hd__buf_2
Xbdrv    drv_s  0 0 vdd vdd drv_en  sky130_fd_sc_hd__buf_2
Xbdone   done_s 0 0 vdd vdd done    sky130_fd_sc_hd__buf_2
Xbchp    0      0 0 vdd vdd chirp   sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Blocks and crystal
* ---------------------------------------------------------------------------
* The crystal holds 1.0 mA, 75% of the smallest final amplitude of the
* corners, so the hand-over comes below 90% at every corner.
Xbias    vdd   0     en    vbp   bias_ok  vbb  bias
Xcore    vdd   0     en    vbp   drv_en   chirp  chirp  xin  xout  xo_core
Xslc     vdd   0     en    xout  clk_raw  slicer
Xdet     vdd   0     en    vbp   drv_en   xout   qual   ampdet
Xrst     vdd   0     drv_en   xin   xout  restore
Xbst     vdd   0     vbb   boost    xin   xout  boost_on  boost
Xcrystal xin   xout  crystal_charged im0=1.0m

* ---------------------------------------------------------------------------
* Qualifier RTL, BOOST_EN high
* ---------------------------------------------------------------------------
* The RTL starts unknown and needs one assertion of its reset, so its own
* copy of EN rises at 0.1 us while the blocks run from the operating point.
Vrun     run_s 0     pwl 0 0 0.1u 0 0.12u {vdd}
Xbrun    run_s 0 0 vdd vdd run  sky130_fd_sc_hd__buf_2
Xrstn    run   bias_ok  0 0 vdd vdd rst_n  sky130_fd_sc_hd__and2_1
Xqual    vdd   0     rst_n clk_raw done  qual  vdd  boost_on  ready  boost  tobkick_qual_short
Cw_boost boost 0     15f
Cw_ready ready 0     5f
Cw_vbb   vbb   0     10f

* A step ceiling of 0.14 ns: at ss_1v62_m40 the VBP excursion read 5.98 mV
* at 0.2 ns and 5.89 mV at 0.1 ns on the deck of 23 December 2026, and on
* this deck 5.875 mV at 0.14 ns against 5.888 mV at 0.07 ns and 5.887 mV
* at 0.1 ns (24 December 2026).
.options method=trap klu
.save v(done) v(boost) v(vbp) v(bias_ok) v(clk_raw) v(qual) l.xcrystal.l#branch

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.14n 13u 0 0.14n
wrdata handover.dat v(done) v(boost) v(vbp) v(bias_ok) v(clk_raw) v(qual) l.xcrystal.l#branch
rusage all
.endc
.end
