* ---------------------------------------------------------------------------
* ring.spice : chirp ring, 6-bit bank, two divided phases
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Bank slice
* ---------------------------------------------------------------------------
* Unit capacitors are repeated rather than scaled, because the capm edge
* term (dw) would otherwise upset the binary ratio at the code 31 to 32
* carry. The switches sit on the VSS side, so a selected bank swings rail
* to rail. A deselected bottom plate floats and loads the node only with
* the switch's drain junction in series with the unit capacitors.
.subckt ring_bank NODE VSS CODE5 CODE4 CODE3 CODE2 CODE1 CODE0

* fixed part of C0
XCB      NODE VSS   sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4     $ sets about 54 MHz at code 0

* bit 0, 1 unit
XC0_0    NODE BOT0  sky130_fd_pr__cap_mim_m3_1 w=1 l=1   $ minimum capm, 2.8 fF

* bit 1, 2 units
XC1_0    NODE BOT1  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC1_1    NODE BOT1  sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* bit 2, 4 units
XC2_0    NODE BOT2  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC2_1    NODE BOT2  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC2_2    NODE BOT2  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC2_3    NODE BOT2  sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* bit 3, 8 units
XC3_0    NODE BOT3  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC3_1    NODE BOT3  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC3_2    NODE BOT3  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC3_3    NODE BOT3  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC3_4    NODE BOT3  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC3_5    NODE BOT3  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC3_6    NODE BOT3  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC3_7    NODE BOT3  sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* bit 4, 16 units
XC4_0    NODE BOT4  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC4_1    NODE BOT4  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC4_2    NODE BOT4  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC4_3    NODE BOT4  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC4_4    NODE BOT4  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC4_5    NODE BOT4  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC4_6    NODE BOT4  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC4_7    NODE BOT4  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC4_8    NODE BOT4  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC4_9    NODE BOT4  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC4_10   NODE BOT4  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC4_11   NODE BOT4  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC4_12   NODE BOT4  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC4_13   NODE BOT4  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC4_14   NODE BOT4  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC4_15   NODE BOT4  sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* bit 5, 32 units
XC5_0    NODE BOT5  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5_1    NODE BOT5  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5_2    NODE BOT5  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5_3    NODE BOT5  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5_4    NODE BOT5  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5_5    NODE BOT5  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5_6    NODE BOT5  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5_7    NODE BOT5  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5_8    NODE BOT5  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5_9    NODE BOT5  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5_10   NODE BOT5  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5_11   NODE BOT5  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5_12   NODE BOT5  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5_13   NODE BOT5  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5_14   NODE BOT5  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5_15   NODE BOT5  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5_16   NODE BOT5  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5_17   NODE BOT5  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5_18   NODE BOT5  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5_19   NODE BOT5  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5_20   NODE BOT5  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5_21   NODE BOT5  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5_22   NODE BOT5  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5_23   NODE BOT5  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5_24   NODE BOT5  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5_25   NODE BOT5  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5_26   NODE BOT5  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5_27   NODE BOT5  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5_28   NODE BOT5  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5_29   NODE BOT5  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5_30   NODE BOT5  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5_31   NODE BOT5  sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* bank switches
XS0      BOT0 CODE0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum, 7 ps with one unit
XS1      BOT1 CODE1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum, 15 ps
XS2      BOT2 CODE2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum, 30 ps
XS3      BOT3 CODE3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ 30 ps, small off junction
XS4      BOT4 CODE4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94   $ 30 ps, small off junction
XS5      BOT5 CODE5 VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=2 ad=0.487 as=0.974 pd=0.58 ps=3.94   $ 30 ps, well below 3 ns stage delay

* bottom plates and wiring
CWB0     BOT0 VSS 0.2f
CWB1     BOT1 VSS 0.3f
CWB2     BOT2 VSS 0.5f
CWB3     BOT3 VSS 1f
CWB4     BOT4 VSS 2f
CWB5     BOT5 VSS 4f
.ends ring_bank

* ---------------------------------------------------------------------------
* Ring
* ---------------------------------------------------------------------------
* The second phase is retimed by a flop on the rise of S4, four stage
* delays after the rise of S5 that clocks the divider. S5 carries two
* banks, so the fifth stage takes two stage delays and the divided period
* is 24 of them. CHIRP_LATE then lags CHIRP by close to a sixth of a period
* at every code, and the lag holds two rising and two falling edges, so it
* does not move with the ratio of PMOS to NMOS drive.
.subckt ring VDD VSS RING_EN CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 CHIRP CHIRP_LATE

* enable NAND
XPA      S1  RING_EN VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.7 ad=0.487 as=0.487 pd=3.94 ps=3.94   $ as the inverter PMOS
XPB      S1  S5      VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.7 ad=0.487 as=0.487 pd=3.94 ps=3.94   $ as the inverter PMOS
XNA      S1  S5      MID VSS sky130_fd_pr__nfet_01v8 w=3.4  l=0.7 ad=0.986 as=0.986 pd=7.38 ps=7.38   $ wide, offsets the slow edge of S5
XNB      MID RING_EN VSS VSS sky130_fd_pr__nfet_01v8 w=3.4  l=0.7 ad=0.986 as=0.986 pd=7.38 ps=7.38   $ wide, offsets the slow edge of S5

* inverters
* Long channels (0.7 um) set the stage delay without a larger fixed
* capacitor, and their area keeps the mismatch of the lag small. PMOS at
* twice the NMOS width balances the edges.
XP1      S2  S1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.7 ad=0.487 as=0.487 pd=3.94 ps=3.94   $ balanced rise
XN1      S2  S1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.7 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ 0.8 ns on C0
XP2      S3  S2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.7 ad=0.487 as=0.487 pd=3.94 ps=3.94   $ balanced rise
XN2      S3  S2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.7 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ 0.8 ns on C0
XP3      S4  S3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.7 ad=0.487 as=0.487 pd=3.94 ps=3.94   $ balanced rise
XN3      S4  S3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.7 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ 0.8 ns on C0
XP4      S5  S4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.7 ad=0.487 as=0.487 pd=3.94 ps=3.94   $ balanced rise
XN4      S5  S4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.7 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ 1.6 ns on twice C0

* banks
XB1      S1 VSS CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 ring_bank
XB2      S2 VSS CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 ring_bank
XB3      S3 VSS CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 ring_bank
XB4      S4 VSS CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 ring_bank
XB5A     S5 VSS CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 ring_bank
XB5B     S5 VSS CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 ring_bank
XCT      S5 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1   $ trims the lag at code 0

* ---------------------------------------------------------------------------
* Divider and retiming flop
* ---------------------------------------------------------------------------
* Both flops are held in reset by RING_EN, so both phases are low while the
* ring is stopped. The retiming flop copies the divider every cycle, so the
* second phase cannot start or stay in the wrong state.
* Each flop is clocked through two inverters. The ring edges take up to
* 10 ns at code 63, far beyond the flop's clock slew. The first inverter
* senses the slow edge, so its threshold mismatch moves the lag directly,
* and it is sized at 2.6 um2 of gate, which cut the lag's sigma from 0.0030
* to 0.0009 of a period against a kit buffer. The PMOS of the S4 inverter
* is wider than the divider's, so it trips later on the rise of S4, which
* lifts the lag at code 63 by about 0.001 into the middle of its window.
XCKDP    CKDB S5 VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.7 ad=0.731 as=0.731 pd=5.62 ps=5.62   $ large, small threshold mismatch
XCKDN    CKDB S5 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.7 ad=0.365 as=0.365 pd=3.1  ps=3.1    $ large, small threshold mismatch
XCKDI    CKDB VSS VSS VDD VDD CKD sky130_fd_sc_hd__inv_1                                          $ sharp clock edge
XCKLP    CKLB S4 VDD VDD sky130_fd_pr__pfet_01v8 w=3.3  l=0.7 ad=0.957 as=0.957 pd=7.18 ps=7.18   $ wider than the divider's: later trip, lag up 0.001
XCKLN    CKLB S4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.7 ad=0.365 as=0.365 pd=3.1  ps=3.1    $ as the divider's
XCKLI    CKLB VSS VSS VDD VDD CKL sky130_fd_sc_hd__inv_1                                          $ as the divider's
XDIV     CKD QB RING_EN VSS VSS VDD VDD Q  QB  sky130_fd_sc_hd__dfrbp_1  $ smallest flop with reset
XLATE    CKL Q  RING_EN VSS VSS VDD VDD QL QLB sky130_fd_sc_hd__dfrbp_1  $ same flop, same clock-to-output delay
XOUT     Q  VSS VSS VDD VDD CHIRP      sky130_fd_sc_hd__buf_2            $ drives the route to the drivers and sequencer
XOUTL    QL VSS VSS VDD VDD CHIRP_LATE sky130_fd_sc_hd__buf_2            $ same buffer and load as CHIRP

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
CW1      S1      VSS 4f
CW2      S2      VSS 4f
CW3      S3      VSS 4f
CW4      S4      VSS 4f
CW5      S5      VSS 4f
CWMID    MID     VSS 0.5f
CWQ      Q       VSS 1.5f
CWQB     QB      VSS 1f
CWQL     QL      VSS 1f
CWQLB    QLB     VSS 0.5f
CWCKDB   CKDB    VSS 1f
CWCKLB   CKLB    VSS 1f
CWCKD    CKD     VSS 1f
CWCKL    CKL     VSS 1f
CWC0     CODE0   VSS 10f
CWC1     CODE1   VSS 10f
CWC2     CODE2   VSS 10f
CWC3     CODE3   VSS 10f
CWC4     CODE4   VSS 10f
CWC5     CODE5   VSS 10f
CWEN     RING_EN VSS 4f
.ends ring
