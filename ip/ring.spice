* ---------------------------------------------------------------------------
* ring.spice : chirp ring with 6-bit bank and divide by two
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Bank slice, one per ring node
* ---------------------------------------------------------------------------
* Unit capacitors are repeated rather than scaled, because the capm edge
* term (dw) would otherwise upset the binary ratio at the code 31 to 32
* carry. The switches sit on the VSS side, so a selected bank swings rail
* to rail. A deselected bottom plate floats and loads the node only with
* the switch's drain junction in series with the unit capacitors.
.subckt ring_bank NODE VSS CODE5 CODE4 CODE3 CODE2 CODE1 CODE0

* fixed part of C0
XCB      NODE VSS   sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9     $ 19 fF sets about 60 MHz at code 0

* bit 0, one unit
XC0_0    NODE BOT0  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1   $ near-minimum capm keeps C0 and the ring current low

* bit 1, two units
XC1_0    NODE BOT1  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC1_1    NODE BOT1  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1

* bit 2, four units
XC2_0    NODE BOT2  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC2_1    NODE BOT2  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC2_2    NODE BOT2  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC2_3    NODE BOT2  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1

* bit 3, eight units
XC3_0    NODE BOT3  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC3_1    NODE BOT3  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC3_2    NODE BOT3  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC3_3    NODE BOT3  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC3_4    NODE BOT3  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC3_5    NODE BOT3  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC3_6    NODE BOT3  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC3_7    NODE BOT3  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1

* bit 4, 16 units
XC4_0    NODE BOT4  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC4_1    NODE BOT4  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC4_2    NODE BOT4  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC4_3    NODE BOT4  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC4_4    NODE BOT4  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC4_5    NODE BOT4  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC4_6    NODE BOT4  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC4_7    NODE BOT4  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC4_8    NODE BOT4  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC4_9    NODE BOT4  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC4_10   NODE BOT4  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC4_11   NODE BOT4  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC4_12   NODE BOT4  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC4_13   NODE BOT4  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC4_14   NODE BOT4  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC4_15   NODE BOT4  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1

* bit 5, 32 units
XC5_0    NODE BOT5  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC5_1    NODE BOT5  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC5_2    NODE BOT5  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC5_3    NODE BOT5  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC5_4    NODE BOT5  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC5_5    NODE BOT5  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC5_6    NODE BOT5  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC5_7    NODE BOT5  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC5_8    NODE BOT5  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC5_9    NODE BOT5  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC5_10   NODE BOT5  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC5_11   NODE BOT5  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC5_12   NODE BOT5  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC5_13   NODE BOT5  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC5_14   NODE BOT5  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC5_15   NODE BOT5  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC5_16   NODE BOT5  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC5_17   NODE BOT5  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC5_18   NODE BOT5  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC5_19   NODE BOT5  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC5_20   NODE BOT5  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC5_21   NODE BOT5  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC5_22   NODE BOT5  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC5_23   NODE BOT5  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC5_24   NODE BOT5  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC5_25   NODE BOT5  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC5_26   NODE BOT5  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC5_27   NODE BOT5  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC5_28   NODE BOT5  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC5_29   NODE BOT5  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC5_30   NODE BOT5  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC5_31   NODE BOT5  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1

* bank switches
XS0      BOT0 CODE0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum, 7 ps with one unit
XS1      BOT1 CODE1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum, 15 ps
XS2      BOT2 CODE2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum, 30 ps
XS3      BOT3 CODE3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ 30 ps, small off junction
XS4      BOT4 CODE4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94   $ 30 ps, small off junction
XS5      BOT5 CODE5 VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=2 ad=0.487 as=0.974 pd=0.58 ps=3.94   $ 30 ps, well below 4 ns stage delay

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
.subckt ring VDD VSS RING_EN CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 CHIRP

* enable NAND
XPA      S1  RING_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ as the inverter PMOS
XPB      S1  S5      VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ as the inverter PMOS
XNA      S1  S5      MID VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ twice the inverter, two in series
XNB      MID RING_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ twice the inverter, two in series

* inverters
* Long channels (0.35 um) set the stage delay near 0.8 ns on the 45 fF of C0
* without a larger fixed capacitor. PMOS at twice the NMOS width balances
* the edges.
XP1      S2  S1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ balanced rise
XN1      S2  S1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ 0.8 ns on C0
XP2      S3  S2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ balanced rise
XN2      S3  S2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ 0.8 ns on C0
XP3      S4  S3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ balanced rise
XN3      S4  S3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ 0.8 ns on C0
XP4      S5  S4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ balanced rise
XN4      S5  S4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ 0.8 ns on C0

* banks
XB1      S1 VSS CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 ring_bank
XB2      S2 VSS CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 ring_bank
XB3      S3 VSS CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 ring_bank
XB4      S4 VSS CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 ring_bank
XB5      S5 VSS CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 ring_bank

* ---------------------------------------------------------------------------
* Divider and output
* ---------------------------------------------------------------------------
* The flop is held in reset by RING_EN, so CHIRP is low while the ring is
* stopped and always starts from the same phase.
XDIV     S5 QB RING_EN VSS VSS VDD VDD Q QB sky130_fd_sc_hd__dfrbp_1   $ smallest flop, 2 fF on S5
XOUT     Q  VSS VSS VDD VDD CHIRP sky130_fd_sc_hd__buf_2                $ drives the route to the drivers and sequencer

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
CW1      S1      VSS 4f
CW2      S2      VSS 4f
CW3      S3      VSS 4f
CW4      S4      VSS 4f
CW5      S5      VSS 4f
CWMID    MID     VSS 0.5f
CWQ      Q       VSS 1f
CWQB     QB      VSS 1f
CWC0     CODE0   VSS 5f
CWC1     CODE1   VSS 5f
CWC2     CODE2   VSS 5f
CWC3     CODE3   VSS 5f
CWC4     CODE4   VSS 5f
CWC5     CODE5   VSS 5f
CWEN     RING_EN VSS 3f
.ends ring
