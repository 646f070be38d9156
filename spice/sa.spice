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

* code and its complement. They drive only the decode gates, so bits 3 and 4
* are no longer weighted: with 2.4u/4.8u on bit 4, the one kit buffer that
* the whole-macro bench gives 16 columns brought bit 4 about 3.6 ns after its
* source at ss, after sense enable, and port A decided on the old code.
Xb0n    b0   trim0 vss  vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xb0p    b0   trim0 vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1
Xb1n    b1   trim1 vss  vss sg13_lv_nmos w=0.3u  l=0.13u ng=1
Xb1p    b1   trim1 vdd  vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1
Xb2n    b2   trim2 vss  vss sg13_lv_nmos w=0.6u  l=0.13u ng=1
Xb2p    b2   trim2 vdd  vdd sg13_lv_pmos w=1.2u  l=0.13u ng=1
Xb3n    b3   trim3 vss  vss sg13_lv_nmos w=0.6u  l=0.13u ng=1
Xb3p    b3   trim3 vdd  vdd sg13_lv_pmos w=1.2u  l=0.13u ng=1
Xb4n    b4   trim4 vss  vss sg13_lv_nmos w=0.6u  l=0.13u ng=1
Xb4p    b4   trim4 vdd  vdd sg13_lv_pmos w=1.2u  l=0.13u ng=1
Xd0n    d0   b0    vss  vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xd0p    d0   b0    vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1
Xd1n    d1   b1    vss  vss sg13_lv_nmos w=0.3u  l=0.13u ng=1
Xd1p    d1   b1    vdd  vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1
Xd2n    d2   b2    vss  vss sg13_lv_nmos w=0.6u  l=0.13u ng=1
Xd2p    d2   b2    vdd  vdd sg13_lv_pmos w=1.2u  l=0.13u ng=1
Xd3n    d3   b3    vss  vss sg13_lv_nmos w=0.6u  l=0.13u ng=1
Xd3p    d3   b3    vdd  vdd sg13_lv_pmos w=1.2u  l=0.13u ng=1
Xd4n    d4   b4    vss  vss sg13_lv_nmos w=0.6u  l=0.13u ng=1
Xd4p    d4   b4    vdd  vdd sg13_lv_pmos w=1.2u  l=0.13u ng=1

* Decode. The code is decoded by small gates, and every unit group is driven
* by an inverter of 0.15u of NMOS and 0.3u of PMOS for each unit it drives, so
* every unit gate sees the same source impedance when the tail nodes swing at
* sae, whatever the code. With bit 1 driven like bit 0, the odd and even steps
* differed by about 18 %, and NAND and NOR gates driving the units, whose pull
* path depends on the code, bent the step at each carry of group b.
* side n, group a: on for a positive code, else code[3:0]
Xma0n1  ma0  d0    vss  vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xma0n2  ma0  b4    vss  vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xma0p1  ma0s d0    vdd  vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1
Xma0p2  ma0  b4    ma0s vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1
Xna0n   na0  ma0   vss  vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xna0p   na0  ma0   vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1
Xma1n1  ma1  d1    vss  vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xma1n2  ma1  b4    vss  vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xma1p1  ma1s d1    vdd  vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1
Xma1p2  ma1  b4    ma1s vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1
Xna1n   na1  ma1   vss  vss sg13_lv_nmos w=0.3u  l=0.13u ng=1
Xna1p   na1  ma1   vdd  vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1
Xma2n1  ma2  d2    vss  vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xma2n2  ma2  b4    vss  vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xma2p1  ma2s d2    vdd  vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1
Xma2p2  ma2  b4    ma2s vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1
Xna2n   na2  ma2   vss  vss sg13_lv_nmos w=0.6u  l=0.13u ng=1
Xna2p   na2  ma2   vdd  vdd sg13_lv_pmos w=1.2u  l=0.13u ng=1
Xma3n1  ma3  d3    vss  vss sg13_lv_nmos w=0.3u  l=0.13u ng=1
Xma3n2  ma3  b4    vss  vss sg13_lv_nmos w=0.3u  l=0.13u ng=1
Xma3p1  ma3s d3    vdd  vdd sg13_lv_pmos w=1.2u  l=0.13u ng=1
Xma3p2  ma3  b4    ma3s vdd sg13_lv_pmos w=1.2u  l=0.13u ng=1
Xna3n   na3  ma3   vss  vss sg13_lv_nmos w=1.2u  l=0.13u ng=1
Xna3p   na3  ma3   vdd  vdd sg13_lv_pmos w=2.4u  l=0.13u ng=1

* side n, group b: code[3:0] for a positive code, else off
Xmb0n1  mb0  d0    mb0s vss sg13_lv_nmos w=0.3u  l=0.13u ng=1
Xmb0n2  mb0s b4    vss  vss sg13_lv_nmos w=0.3u  l=0.13u ng=1
Xmb0p1  mb0  d0    vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1
Xmb0p2  mb0  b4    vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1
Xnb0n   nb0  mb0   vss  vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xnb0p   nb0  mb0   vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1
Xmb1n1  mb1  d1    mb1s vss sg13_lv_nmos w=0.3u  l=0.13u ng=1
Xmb1n2  mb1s b4    vss  vss sg13_lv_nmos w=0.3u  l=0.13u ng=1
Xmb1p1  mb1  d1    vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1
Xmb1p2  mb1  b4    vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1
Xnb1n   nb1  mb1   vss  vss sg13_lv_nmos w=0.3u  l=0.13u ng=1
Xnb1p   nb1  mb1   vdd  vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1
Xmb2n1  mb2  d2    mb2s vss sg13_lv_nmos w=0.3u  l=0.13u ng=1
Xmb2n2  mb2s b4    vss  vss sg13_lv_nmos w=0.3u  l=0.13u ng=1
Xmb2p1  mb2  d2    vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1
Xmb2p2  mb2  b4    vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1
Xnb2n   nb2  mb2   vss  vss sg13_lv_nmos w=0.6u  l=0.13u ng=1
Xnb2p   nb2  mb2   vdd  vdd sg13_lv_pmos w=1.2u  l=0.13u ng=1
Xmb3n1  mb3  d3    mb3s vss sg13_lv_nmos w=0.6u  l=0.13u ng=1
Xmb3n2  mb3s b4    vss  vss sg13_lv_nmos w=0.6u  l=0.13u ng=1
Xmb3p1  mb3  d3    vdd  vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1
Xmb3p2  mb3  b4    vdd  vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1
Xnb3n   nb3  mb3   vss  vss sg13_lv_nmos w=1.2u  l=0.13u ng=1
Xnb3p   nb3  mb3   vdd  vdd sg13_lv_pmos w=2.4u  l=0.13u ng=1

* side p, group a: the complement of side n's
Xqa0n1  qa0  b0    qa0s vss sg13_lv_nmos w=0.3u  l=0.13u ng=1
Xqa0n2  qa0s d4    vss  vss sg13_lv_nmos w=0.3u  l=0.13u ng=1
Xqa0p1  qa0  b0    vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1
Xqa0p2  qa0  d4    vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1
Xpa0n   pa0  qa0   vss  vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xpa0p   pa0  qa0   vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1
Xqa1n1  qa1  b1    qa1s vss sg13_lv_nmos w=0.3u  l=0.13u ng=1
Xqa1n2  qa1s d4    vss  vss sg13_lv_nmos w=0.3u  l=0.13u ng=1
Xqa1p1  qa1  b1    vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1
Xqa1p2  qa1  d4    vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1
Xpa1n   pa1  qa1   vss  vss sg13_lv_nmos w=0.3u  l=0.13u ng=1
Xpa1p   pa1  qa1   vdd  vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1
Xqa2n1  qa2  b2    qa2s vss sg13_lv_nmos w=0.3u  l=0.13u ng=1
Xqa2n2  qa2s d4    vss  vss sg13_lv_nmos w=0.3u  l=0.13u ng=1
Xqa2p1  qa2  b2    vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1
Xqa2p2  qa2  d4    vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1
Xpa2n   pa2  qa2   vss  vss sg13_lv_nmos w=0.6u  l=0.13u ng=1
Xpa2p   pa2  qa2   vdd  vdd sg13_lv_pmos w=1.2u  l=0.13u ng=1
Xqa3n1  qa3  b3    qa3s vss sg13_lv_nmos w=0.6u  l=0.13u ng=1
Xqa3n2  qa3s d4    vss  vss sg13_lv_nmos w=0.6u  l=0.13u ng=1
Xqa3p1  qa3  b3    vdd  vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1
Xqa3p2  qa3  d4    vdd  vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1
Xpa3n   pa3  qa3   vss  vss sg13_lv_nmos w=1.2u  l=0.13u ng=1
Xpa3p   pa3  qa3   vdd  vdd sg13_lv_pmos w=2.4u  l=0.13u ng=1

* side p, group b
Xqb0n1  qb0  b0    vss  vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xqb0n2  qb0  d4    vss  vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xqb0p1  qb0s b0    vdd  vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1
Xqb0p2  qb0  d4    qb0s vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1
Xpb0n   pb0  qb0   vss  vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xpb0p   pb0  qb0   vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1
Xqb1n1  qb1  b1    vss  vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xqb1n2  qb1  d4    vss  vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xqb1p1  qb1s b1    vdd  vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1
Xqb1p2  qb1  d4    qb1s vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1
Xpb1n   pb1  qb1   vss  vss sg13_lv_nmos w=0.3u  l=0.13u ng=1
Xpb1p   pb1  qb1   vdd  vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1
Xqb2n1  qb2  b2    vss  vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xqb2n2  qb2  d4    vss  vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xqb2p1  qb2s b2    vdd  vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1
Xqb2p2  qb2  d4    qb2s vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1
Xpb2n   pb2  qb2   vss  vss sg13_lv_nmos w=0.6u  l=0.13u ng=1
Xpb2p   pb2  qb2   vdd  vdd sg13_lv_pmos w=1.2u  l=0.13u ng=1
Xqb3n1  qb3  b3    vss  vss sg13_lv_nmos w=0.3u  l=0.13u ng=1
Xqb3n2  qb3  d4    vss  vss sg13_lv_nmos w=0.3u  l=0.13u ng=1
Xqb3p1  qb3s b3    vdd  vdd sg13_lv_pmos w=1.2u  l=0.13u ng=1
Xqb3p2  qb3  d4    qb3s vdd sg13_lv_pmos w=1.2u  l=0.13u ng=1
Xpb3n   pb3  qb3   vss  vss sg13_lv_nmos w=1.2u  l=0.13u ng=1
Xpb3p   pb3  qb3   vdd  vdd sg13_lv_pmos w=2.4u  l=0.13u ng=1

* side n, extra unit: on for a positive code
Xnxn    nx   d4    vss  vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xnxp    nx   d4    vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1

* side p, extra unit
Xpxn    px   b4    vss  vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xpxp    px   b4    vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1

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
* Fewer fingers give a larger step and bend the ends of the range up. On the
* drawn column with the decoded trim, 64 fingers stepped by 3.04 mV at ff,
* 1.32 V, -40 C and 66 left +32.1 mV of range at fs, so 65 balance the two.
Xhp     sp   vdd   tl   vss sg13_lv_nmos w=9.75u l=0.13u ng=65
Xhn     sn   vdd   tl   vss sg13_lv_nmos w=9.75u l=0.13u ng=65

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
* Group a and the extra unit take side n from 0 to 16 units as the code rises
* from -16 to 0, and group b from 16 to 31 above it, so the major carry from
* -1 to 0 switches the extra unit alone. Weighted by bit in one group, that
* carry switched 31 units a side, and its step at ss spread over mismatch with
* a sigma of 2.15 mV, against about 2.5 mV nominal.
* side p, group a, bit 0
Xpa0_0  sp   pa0   tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* side p, group a, bit 1
Xpa1_0  sp   pa1   tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xpa1_1  sp   pa1   tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* side p, group a, bit 2
Xpa2_0  sp   pa2   tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xpa2_1  sp   pa2   tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xpa2_2  sp   pa2   tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xpa2_3  sp   pa2   tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* side p, group a, bit 3
Xpa3_0  sp   pa3   tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xpa3_1  sp   pa3   tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xpa3_2  sp   pa3   tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xpa3_3  sp   pa3   tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xpa3_4  sp   pa3   tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xpa3_5  sp   pa3   tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xpa3_6  sp   pa3   tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xpa3_7  sp   pa3   tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* side p, group b, bit 0
Xpb0_0  sp   pb0   tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* side p, group b, bit 1
Xpb1_0  sp   pb1   tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xpb1_1  sp   pb1   tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* side p, group b, bit 2
Xpb2_0  sp   pb2   tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xpb2_1  sp   pb2   tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xpb2_2  sp   pb2   tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xpb2_3  sp   pb2   tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* side p, group b, bit 3
Xpb3_0  sp   pb3   tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xpb3_1  sp   pb3   tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xpb3_2  sp   pb3   tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xpb3_3  sp   pb3   tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xpb3_4  sp   pb3   tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xpb3_5  sp   pb3   tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xpb3_6  sp   pb3   tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xpb3_7  sp   pb3   tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* side p, extra unit
Xpx     sp   px    tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* side n, group a, bit 0
Xna0_0  sn   na0   tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* side n, group a, bit 1
Xna1_0  sn   na1   tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xna1_1  sn   na1   tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* side n, group a, bit 2
Xna2_0  sn   na2   tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xna2_1  sn   na2   tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xna2_2  sn   na2   tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xna2_3  sn   na2   tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* side n, group a, bit 3
Xna3_0  sn   na3   tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xna3_1  sn   na3   tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xna3_2  sn   na3   tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xna3_3  sn   na3   tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xna3_4  sn   na3   tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xna3_5  sn   na3   tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xna3_6  sn   na3   tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xna3_7  sn   na3   tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* side n, group b, bit 0
Xnb0_0  sn   nb0   tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* side n, group b, bit 1
Xnb1_0  sn   nb1   tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xnb1_1  sn   nb1   tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* side n, group b, bit 2
Xnb2_0  sn   nb2   tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xnb2_1  sn   nb2   tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xnb2_2  sn   nb2   tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xnb2_3  sn   nb2   tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* side n, group b, bit 3
Xnb3_0  sn   nb3   tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xnb3_1  sn   nb3   tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xnb3_2  sn   nb3   tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xnb3_3  sn   nb3   tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xnb3_4  sn   nb3   tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xnb3_5  sn   nb3   tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xnb3_6  sn   nb3   tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xnb3_7  sn   nb3   tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* side n, extra unit
Xnx     sn   nx    tl   vss sg13_lv_nmos w=0.15u l=0.13u ng=1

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
