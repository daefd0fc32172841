* Tobkick injection driver
* ---------------------------------------------------------------------------
* inj_driver.spice : antiphase tristate crystal drivers
* ---------------------------------------------------------------------------
* Each output is one PMOS and one NMOS whose gates come from a NAND and a NOR
* with the enable, so a disabled driver holds the PMOS gate at VDD and the
* NMOS gate at VSS. A stacked tristate inverter would need output devices
* twice as wide for the same on-resistance, and would load the crystal pins
* with twice the junction capacitance.
*
* Every PMOS is HVT. The standard PMOS at minimum length leaks about
* 40 nA/um at ff and 85 C, which through R_F would shift the bias of XIN by
* hundreds of millivolts once the drivers are released.

.subckt inj_driver VDD VSS DRV_EN CHIRP XIN XOUT

* ---------------------------------------------------------------------------
* Enable and data inverters
* ---------------------------------------------------------------------------
* enable complement
xenp    enb     DRV_EN  VDD     VDD  sky130_fd_pr__pfet_01v8_hvt w=3   l=0.15 nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58   $ two NOR inputs
xenn    enb     DRV_EN  VSS     VSS  sky130_fd_pr__nfet_01v8     w=1   l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58   $ two NOR inputs

* CHIRP inverted, for XOUT
xd1p    chirpb  CHIRP   VDD     VDD  sky130_fd_pr__pfet_01v8_hvt w=5   l=0.15 nf=1  ad=1.45  as=1.45  pd=10.58 ps=10.58  $ NAND, NOR and inverter inputs
xd1n    chirpb  CHIRP   VSS     VSS  sky130_fd_pr__nfet_01v8     w=2   l=0.15 nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ NAND, NOR and inverter inputs

* CHIRP restored, for XIN
xd2p    chirpt  chirpb  VDD     VDD  sky130_fd_pr__pfet_01v8_hvt w=5   l=0.15 nf=1  ad=1.45  as=1.45  pd=10.58 ps=10.58  $ NAND and NOR inputs
xd2n    chirpt  chirpb  VSS     VSS  sky130_fd_pr__nfet_01v8     w=2   l=0.15 nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ NAND and NOR inputs

* ---------------------------------------------------------------------------
* XIN stage (follows CHIRP)
* ---------------------------------------------------------------------------
* pull-up gate, NAND of data and enable
xinap   pgin    chirpt  VDD     VDD  sky130_fd_pr__pfet_01v8_hvt w=8   l=0.15 nf=2  ad=1.16  as=2.32  pd=0.58  ps=9.16   $ fast turn-off of the output PMOS
xinbp   pgin    DRV_EN  VDD     VDD  sky130_fd_pr__pfet_01v8_hvt w=8   l=0.15 nf=2  ad=1.16  as=2.32  pd=0.58  ps=9.16   $ fast turn-off of the output PMOS
xinan   pgin    chirpt  nain    VSS  sky130_fd_pr__nfet_01v8     w=4   l=0.15 nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58   $ slower turn-on, less shoot-through
xinbn   nain    DRV_EN  VSS     VSS  sky130_fd_pr__nfet_01v8     w=4   l=0.15 nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58   $ slower turn-on, less shoot-through

* pull-down gate, NOR of data and enable complement
xinoap  ngin_p  chirpt  VDD     VDD  sky130_fd_pr__pfet_01v8_hvt w=6   l=0.15 nf=1  ad=1.74  as=1.74  pd=12.58 ps=12.58  $ slower turn-on, less shoot-through
xinobp  ngin    enb     ngin_p  VDD  sky130_fd_pr__pfet_01v8_hvt w=6   l=0.15 nf=1  ad=1.74  as=1.74  pd=12.58 ps=12.58  $ slower turn-on, less shoot-through
xinoan  ngin    chirpt  VSS     VSS  sky130_fd_pr__nfet_01v8     w=2   l=0.15 nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ fast turn-off of the output NMOS
xinobn  ngin    enb     VSS     VSS  sky130_fd_pr__nfet_01v8     w=2   l=0.15 nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ fast turn-off of the output NMOS

* output pair
xinp    XIN     pgin    VDD     VDD  sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 nf=10 ad=14.5  as=17.4  pd=2.9   ps=23.48  $ 150 ohm at ss, 1.62 V, mid-supply
xinn    XIN     ngin    VSS     VSS  sky130_fd_pr__nfet_01v8     w=18  l=0.15 nf=4  ad=2.61  as=3.92  pd=1.16  ps=10.74  $ 150 ohm at ss, 1.62 V, mid-supply

* ---------------------------------------------------------------------------
* XOUT stage (follows CHIRP inverted)
* ---------------------------------------------------------------------------
* pull-up gate, NAND of data and enable
xoutap  pgout   chirpb  VDD     VDD  sky130_fd_pr__pfet_01v8_hvt w=8   l=0.15 nf=2  ad=1.16  as=2.32  pd=0.58  ps=9.16   $ fast turn-off of the output PMOS
xoutbp  pgout   DRV_EN  VDD     VDD  sky130_fd_pr__pfet_01v8_hvt w=8   l=0.15 nf=2  ad=1.16  as=2.32  pd=0.58  ps=9.16   $ fast turn-off of the output PMOS
xoutan  pgout   chirpb  naout   VSS  sky130_fd_pr__nfet_01v8     w=4   l=0.15 nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58   $ slower turn-on, less shoot-through
xoutbn  naout   DRV_EN  VSS     VSS  sky130_fd_pr__nfet_01v8     w=4   l=0.15 nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58   $ slower turn-on, less shoot-through

* pull-down gate, NOR of data and enable complement
xoutoap ngout_p chirpb  VDD     VDD  sky130_fd_pr__pfet_01v8_hvt w=6   l=0.15 nf=1  ad=1.74  as=1.74  pd=12.58 ps=12.58  $ slower turn-on, less shoot-through
xoutobp ngout   enb     ngout_p VDD  sky130_fd_pr__pfet_01v8_hvt w=6   l=0.15 nf=1  ad=1.74  as=1.74  pd=12.58 ps=12.58  $ slower turn-on, less shoot-through
xoutoan ngout   chirpb  VSS     VSS  sky130_fd_pr__nfet_01v8     w=2   l=0.15 nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ fast turn-off of the output NMOS
xoutobn ngout   enb     VSS     VSS  sky130_fd_pr__nfet_01v8     w=2   l=0.15 nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ fast turn-off of the output NMOS

* output pair
xoutp   XOUT    pgout   VDD     VDD  sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 nf=10 ad=14.5  as=17.4  pd=2.9   ps=23.48  $ 150 ohm at ss, 1.62 V, mid-supply
xoutn   XOUT    ngout   VSS     VSS  sky130_fd_pr__nfet_01v8     w=18  l=0.15 nf=4  ad=2.61  as=3.92  pd=1.16  ps=10.74  $ 150 ohm at ss, 1.62 V, mid-supply

* ---------------------------------------------------------------------------
* Wire load estimate
* ---------------------------------------------------------------------------
cwenb   enb     VSS  3f
cwchb   chirpb  VSS  3f
cwcht   chirpt  VSS  3f
cwpgin  pgin    VSS  5f
cwngin  ngin    VSS  5f
cwpgout pgout   VSS  5f
cwngout ngout   VSS  5f
cwxin   XIN     VSS  5f
cwxout  XOUT    VSS  5f

.ends inj_driver
