* ---------------------------------------------------------------------------
* sa.spice : double-tail sense amplifier with 5-bit tail trim
* ---------------------------------------------------------------------------
* Trim code is two's complement on trim4..trim0, and a positive code raises
* the threshold (inp - inn).

.subckt sa inp inn sae tm trim0 trim1 trim2 trim3 trim4 outp outn vdd vss

* ---------------------------------------------------------------------------
* Clock and trim drivers
* ---------------------------------------------------------------------------
* sae inverter for the latch tail
Xsaebn  saeb sae   vss  vss sg13_lv_nmos w=0.5u  l=0.13u ng=1
Xsaebp  saeb sae   vdd  vdd sg13_lv_pmos w=1u    l=0.13u ng=1

* Each bit's inverters are scaled with the units that they drive, 0.15u of
* NMOS for every unit, so every unit gate sees the same source impedance when
* the tail nodes swing at sae. With bit 1 driven like bit 0, the odd and even
* steps differed by about 18 %.
Xb0n    b0   trim0 vss  vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xb0p    b0   trim0 vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1
Xb1n    b1   trim1 vss  vss sg13_lv_nmos w=0.3u  l=0.13u ng=1
Xb1p    b1   trim1 vdd  vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1
Xb2n    b2   trim2 vss  vss sg13_lv_nmos w=0.6u  l=0.13u ng=1
Xb2p    b2   trim2 vdd  vdd sg13_lv_pmos w=1.2u  l=0.13u ng=1
Xb3n    b3   trim3 vss  vss sg13_lv_nmos w=1.2u  l=0.13u ng=1
Xb3p    b3   trim3 vdd  vdd sg13_lv_pmos w=2.4u  l=0.13u ng=1
Xb4n    b4   trim4 vss  vss sg13_lv_nmos w=2.4u  l=0.13u ng=1
Xb4p    b4   trim4 vdd  vdd sg13_lv_pmos w=4.8u  l=0.13u ng=1
Xd0n    d0   b0    vss  vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xd0p    d0   b0    vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1
Xd1n    d1   b1    vss  vss sg13_lv_nmos w=0.3u  l=0.13u ng=1
Xd1p    d1   b1    vdd  vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1
Xd2n    d2   b2    vss  vss sg13_lv_nmos w=0.6u  l=0.13u ng=1
Xd2p    d2   b2    vdd  vdd sg13_lv_pmos w=1.2u  l=0.13u ng=1
Xd3n    d3   b3    vss  vss sg13_lv_nmos w=1.2u  l=0.13u ng=1
Xd3p    d3   b3    vdd  vdd sg13_lv_pmos w=2.4u  l=0.13u ng=1
Xd4n    d4   b4    vss  vss sg13_lv_nmos w=2.4u  l=0.13u ng=1
Xd4p    d4   b4    vdd  vdd sg13_lv_pmos w=4.8u  l=0.13u ng=1

* half-step unit driver
Xtmbn   tmb  tm    vss  vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xtmbp   tmb  tm    vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1
Xtmdn   tmd  tmb   vss  vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xtmdp   tmd  tmb   vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1

* ---------------------------------------------------------------------------
* First stage
* ---------------------------------------------------------------------------
* The inputs float on their bitlines in a read, and the channel charge of
* the pair drags them as the first stage fires. A 4/0.5 um pair cut the
* trim's threshold shift there to 0.37 of its value with driven inputs and
* made it 1.3 times larger at ff than at sf. At 8/0.3 um the step spread over
* the corners is 1.15, with 2.4 um2 a device for the offset.
Xm1     fn   inp   sp   vss sg13_lv_nmos w=8u    l=0.3u  ng=8
Xm2     fp   inn   sn   vss sg13_lv_nmos w=8u    l=0.3u  ng=8

* Neutralisers: the pair's channel forms as sp and sn fall and drags both
* floating bitlines down by about 0.6 V at tt, which starves the pair and cut
* the trim range from 35 to 14 mV. Each device's channel sits under its
* input while sae is low and empties into sae as it rises, so it returns
* charge of the same kind to the bitline at the same time. At 3/0.3 um the
* kick overran the drag and the steps lost their order. Note that each one
* passes about 1.4 nA of gate current at ff, 1.32 V, 85 C while sae is low.
Xneut1  sae  inp   sae  vss sg13_lv_nmos w=1u    l=0.3u  ng=1
Xneut2  sae  inn   sae  vss sg13_lv_nmos w=1u    l=0.3u  ng=1

* switches that open the losing side after the decision
Xsw1    sp   fp    tl   vss sg13_lv_nmos w=4u    l=0.13u ng=4
Xsw2    sn   fn    tl   vss sg13_lv_nmos w=4u    l=0.13u ng=4

* reset of fn and fp while sae is low
Xr1     fn   sae   vdd  vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1
Xr2     fp   sae   vdd  vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1

* Mc1/Mc2 set the level where fn and fp pause while the second stage
* decides, and with it the pair current that the tail halves carry. At 6u
* the ss threshold at code 0 moved by 25 mV, and at 8u a 1 mV input at ss
* took 0.9 ns to resolve. At 0.13u long they set 14.6 mV of the 15.2 mV
* offset sigma at tt through the kit's length mismatch; 0.2u long, with the
* width scaled to keep the strength, gives about 8 mV from Mc (eight seeds).
Xc1     fp   fn    vdd  vdd sg13_lv_pmos w=18u   l=0.2u  ng=9
Xc2     fn   fp    vdd  vdd sg13_lv_pmos w=18u   l=0.2u  ng=9

* The tail runs in triode so that the input pair sets the current and
* the tail halves see the pair's own gate drive. At 1 um the tail limited
* the current, and the step spread from ss to ff grew to 3.6.
Xtail1  tl   sae   vss  vss sg13_lv_nmos w=8u    l=0.13u ng=4

* sp and sn are pulled to vdd while sae is low, which also turns the pair
* off in reset. Left floating there, they charged through the pair in weak
* inversion, and at ss a decision still held them 30 mV apart 2 ns later:
* the next threshold moved by about 5 mV towards the last decision, and the
* test-mode search at the 2 ns low phase ran on in the direction of its first
* trials. A trim code that changes in reset no longer couples onto them.
Xrst1   sp   sae   vdd  vdd sg13_lv_pmos w=1u    l=0.13u ng=1
Xrst2   sn   sae   vdd  vdd sg13_lv_pmos w=1u    l=0.13u ng=1

* ---------------------------------------------------------------------------
* Tail halves and trim units
* ---------------------------------------------------------------------------
* Static halves in triode carry the pair current once Msw1/Msw2 close, so
* the unbalanced conductance never collapses. They use the units' 0.15u
* finger, length and gate drive, so the step follows a ratio of like devices.
* Fewer fingers give a larger step and bend the ends of the range up. With
* sp and sn reset to vdd, 62 fingers stepped by 3.03 mV at ff and 66 left
* +31.4 mV of range at fs, so 64 balance the two.
Xhp     sp   vdd   tl   vss sg13_lv_nmos w=9.6u  l=0.13u ng=64
Xhn     sn   vdd   tl   vss sg13_lv_nmos w=9.6u  l=0.13u ng=64

* Side p carries 32 - u units and side n carries u, where u = code + 16,
* so each code step moves two units. The fixed unit on side p and the dummy
* on side n keep the two sides' diffusion equal.
Xfix    sp   vdd   tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xdum    sn   vss   tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* A binary search on the decision leaves the threshold up to one step
* below zero. Under TM one more unit on side p lowers the threshold by half
* a step, so the code found leaves the read threshold within half a step.
Xhalf   sp   tmd   tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xhalfd  sn   vss   tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* Every unit is its own single-finger device. With one multi-finger device
* for each bit, the -1 to 0 carry at ss was 15 % above the mean step.
* side p, bit 0
Xp0_0   sp   b0    tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* side p, bit 1
Xp1_0   sp   b1    tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xp1_1   sp   b1    tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* side p, bit 2
Xp2_0   sp   b2    tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xp2_1   sp   b2    tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xp2_2   sp   b2    tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xp2_3   sp   b2    tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* side p, bit 3
Xp3_0   sp   b3    tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xp3_1   sp   b3    tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xp3_2   sp   b3    tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xp3_3   sp   b3    tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xp3_4   sp   b3    tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xp3_5   sp   b3    tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xp3_6   sp   b3    tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xp3_7   sp   b3    tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* side p, bit 4
Xp4_0   sp   d4    tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xp4_1   sp   d4    tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xp4_2   sp   d4    tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xp4_3   sp   d4    tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xp4_4   sp   d4    tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xp4_5   sp   d4    tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xp4_6   sp   d4    tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xp4_7   sp   d4    tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xp4_8   sp   d4    tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xp4_9   sp   d4    tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xp4_10  sp   d4    tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xp4_11  sp   d4    tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xp4_12  sp   d4    tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xp4_13  sp   d4    tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xp4_14  sp   d4    tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xp4_15  sp   d4    tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* side n, bit 0
Xn0_0   sn   d0    tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* side n, bit 1
Xn1_0   sn   d1    tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xn1_1   sn   d1    tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* side n, bit 2
Xn2_0   sn   d2    tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xn2_1   sn   d2    tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xn2_2   sn   d2    tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xn2_3   sn   d2    tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* side n, bit 3
Xn3_0   sn   d3    tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xn3_1   sn   d3    tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xn3_2   sn   d3    tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xn3_3   sn   d3    tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xn3_4   sn   d3    tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xn3_5   sn   d3    tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xn3_6   sn   d3    tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xn3_7   sn   d3    tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* side n, bit 4
Xn4_0   sn   b4    tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xn4_1   sn   b4    tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xn4_2   sn   b4    tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xn4_3   sn   b4    tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xn4_4   sn   b4    tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xn4_5   sn   b4    tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xn4_6   sn   b4    tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xn4_7   sn   b4    tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xn4_8   sn   b4    tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xn4_9   sn   b4    tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xn4_10  sn   b4    tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xn4_11  sn   b4    tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xn4_12  sn   b4    tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xn4_13  sn   b4    tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xn4_14  sn   b4    tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xn4_15  sn   b4    tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* ---------------------------------------------------------------------------
* Second stage
* ---------------------------------------------------------------------------
Xtail2  lt     saeb   vdd  vdd sg13_lv_pmos w=2u    l=0.13u ng=2
Xlp1    latchp latchn lt   vdd sg13_lv_pmos w=1u    l=0.13u ng=1
Xlp2    latchn latchp lt   vdd sg13_lv_pmos w=1u    l=0.13u ng=1
Xln1    latchp latchn vss  vss sg13_lv_nmos w=0.5u  l=0.13u ng=1
Xln2    latchn latchp vss  vss sg13_lv_nmos w=0.5u  l=0.13u ng=1

* MR1/MR2 hold the latch low in reset and add load to fn and fp
Xmr1    latchp fn     vss  vss sg13_lv_nmos w=1u    l=0.13u ng=1
Xmr2    latchn fp     vss  vss sg13_lv_nmos w=1u    l=0.13u ng=1

* ---------------------------------------------------------------------------
* Output buffers
* ---------------------------------------------------------------------------
* The outputs run the length of the column to the output latches, about
* 40 fF each. Buffering them keeps that wire off the latch nodes, whose load
* moved the trim step. The first inverter is small because it loads the latch.
Xop1n   midp   latchp vss  vss sg13_lv_nmos w=0.3u  l=0.13u ng=1
Xop1p   midp   latchp vdd  vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1
Xop2n   outp   midp   vss  vss sg13_lv_nmos w=1u    l=0.13u ng=2
Xop2p   outp   midp   vdd  vdd sg13_lv_pmos w=2u    l=0.13u ng=2
Xon1n   midn   latchn vss  vss sg13_lv_nmos w=0.3u  l=0.13u ng=1
Xon1p   midn   latchn vdd  vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1
Xon2n   outn   midn   vss  vss sg13_lv_nmos w=1u    l=0.13u ng=2
Xon2p   outn   midn   vdd  vdd sg13_lv_pmos w=2u    l=0.13u ng=2

.ends sa
