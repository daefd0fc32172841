* Tobkick bias restore
* ---------------------------------------------------------------------------
* restore.spice : crystal pin bias restore after release
* ---------------------------------------------------------------------------
* The drivers stop at any phase of the motional current, which then charges
* C1 and C2 from wherever they were left, so the pin means can start up to
* I_m/(w C1) (0.67 V at 1.21 mA) from the core's bias point and would come
* back only through R_F (2.4 us). This switch joins XIN and XOUT from the
* fall of DRV_EN, so the core self-biases in a few cycles, and then opens
* slowly over about ten cycles, so that opening it leaves no step of its
* own. While closed it adds about 230 ohm to R_m (X^2/R with 8 pF across
* the pins), which over its 400 ns costs about 0.1% of the amplitude.
.subckt restore VDD VSS DRV_EN XIN XOUT

* ---------------------------------------------------------------------------
* Release timers
* ---------------------------------------------------------------------------
* Each timer is held while DRV_EN is high, which costs 4 uA each during the
* chirp only, and runs down through its resistor after release.
xinvp  drb   DRV_EN VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ logic only
xinvn  drb   DRV_EN VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ logic only
xsetn  fade  drb    VDD   VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ sets FADE at VDD within the chirp
xrn    fade  VSS    VSS        sky130_fd_pr__res_high_po w=0.35 l=400                                     $ 400 kohm, 400 ns with XCN
xcn    fade  VSS               sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                       $ 1 pF
xsetp  fadeb DRV_EN VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ sets FADEB at VSS within the chirp
xrp    fadeb VDD    VSS        sky130_fd_pr__res_high_po w=0.35 l=400                                     $ 400 kohm, 400 ns with XCP
xcp    fadeb VDD               sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                       $ 1 pF

* ---------------------------------------------------------------------------
* Pin switch
* ---------------------------------------------------------------------------
* Each path is a release switch in series with a fading switch. Together
* they are about 3 kohm at full gate, so the pin means join through C1 and
* C2 in series in about 20 ns. The PMOS path carries the pins where they
* sit too high for the NMOS at ss_1v62_m40.
xsn1   XIN   drb    midn  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ l=0.5 for low leakage once open
xsn2   midn  fade   XOUT  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ l=0.5 for low leakage once open
xsp1   XIN   DRV_EN midp  VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ twice the NMOS, for the mobility
xsp2   midp  fadeb  XOUT  VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ twice the NMOS, for the mobility

* ---------------------------------------------------------------------------
* Wire load estimate
* ---------------------------------------------------------------------------
cwdrb   drb   VSS  2f
cwmidn  midn  VSS  2f
cwmidp  midp  VSS  2f

.ends restore
