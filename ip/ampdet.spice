* Tobkick amplitude detector
* ---------------------------------------------------------------------------
* ampdet.spice : subthreshold detector of the low swing of XOUT
* ---------------------------------------------------------------------------
* The detector PMOS has its gate coupled to IN and biased at the gate of a
* four-unit replica. In weak inversion its mean current is I0(A/nUT) times
* its current at rest, so comparing it with a fixed share of the replica
* current sets a threshold in units of nUT that does not follow VT. After
* release the restore block brings the mean of XOUT to the core's bias
* point within a few cycles, so a step of that mean can qualify at most
* those cycles, far fewer than the qualifier's count.
.subckt ampdet VDD VSS EN VBP DRV_EN IN QUAL

* ---------------------------------------------------------------------------
* Arming
* ---------------------------------------------------------------------------
xenp   enb   EN     VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ logic only
xenn   enb   EN     VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ logic only
xarp1  arm1  DRV_EN VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26  $ NOR2 stack
xarp2  arm   enb    arm1  VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26  $ NOR2 stack
xarn1  arm   DRV_EN VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ logic only
xarn2  arm   enb    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ logic only
xabp   armb  arm    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26  $ logic only
xabn   armb  arm    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ logic only

* ---------------------------------------------------------------------------
* Input switch
* ---------------------------------------------------------------------------
* The coupling cap sees IN only while armed and is held at VSS otherwise,
* so the detector starts from a settled bias instead of the chirp's last
* swing.
xtgn   xs    arm    IN    VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ about 2 kohm with xtgp, 0.5 ns with the cap
xtgp   xs    armb   IN    VDD  sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ passes the top of the swing
xclr   xs    armb   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ holds the cap while not armed

* ---------------------------------------------------------------------------
* Unit currents
* ---------------------------------------------------------------------------
xpref  vn    VBP    VDD   VDD  sky130_fd_pr__pfet_01v8 w=1     l=16    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ 1/64 of the bias PMOS, 80 nA at tt
xnref  vn    vn     VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.5   l=8     ad=0.145 as=0.145 pd=1.58  ps=1.58  $ sink unit, moderate inversion for matching
xns1   vg    vn     VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.5   l=8     ad=0.145 as=0.145 pd=1.58  ps=1.58  $ replica sink, 8 units
xns2   vg    vn     VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.5   l=8     ad=0.145 as=0.145 pd=1.58  ps=1.58  $ replica sink, 8 units
xns3   vg    vn     VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.5   l=8     ad=0.145 as=0.145 pd=1.58  ps=1.58  $ replica sink, 8 units
xns4   vg    vn     VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.5   l=8     ad=0.145 as=0.145 pd=1.58  ps=1.58  $ replica sink, 8 units
xns5   vg    vn     VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.5   l=8     ad=0.145 as=0.145 pd=1.58  ps=1.58  $ replica sink, 8 units
xns6   vg    vn     VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.5   l=8     ad=0.145 as=0.145 pd=1.58  ps=1.58  $ replica sink, 8 units
xns7   vg    vn     VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.5   l=8     ad=0.145 as=0.145 pd=1.58  ps=1.58  $ replica sink, 8 units
xns8   vg    vn     VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.5   l=8     ad=0.145 as=0.145 pd=1.58  ps=1.58  $ replica sink, 8 units
xnl1   det   vn     VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.5   l=8     ad=0.145 as=0.145 pd=1.58  ps=1.58  $ comparison sink, 3 units
xnl2   det   vn     VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.5   l=8     ad=0.145 as=0.145 pd=1.58  ps=1.58  $ comparison sink, 3 units
xnl3   det   vn     VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.5   l=8     ad=0.145 as=0.145 pd=1.58  ps=1.58  $ comparison sink, 3 units

* ---------------------------------------------------------------------------
* Replica and detector
* ---------------------------------------------------------------------------
* Each replica unit carries two sink units, so the detector, one replica
* unit, carries two units at rest against three, and trips at I0 = 1.5.
xpr1   vg    vg     VDD   VDD  sky130_fd_pr__pfet_01v8 w=6     l=1     ad=1.74  as=1.74  pd=12.58 ps=12.58 $ replica unit, IC about 0.2 at 160 nA
xpr2   vg    vg     VDD   VDD  sky130_fd_pr__pfet_01v8 w=6     l=1     ad=1.74  as=1.74  pd=12.58 ps=12.58 $ replica unit, IC about 0.2 at 160 nA
xpr3   vg    vg     VDD   VDD  sky130_fd_pr__pfet_01v8 w=6     l=1     ad=1.74  as=1.74  pd=12.58 ps=12.58 $ replica unit, IC about 0.2 at 160 nA
xpr4   vg    vg     VDD   VDD  sky130_fd_pr__pfet_01v8 w=6     l=1     ad=1.74  as=1.74  pd=12.58 ps=12.58 $ replica unit, IC about 0.2 at 160 nA
xcg    vg    VDD               sky130_fd_pr__cap_mim_m3_1 w=44    l=44                                            $ 4 pF, holds VG against the charge of the release step
xcc    xs    gate              sky130_fd_pr__cap_mim_m3_1 w=10    l=10                                            $ 200 fF, about four times the gate
xrg    gate  vg     VSS        sky130_fd_pr__res_high_po w=0.35  l=33                                            $ 33 kohm, 8 ns, so the release step fades in a cycle
xpd    dp    gate   VDD   VDD  sky130_fd_pr__pfet_01v8 w=6     l=1     ad=1.74  as=1.74  pd=12.58 ps=12.58 $ detector unit
xcas   det   armb   dp    VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ cascode and arming switch
xrst   det   armb   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ discharges DET while not armed
xcd    det   VSS               sky130_fd_pr__cap_mim_m3_1 w=2     l=2                                             $ 10 fF, 30 fF with the inverter gates, so one full swing trips QUAL

* ---------------------------------------------------------------------------
* Output
* ---------------------------------------------------------------------------
xo1p   o1    det    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=2     ad=0.122 as=0.122 pd=1.42  ps=1.42  $ weak, trips near 0.35 VDD for an early QUAL
xo1n   o1    det    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1     l=1     ad=0.29  as=0.29  pd=2.58  ps=2.58  $ long, small crowbar near the trip
xo2p   QUAL  o1     VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26  $ drives the logic input and its wire
xo2n   QUAL  o1     VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ drives the logic input and its wire

* ---------------------------------------------------------------------------
* Wire load estimate
* ---------------------------------------------------------------------------
cwxs    xs    VSS  3f
cwgate  gate  VSS  3f
cwvg    vg    VSS  3f
cwdet   det   VSS  3f
cwarm   arm   VSS  2f
cwarmb  armb  VSS  2f

.ends ampdet
