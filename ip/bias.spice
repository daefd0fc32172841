* bias block of the Tobkick oscillator
* ---------------------------------------------------------------------------
* bias.spice : constant-gm beta multiplier with start-up and BIAS_OK
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Bias with the mirror gate brought out
* ---------------------------------------------------------------------------
* VPG is the gate of M3, the PMOS that feeds the diode M1. The block below
* ties it to VBP, and the loop-gain testbench breaks the loop there instead.
.subckt bias_split VDD VSS EN VBP VPG BIAS_OK VBB

* enable inverter
XMebp  ENB     EN    VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15      ad=0.24 as=0.24 pd=2.26 ps=2.26  $ logic only
XMebn  ENB     EN    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15      ad=0.12 as=0.12 pd=1.42 ps=1.42  $ logic only

* power-down switches
XMpsa  PSA     ENB   VDD  VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15      ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1/40 of the core switch
XMpsb  PSB     ENB   VDD  VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15      ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1/40 of the core switch
XMpup  VBP     EN    VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15      ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, no current to carry
XMpdn  VBN     ENB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15      ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, no current to carry
XMpsv  PSV     ENB   VDD  VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15      ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMpsa, so M3 and M4 keep their sources

* beta multiplier, K = 4
XM3    VBN     VPG   PSA  VDD  sky130_fd_pr__pfet_01v8 w=4    l=1         ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit of the core source
XM4    VBP     VBP   PSB  VDD  sky130_fd_pr__pfet_01v8 w=4    l=1         ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit of the core source
XM1    VBN     VBN   VSS  VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.5       ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit of the core NMOS, gm/Id 15
XM2    VBP     VBN   NR   VSS  sky130_fd_pr__nfet_01v8 w=8    l=0.5  nf=4 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ K = 4 units
XR     NR      VSS   VSS       sky130_fd_pr__res_high_po w=1  l=36                                        $ 12 kohm, 5.2 uA at tt

* reference for the boost
* A copy of M4 feeds VBB, the diode of the boost's own bias node, so the
* boost never loads VBP. With BOOST low the boost opens that diode, the
* drain rises to PSV and the copy carries no current.
XMbb   VBB     VBP   PSV  VDD  sky130_fd_pr__pfet_01v8 w=4    l=1         ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit of M4, 5.2 uA at tt

* start-up leg
* SU is high while M1 carries no current, and XMst then pulls VBP to VSS.
* The pull must go to VSS, never to VBN, because VBP sits below VBN at the
* slow corner and a VBP-VBN start-up device holds a false low-current state.
XMssp  SU      ENB   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=16        ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 0.7 uA pull-up
XMssn  SU      VBN   VSS  VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.5       ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of M1, trips near 15% of the current
XMssr  SU      ENB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15      ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
XMst   VBP     SU    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=4         ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak kick, off in operation

* VBP decoupling to VDD
XCbp   VBP     VDD             sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                       $ 1 pF

* ---------------------------------------------------------------------------
* Current detector for BIAS_OK
* ---------------------------------------------------------------------------
* A half copy of the reference current works against a fixed 0.9 uA sink.
* The sink gates sit on VDD, not on EN, because the long channels would
* couple an EN edge into DET and pulse BIAS_OK.
XMpsd  PSD     ENB   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.5  l=0.15      ad=0.15 as=0.15 pd=1.58 ps=1.58  $ 1/80 of the core switch
XMdp   DET     VBP   PSD  VDD  sky130_fd_pr__pfet_01v8 w=2    l=1         ad=0.58 as=0.58 pd=4.58 ps=4.58  $ half of M4, 2.6 uA
XMdn1  DET     VDD   DS1  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=16        ad=0.12 as=0.12 pd=1.42 ps=1.42  $ stack of four, 0.9 uA sink
XMdn2  DS1     VDD   DS2  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=16        ad=0.12 as=0.12 pd=1.42 ps=1.42  $ stack of four
XMdn3  DS2     VDD   DS3  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=16        ad=0.12 as=0.12 pd=1.42 ps=1.42  $ stack of four
XMdn4  DS3     VDD   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=16        ad=0.12 as=0.12 pd=1.42 ps=1.42  $ stack of four
XMdr   DET     ENB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15      ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
XMi1p  DETB    DET   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15      ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
XMi1n  DETB    DET   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15      ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum

* slow rise, fast fall
* DLY takes 0.5 to 1 us to rise, so BIAS_OK follows the reference current
* past 95%. A missing current empties DLY at once.
XMi2p  DLY     DETB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=16        ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak charge of DLY
XMi2n  DLY     DETB  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15      ad=0.24 as=0.24 pd=2.26 ps=2.26  $ fast reset of DLY
XCdly  DLY     VSS             sky130_fd_pr__cap_mim_m3_1 w=14 l=14                                       $ 0.4 pF
XMi3p  DLYB    DLY   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15      ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
XMi3n  DLYB    DLY   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15      ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
XMi4p  BIAS_OK DLYB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15      ad=0.37 as=0.37 pd=3.1  ps=3.1   $ drives a kit buffer input
XMi4n  BIAS_OK DLYB  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15      ad=0.19 as=0.19 pd=1.9  ps=1.9   $ drives a kit buffer input

* wire loads
Cw1    VBP     VSS   5f
Cw2    VBN     VSS   3f
Cw3    NR      VSS   2f
Cw4    SU      VSS   2f
Cw5    DET     VSS   2f
Cw6    BIAS_OK VSS   5f
.ends bias_split

* ---------------------------------------------------------------------------
* Bias block
* ---------------------------------------------------------------------------
.subckt bias VDD VSS EN VBP BIAS_OK VBB
Xsplit VDD     VSS   EN   VBP  VBP  BIAS_OK  VBB  bias_split
.ends bias
