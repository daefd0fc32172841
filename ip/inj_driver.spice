* Tobkick injection driver
* ---------------------------------------------------------------------------
* inj_driver.spice : three-level tristate crystal drivers
* ---------------------------------------------------------------------------
* XIN is driven high while CHIRP and CHIRP_LATE are both high, XOUT while
* both are low, and each pin is pulled low otherwise. With CHIRP_LATE a
* sixth of a period behind CHIRP the voltage across the crystal is a
* three-level wave with no third harmonic, and both pins are low in the
* zero state, where the core NMOS cannot fight a driver.
*
* Each output is one PMOS and one NMOS. The PMOS gate comes from a NAND3 of
* the two phases and the enable, the NMOS gate from an AOI21 of the two
* phases and the enable complement, so a disabled driver holds the PMOS gate
* at VDD and the NMOS gate at VSS.
*
* Every PMOS is HVT. The standard PMOS at minimum length leaks about
* 40 nA/um at ff and 85 C, which through R_F would shift the bias of XIN by
* hundreds of millivolts once the drivers are released.

.subckt inj_driver VDD VSS DRV_EN CHIRP CHIRP_LATE XIN XOUT

* ---------------------------------------------------------------------------
* Enable and phase inverters
* ---------------------------------------------------------------------------
* enable complement
xenp    enb     DRV_EN  VDD     VDD  sky130_fd_pr__pfet_01v8_hvt w=3   l=0.15 nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58   $ two AOI inputs
xenn    enb     DRV_EN  VSS     VSS  sky130_fd_pr__nfet_01v8     w=1   l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58   $ two AOI inputs

* CHIRP inverted, for XOUT
xa1p    ab      CHIRP   VDD     VDD  sky130_fd_pr__pfet_01v8_hvt w=5   l=0.15 nf=1  ad=1.45  as=1.45  pd=10.58 ps=10.58  $ NAND3, AOI and inverter inputs
xa1n    ab      CHIRP   VSS     VSS  sky130_fd_pr__nfet_01v8     w=2   l=0.15 nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ NAND3, AOI and inverter inputs

* CHIRP restored, for XIN
xa2p    at      ab      VDD     VDD  sky130_fd_pr__pfet_01v8_hvt w=5   l=0.15 nf=1  ad=1.45  as=1.45  pd=10.58 ps=10.58  $ NAND3 and AOI inputs
xa2n    at      ab      VSS     VSS  sky130_fd_pr__nfet_01v8     w=2   l=0.15 nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ NAND3 and AOI inputs

* CHIRP_LATE inverted, for XOUT
xb1p    bb      CHIRP_LATE VDD  VDD  sky130_fd_pr__pfet_01v8_hvt w=5   l=0.15 nf=1  ad=1.45  as=1.45  pd=10.58 ps=10.58  $ as the CHIRP inverter
xb1n    bb      CHIRP_LATE VSS  VSS  sky130_fd_pr__nfet_01v8     w=2   l=0.15 nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ as the CHIRP inverter

* CHIRP_LATE restored, for XIN
xb2p    bt      bb      VDD     VDD  sky130_fd_pr__pfet_01v8_hvt w=5   l=0.15 nf=1  ad=1.45  as=1.45  pd=10.58 ps=10.58  $ as the CHIRP inverter
xb2n    bt      bb      VSS     VSS  sky130_fd_pr__nfet_01v8     w=2   l=0.15 nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ as the CHIRP inverter

* ---------------------------------------------------------------------------
* XIN stage, high while both phases are high
* ---------------------------------------------------------------------------
* pull-up gate, NAND3 of both phases and enable
xinap   pgin    at      VDD     VDD  sky130_fd_pr__pfet_01v8_hvt w=8   l=0.15 nf=2  ad=1.16  as=2.32  pd=0.58  ps=9.16   $ fast turn-off of the output PMOS
xinbp   pgin    bt      VDD     VDD  sky130_fd_pr__pfet_01v8_hvt w=8   l=0.15 nf=2  ad=1.16  as=2.32  pd=0.58  ps=9.16   $ fast turn-off of the output PMOS
xincp   pgin    DRV_EN  VDD     VDD  sky130_fd_pr__pfet_01v8_hvt w=8   l=0.15 nf=2  ad=1.16  as=2.32  pd=0.58  ps=9.16   $ fast turn-off of the output PMOS
xinan   pgin    at      nain1   VSS  sky130_fd_pr__nfet_01v8     w=6   l=0.15 nf=1  ad=1.74  as=1.74  pd=12.58 ps=12.58  $ stack of three, slower turn-on
xinbn   nain1   bt      nain2   VSS  sky130_fd_pr__nfet_01v8     w=6   l=0.15 nf=1  ad=1.74  as=1.74  pd=12.58 ps=12.58  $ stack of three, slower turn-on
xincn   nain2   DRV_EN  VSS     VSS  sky130_fd_pr__nfet_01v8     w=6   l=0.15 nf=1  ad=1.74  as=1.74  pd=12.58 ps=12.58  $ stack of three, slower turn-on

* pull-down gate, AOI21 of both phases and enable complement
xinoap  ngin_p  at      VDD     VDD  sky130_fd_pr__pfet_01v8_hvt w=6   l=0.15 nf=1  ad=1.74  as=1.74  pd=12.58 ps=12.58  $ slower turn-on, less shoot-through
xinobp  ngin_p  bt      VDD     VDD  sky130_fd_pr__pfet_01v8_hvt w=6   l=0.15 nf=1  ad=1.74  as=1.74  pd=12.58 ps=12.58  $ slower turn-on, less shoot-through
xinocp  ngin    enb     ngin_p  VDD  sky130_fd_pr__pfet_01v8_hvt w=6   l=0.15 nf=1  ad=1.74  as=1.74  pd=12.58 ps=12.58  $ slower turn-on, less shoot-through
xinoan  ngin    at      ngin_n  VSS  sky130_fd_pr__nfet_01v8     w=4   l=0.15 nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58   $ stack of two, fast turn-off of the output NMOS
xinobn  ngin_n  bt      VSS     VSS  sky130_fd_pr__nfet_01v8     w=4   l=0.15 nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58   $ stack of two, fast turn-off of the output NMOS
xinocn  ngin    enb     VSS     VSS  sky130_fd_pr__nfet_01v8     w=2   l=0.15 nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ disable only

* output pair
xinp    XIN     pgin    VDD     VDD  sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 nf=10 ad=14.5  as=17.4  pd=2.9   ps=23.48  $ 150 ohm at ss, 1.62 V, mid-supply
xinn    XIN     ngin    VSS     VSS  sky130_fd_pr__nfet_01v8     w=18  l=0.15 nf=4  ad=2.61  as=3.92  pd=1.16  ps=10.74  $ 150 ohm at ss, 1.62 V, mid-supply

* ---------------------------------------------------------------------------
* XOUT stage, high while both phases are low
* ---------------------------------------------------------------------------
* pull-up gate, NAND3 of both inverted phases and enable
xoutap  pgout   ab      VDD     VDD  sky130_fd_pr__pfet_01v8_hvt w=8   l=0.15 nf=2  ad=1.16  as=2.32  pd=0.58  ps=9.16   $ fast turn-off of the output PMOS
xoutbp  pgout   bb      VDD     VDD  sky130_fd_pr__pfet_01v8_hvt w=8   l=0.15 nf=2  ad=1.16  as=2.32  pd=0.58  ps=9.16   $ fast turn-off of the output PMOS
xoutcp  pgout   DRV_EN  VDD     VDD  sky130_fd_pr__pfet_01v8_hvt w=8   l=0.15 nf=2  ad=1.16  as=2.32  pd=0.58  ps=9.16   $ fast turn-off of the output PMOS
xoutan  pgout   ab      naout1  VSS  sky130_fd_pr__nfet_01v8     w=6   l=0.15 nf=1  ad=1.74  as=1.74  pd=12.58 ps=12.58  $ stack of three, slower turn-on
xoutbn  naout1  bb      naout2  VSS  sky130_fd_pr__nfet_01v8     w=6   l=0.15 nf=1  ad=1.74  as=1.74  pd=12.58 ps=12.58  $ stack of three, slower turn-on
xoutcn  naout2  DRV_EN  VSS     VSS  sky130_fd_pr__nfet_01v8     w=6   l=0.15 nf=1  ad=1.74  as=1.74  pd=12.58 ps=12.58  $ stack of three, slower turn-on

* pull-down gate, AOI21 of both inverted phases and enable complement
xoutoap ngout_p ab      VDD     VDD  sky130_fd_pr__pfet_01v8_hvt w=6   l=0.15 nf=1  ad=1.74  as=1.74  pd=12.58 ps=12.58  $ slower turn-on, less shoot-through
xoutobp ngout_p bb      VDD     VDD  sky130_fd_pr__pfet_01v8_hvt w=6   l=0.15 nf=1  ad=1.74  as=1.74  pd=12.58 ps=12.58  $ slower turn-on, less shoot-through
xoutocp ngout   enb     ngout_p VDD  sky130_fd_pr__pfet_01v8_hvt w=6   l=0.15 nf=1  ad=1.74  as=1.74  pd=12.58 ps=12.58  $ slower turn-on, less shoot-through
xoutoan ngout   ab      ngout_n VSS  sky130_fd_pr__nfet_01v8     w=4   l=0.15 nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58   $ stack of two, fast turn-off of the output NMOS
xoutobn ngout_n bb      VSS     VSS  sky130_fd_pr__nfet_01v8     w=4   l=0.15 nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58   $ stack of two, fast turn-off of the output NMOS
xoutocn ngout   enb     VSS     VSS  sky130_fd_pr__nfet_01v8     w=2   l=0.15 nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ disable only

* output pair
xoutp   XOUT    pgout   VDD     VDD  sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 nf=10 ad=14.5  as=17.4  pd=2.9   ps=23.48  $ 150 ohm at ss, 1.62 V, mid-supply
xoutn   XOUT    ngout   VSS     VSS  sky130_fd_pr__nfet_01v8     w=18  l=0.15 nf=4  ad=2.61  as=3.92  pd=1.16  ps=10.74  $ 150 ohm at ss, 1.62 V, mid-supply

.ends inj_driver
