* Pierce core of the Tobkick oscillator
* ---------------------------------------------------------------------------
* xo_core.spice : Pierce amplifier, load capacitors and injection drivers
* ---------------------------------------------------------------------------
* Every amplifier device is 40 units of its bias block counterpart at the
* same finger width and length, so the core g_m is 40 times that of M1.
.subckt xo_core VDD VSS EN VBP DRV_EN CHIRP CHIRP_LATE XIN XOUT

* ---------------------------------------------------------------------------
* Enable
* ---------------------------------------------------------------------------
XMebp  ENB   EN    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15       ad=0.24 as=0.24 pd=2.26 ps=2.26  $ logic only
XMebn  ENB   EN    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15       ad=0.12 as=0.12 pd=1.42 ps=1.42  $ logic only
XMpsw  PS    ENB   VDD   VDD  sky130_fd_pr__pfet_01v8 w=40   l=0.15 nf=40 ad=11.6 as=11.6 pd=80.6 ps=80.6  $ 40 x XMpsa, 20 mV drop

* ---------------------------------------------------------------------------
* Amplifier
* ---------------------------------------------------------------------------
XMp    XOUT  VBP   PS    VDD  sky130_fd_pr__pfet_01v8 w=160  l=1    nf=40 ad=46.4 as=46.4 pd=321  ps=321   $ 40 x M4, 207 uA at tt
XMn    XOUT  XIN   VSS   VSS  sky130_fd_pr__nfet_01v8 w=80   l=0.5  nf=40 ad=23.2 as=23.2 pd=161  ps=161   $ 40 x M1, 3.2 mS at tt
XRF    XOUT  XIN   VSS        sky130_fd_pr__res_high_po w=0.35 l=200                                        $ 200 kohm, 2.4 us with C1

* ---------------------------------------------------------------------------
* Load capacitors
* ---------------------------------------------------------------------------
XC1a   XIN   VSS              sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58                                   $ 3 pF unit
XC1b   XIN   VSS              sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58                                   $ 3 pF unit
XC1c   XIN   VSS              sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58                                   $ 3 pF unit
XC1d   XIN   VSS              sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58                                   $ 3 pF unit
XC2a   XOUT  VSS              sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58                                   $ 3 pF unit
XC2b   XOUT  VSS              sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58                                   $ 3 pF unit
XC2c   XOUT  VSS              sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58                                   $ 3 pF unit
XC2d   XOUT  VSS              sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58                                   $ 3 pF unit

* ---------------------------------------------------------------------------
* Injection drivers
* ---------------------------------------------------------------------------
Xdrv   VDD   VSS   DRV_EN CHIRP CHIRP_LATE XIN XOUT  inj_driver
.ends xo_core
