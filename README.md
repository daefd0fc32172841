# Tobkick

Tobkick is a 24 MHz Pierce crystal oscillator IP for the SKY130 PDK that
starts by self-timed chirp injection. It is built as the PLL reference of a
duty-cycled processor, so start-up time and power are its main figures. A
five-stage ring with a 6-bit capacitor bank, divided by two, drives the
crystal in antiphase through two tristate drivers while a sequencer steps
the bank from its lowest frequency (code 63) to its highest (code 0), N
cycles a code. The drivers then release the crystal to an NMOS Pierce core
biased by a beta multiplier, and an AC-coupled slicer makes the clock.

```
 EN   NSEL[3:0]
  |      |          CODE[5:0], RING_EN     +-----------------------------+
  |   +--v-----------+-------------------->| ring: NAND + 4 inverters,   |
  +-->| tobkick_ctrl |<--------------------| 6-bit MIM bank, divide by 2 |
  |   | (sequencer)  |       CHIRP         +--------------+--------------+
  |   +--^-------+---+                                    | CHIRP
  |      |       | DRV_EN                                 |
  |      |BIAS_OK+------------------------+               |
  |   +--+------+   VBP    +--------------v---------------v-------------+
  +-->| bias    |--------->| xo_core: NMOS amplifier, PMOS source, R_F, |
  |   | K = 4   |          | C1 = C2 = 12 pF, inj_driver                |
  |   +---------+          +--------------+------------------+----------+
  |                                   XIN |                  | XOUT
  |                                  [ 24 MHz crystal, off chip ]
  |                                                          |
  |                                        +-----------------v--+
  +--------------------------------------->| slicer, hd buffer  |--> CLK
                                           +--------------------+
```

## 1. Results

RESULTS_TABLE

## 2. Use

Two commands on a fresh machine of this kind (SKY130 at `$PDK_ROOT`,
ngspice with d_cosim, Icarus Verilog and `signoff` on the path):

    make xo         # whole oscillator at the typical corner (CORNER=tt)
    make test       # measurement tests and the crystal ring-down check

Other targets take `CORNER=` as well, for example
`make chirp CORNER=ss_1v62_m40`. `make signoff` runs the whole sign-off.

The project needs the `signoff` tool, which judges the benches against the
locked rows of the specification. Only `SIGNOFF PASS` on its last line is a
sign-off. `SIGNOFF OPEN` means that every failing item is listed in
`signoff/pending`, which CI prints.

## 3. Layout of the project

The files are arranged as below.

| Folder | Contents |
|---|---|
| `ip/` | one hand-written SPICE file a block, and the top level `tobkick.spice` |
| `rtl/` | the sequencer in SystemVerilog |
| `benches/` | ngspice benches, the crystal model and the d_cosim wrapper of the sequencer |
| `tobkick/` | Python measurements used by the benches |
| `tests/` | tests of the measurements, test inputs and planted faults |
| `signoff/` | sign-off configuration, the locked rows and the pending list |
| `doc/` | design review table and design failures |
