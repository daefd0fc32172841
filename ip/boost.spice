* boost amplifier of the Tobkick oscillator
* ---------------------------------------------------------------------------
* boost.spice : three-stage start-up amplifier from XIN to XOUT
* ---------------------------------------------------------------------------
* Each inner node is a poly resistor to VDD with a MIM capacitor, so its pole
* follows R C, and every stage is a ratioed copy of the VBI diode, so the gain
* of each stage follows the bias resistor. Stage 3 is a push-pull pair whose
* gates are AC-coupled from the second inner node.
*
* All three stages are AC-coupled, with corners far apart (50 kHz into stage
* 1, 4 MHz into stage 2 and 0.1 MHz into stage 3). With two equal corners the
* real part of the boost transconductance turns negative near them by about an
* eighth of its mid-band value, which exceeds the core g_m, so the bias loop
* through R_F relaxes and pulls XOUT to VSS.
*
* Stage 1 takes its bias from VBI rather than from the mean of XIN. The
* rectified drive moves that mean by tens of millivolts, and with stage 1 on
* it the boost gain followed XIN, which closed a positive loop through R_F that
* collapsed the bias at about 500 uA of drive at ss_1v62_m40.
*
* The stage 3 NMOS runs at about the inversion level of the PMOS (W/L about a
* quarter), so that their currents rectify alike under a large swing and the
* net DC current into XOUT stays within what the core's R_F loop absorbs.
.subckt boost VDD VSS VBB BOOST XIN XOUT BOOSTE

* ---------------------------------------------------------------------------
* Enable
* ---------------------------------------------------------------------------
* The stages are sequenced from BOOST and BOOSTD, BOOST delayed by an RC of
* about 2 us. Stages 1 and 2 and the diode node VBI run on BOOSTE, BOOST or
* BOOSTD. Stage 3 takes its bias nodes from BOOST and is clamped at its
* gates while BOOSTD is low.
*   Rise: VBI, stages 1 and 2 and the stage 3 bias nodes come up at once,
*   every mirror gate from VSS, so no stage overshoots its bias. The stage 3
*   gates are released 0.9 to 1.4 us later, once the mean of N2 has settled,
*   and relax onto their bias through 1.6 us.
*   Fall: the stage 3 bias nodes go to their off rails at once and the gates
*   follow through 1.6 us, so stage 3 fades while stages 1 and 2 still hold
*   N2. 1.4 to 1.8 us later the gates are clamped and stages 1 and 2 stop.
* XOUT thus moves over microseconds at both edges, and VBP is not kicked
* through the core PMOS. With BOOST low VBB rises to the source of its feed
* in the bias block and the feed carries no current.
XMibp  BOOSTB BOOST  VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15       ad=0.24 as=0.24 pd=2.26 ps=2.26  $ logic only
XMibn  BOOSTB BOOST  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15       ad=0.12 as=0.12 pd=1.42 ps=1.42  $ logic only
XRd    BOOST  BD     VSS       sky130_fd_pr__res_high_po w=0.35 l=1112                                      $ 1.06 Mohm
XCd    BD     VSS              sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6                                     $ 2 pF, 2.1 us, the delay of BOOSTD
XMdbp  BOOSTDB BD    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=1          ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long, to limit the current while BD crosses
XMdbn  BOOSTDB BD    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1          ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long, to limit the current while BD crosses
XMddp  BOOSTD BOOSTDB VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15       ad=0.24 as=0.24 pd=2.26 ps=2.26  $ logic only
XMddn  BOOSTD BOOSTDB VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15       ad=0.12 as=0.12 pd=1.42 ps=1.42  $ logic only
XMea   BOOSTEB BOOST  EN1  VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15       ad=0.49 as=0.49 pd=3.94 ps=3.94  $ NOR of BOOST and BOOSTD
XMeb   EN1    BOOSTD  VDD  VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15       ad=0.49 as=0.49 pd=3.94 ps=3.94  $ NOR of BOOST and BOOSTD
XMec   BOOSTEB BOOST  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15       ad=0.12 as=0.12 pd=1.42 ps=1.42  $ NOR of BOOST and BOOSTD
XMed   BOOSTEB BOOSTD VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15       ad=0.12 as=0.12 pd=1.42 ps=1.42  $ NOR of BOOST and BOOSTD
XMefp  BOOSTE BOOSTEB VDD  VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15       ad=0.49 as=0.49 pd=3.94 ps=3.94  $ drives the switch gates
XMefn  BOOSTE BOOSTEB VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15       ad=0.24 as=0.24 pd=2.26 ps=2.26  $ drives the switch gates

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------
* The feed switch XMsv has its source on VBI, so its gate drive is VDD less
* the diode voltage whatever its drop; the drop only raises VBB, which has
* the headroom of the feed's source.
XMsv   VBB    BOOSTE VBI   VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.15       ad=0.58 as=0.58 pd=4.58 ps=4.58  $ W/L 13, 5.2 uA at 0.1 V overdrive at ss_1v62_m40
XMpv   VBI    BOOSTEB VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15       ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum; holds VBI at VSS while off
XMd0   VBI    VBI    SD0   VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.5        ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit of M1, 5.2 uA at tt
XMsd0  SD0    BOOSTE VSS   VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.15       ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1 mV drop, as the mirrors' switches
XCbb   VBI    VSS              sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                         $ 1 pF, rises in about 0.1 us
XMm1   NBP    VBI    SM1   VSS  sky130_fd_pr__nfet_01v8 w=4    l=0.5  nf=2  ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 2 units, 10 uA
XMsm1  SM1    BOOST  VSS   VSS  sky130_fd_pr__nfet_01v8 w=4    l=0.15       ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as XMsd0 per unit
XMdp   NBP    NBP    VDD   VDD  sky130_fd_pr__pfet_01v8 w=5    l=0.35       ad=1.45 as=1.45 pd=10.6 ps=10.6  $ finger of XMs3p
XMop   NBP    BOOST  VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15       ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
XCbp   NBP    VDD              sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                         $ 200 fF
XMm2   NBN    NBP    VDD   VDD  sky130_fd_pr__pfet_01v8 w=25   l=0.35 nf=5  ad=7.25 as=7.25 pd=50.6 ps=50.6  $ 5 fingers of XMdp, 52 uA
XMdn   NBN    NBN    VSS   VSS  sky130_fd_pr__nfet_01v8 w=10   l=0.5  nf=2  ad=2.9  as=2.9  pd=20.6 ps=20.6  $ 2 fingers of XMs3n
XMon   NBN    BOOSTB VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15       ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
XCbn   NBN    VSS              sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                         $ 200 fF

* ---------------------------------------------------------------------------
* Stage 1
* ---------------------------------------------------------------------------
* The gate sits at VBI, so this copy of M1 carries a ratioed current of the
* reference whatever the mean of XIN. While BOOST is low the gate is joined
* to XIN and cut from VBI: the coupling capacitor then holds no charge and is
* no load on XIN, so XIN recovers at release as without the boost, the core's
* abs(R_N) is not reduced, and no current flows into VBI.
* At the rise of BOOST the gate relaxes from the mean of XIN to VBI, two
* nearby gate-source voltages, so the step that reaches XIN is small.
XMs1   N1     G1     S1    VSS  sky130_fd_pr__nfet_01v8 w=4    l=0.5  nf=2  ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 2 units of M1, 10 uA, gain 1.3
XCc1   XIN    G1               sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58                                   $ 3 pF, 50 kHz corner
XRb1   G1     RB1   VSS        sky130_fd_pr__res_high_po w=0.35 l=1112                                      $ 1.06 Mohm, far below the other corners
XMsb1  RB1    BOOSTE VBI   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15       ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum; opens the path from XIN to VBI while off
XMh1n  G1     BOOSTEB XIN   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15       ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum; shorts XCc1 while off, so it neither loads XIN nor holds a charge
XMh1p  G1     BOOSTE XIN   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15       ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum; passes the upper half of the XIN swing
XMw1   S1     BOOSTE VSS   VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.15       ad=0.58 as=0.58 pd=4.58 ps=4.58  $ passes the large-signal peaks
XR1    VDD    N1     VSS       sky130_fd_pr__res_high_po w=1  l=24                                          $ 8 kohm
XC1    N1     VDD              sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3                                     $ 0.6 pF, pole lag 37 deg at tt

* ---------------------------------------------------------------------------
* Stage 2
* ---------------------------------------------------------------------------
XCc2   N1     G2               sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8                                     $ 0.5 pF
XRb2   G2     VBI   VSS        sky130_fd_pr__res_high_po w=0.35 l=84                                        $ 80 kohm, 4 MHz corner
XMs2   N2     G2     S2    VSS  sky130_fd_pr__nfet_01v8 w=16   l=0.5  nf=8  ad=4.64 as=4.64 pd=32.6 ps=32.6  $ 8 units, 42 uA, gain 5
XMw2   S2     BOOSTE VSS   VSS  sky130_fd_pr__nfet_01v8 w=16   l=0.15       ad=4.64 as=4.64 pd=32.6 ps=32.6  $ as XMsd0 per unit
XR2    VDD    N2     VSS       sky130_fd_pr__res_high_po w=1  l=24                                          $ 8 kohm, 0.33 V drop
XC2    N2     VDD              sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1                                     $ 0.4 pF with the stage 3 gates

* ---------------------------------------------------------------------------
* Stage 3
* ---------------------------------------------------------------------------
XCc3n  N2     G3N              sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58                                   $ 3 pF, 0.1 MHz corner
XRb3n  G3N    NBN   VSS        sky130_fd_pr__res_high_po w=0.35 l=556                                        $ 530 kohm
XCc3p  N2     G3P              sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58                                   $ 3 pF, 0.1 MHz corner
XRb3p  G3P    NBP   VSS        sky130_fd_pr__res_high_po w=0.35 l=556                                        $ 530 kohm
XMg3n  G3N    BOOSTDB VSS  VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.15       ad=0.58 as=0.58 pd=4.58 ps=4.58  $ clamps against the step of N2 as stage 2 stops
XMg3p  G3P    BOOSTD VDD   VDD  sky130_fd_pr__pfet_01v8 w=4    l=0.15       ad=1.16 as=1.16 pd=8.58 ps=8.58  $ clamps against the step of N2 as stage 2 stops
XMs3n  XOUT   G3N    VSS   VSS  sky130_fd_pr__nfet_01v8 w=60   l=0.5  nf=12 ad=17.4 as=17.4 pd=121  ps=121   $ 6 x XMdn, 310 uA at tt
XMs3p  XOUT   G3P    VDD   VDD  sky130_fd_pr__pfet_01v8 w=150  l=0.35 nf=30 ad=43.5 as=43.5 pd=301  ps=301   $ 30 x XMdp, 310 uA at tt
.ends boost
