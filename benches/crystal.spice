* crystal bench model
* ---------------------------------------------------------------------------
* crystal.spice : 24 MHz Butterworth-Van Dyke crystal model
* ---------------------------------------------------------------------------
* The motional current is i(l) of the inductor.
.subckt crystal XA XB
R     XA    m1    60
L     m1    m2    39.789m
C     m2    XB    1.1052f
C0    XA    XB    2p
.ends crystal

* ---------------------------------------------------------------------------
* Pre-charged crystal
* ---------------------------------------------------------------------------
* At the operating point the source carries im0 round the inductor, which
* is a short at DC, so the arm starts with that current and no voltage on
* C. The source then steps to zero in 1 ps and the current is left in the
* motional arm. This pre-charges the crystal without uic, so the rest of
* the circuit starts from its own operating point.
.subckt crystal_charged XA XB im0=1m
R     XA    m1    60
L     m1    m2    39.789m
C     m2    XB    1.1052f
C0    XA    XB    2p
Ipre  m2    m1    pwl(0 {im0} 1p 0)
.ends crystal_charged
