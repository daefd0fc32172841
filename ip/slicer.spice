* Tobkick clock slicer
* ---------------------------------------------------------------------------
* slicer.spice : AC-coupled self-biased inverter slicer
* ---------------------------------------------------------------------------
* Stage 1 clips a large input, so its gate settles where the mean of its own
* output lies, and the duty cycle moves by about (Vtrip - VDD/2)/(pi*A + VDD)
* for an input amplitude A. The stage devices are an LVT PMOS against a
* standard NMOS at equal length, so that the trip point stays within about
* 50 mV of mid-supply at every corner. Stage 2 is a copy of stage 1, so it
* switches at the same level.

.subckt slicer VDD VSS EN IN CLK

* ---------------------------------------------------------------------------
* Enable
* ---------------------------------------------------------------------------
xenp   enb  EN   VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xenn   enb  EN   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Coupling and bias
* ---------------------------------------------------------------------------
xcc    IN   gate                sky130_fd_pr__cap_mim_m3_1 w=10 l=10         $ 200 fF, ten times the gate node
xrf    gate out1 VSS            sky130_fd_pr__res_high_po  w=0.35 l=1000     $ 0.95 Mohm, far above 1/(wC) at 24 MHz

* ---------------------------------------------------------------------------
* Stage 1, self-biased
* ---------------------------------------------------------------------------
xhead1 top1 enb  VDD  VDD  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ few mV drop at 20 uA
xp1    out1 gate top1 VDD  sky130_fd_pr__pfet_01v8_lvt w=0.9  l=0.7  ad=0.26 as=0.26 pd=2.38 ps=2.38  $ trip near VDD/2
xn1    out1 gate bot1 VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.7  ad=0.15 as=0.15 pd=1.58 ps=1.58  $ 8 uA at tt, 2 uA at ss
xfoot1 bot1 EN   VSS  VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold1 out1 EN   VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ output and gate high when off

* ---------------------------------------------------------------------------
* Stage 2, copy of stage 1
* ---------------------------------------------------------------------------
xhead2 top2 enb  VDD  VDD  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2    out2 out1 top2 VDD  sky130_fd_pr__pfet_01v8_lvt w=0.9  l=0.7  ad=0.26 as=0.26 pd=2.38 ps=2.38
xn2    out2 out1 bot2 VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.7  ad=0.15 as=0.15 pd=1.58 ps=1.58
xfoot2 bot2 EN   VSS  VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold2 out2 enb  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ CLK low when off

* ---------------------------------------------------------------------------
* Output buffer
* ---------------------------------------------------------------------------
xbuf   out2 VSS VSS VDD VDD CLK sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Wire load estimate
* ---------------------------------------------------------------------------
cwenb  enb  VSS 2f
cwgate gate VSS 2f
cwout1 out1 VSS 3f
cwout2 out2 VSS 3f

.ends slicer
