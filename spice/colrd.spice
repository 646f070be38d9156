* ---------------------------------------------------------------------------
* colrd.spice : one column's precharge and sense amplifiers
* ---------------------------------------------------------------------------
.include sa.spice

.subckt colrd bla blba blb blbb prea_n preb_n saea saeb tm tra0 tra1 tra2 tra3 tra4
+ trb0 trb1 trb2 trb3 trb4 outpa outna outpb outnb vdd vddarray vss

* ---------------------------------------------------------------------------
* Precharge and equalize
* ---------------------------------------------------------------------------
* 1 um was sized for a 35 fF bitline (within 20 mV of vddarray 0.53 ns after
* prea_n falls at ss). With the capacitors below and the drawn wiring the
* bitline is about 75 to 100 fF, and the access bench's reads after a write
* at ss cover its recovery.
Xpa1    bla  prea_n vddarray vddarray sg13_lv_pmos w=1u   l=0.13u ng=1
Xpa2    blba prea_n vddarray vddarray sg13_lv_pmos w=1u   l=0.13u ng=1
Xpa3    bla  prea_n blba     vddarray sg13_lv_pmos w=0.5u l=0.13u ng=1
Xpb1    blb  preb_n vddarray vddarray sg13_lv_pmos w=1u   l=0.13u ng=1
Xpb2    blbb preb_n vddarray vddarray sg13_lv_pmos w=1u   l=0.13u ng=1
Xpb3    blb  preb_n blbb     vddarray sg13_lv_pmos w=0.5u l=0.13u ng=1

* ---------------------------------------------------------------------------
* Bitline capacitors
* ---------------------------------------------------------------------------
* About 40 fF of gate on each of port A's bitlines. The input pair's channel
* charge drags a floating bitline as the amplifier fires, which cuts the trim
* step, and more so at ss and sf than at ff. At 20 fF the largest step at ff
* and the range at sf could not both be met.
* Thick oxide, because a thin-oxide capacitor passes about 7 nA of gate
* current at ff, 1.32 V, 85 C, which the array's idle current would carry.
Xca1    vss  bla      vss      vss      sg13_hv_nmos w=4u   l=2.2u  ng=1
Xca2    vss  blba     vss      vss      sg13_hv_nmos w=4u   l=2.2u  ng=1
* Port B's bitlines run past port A's amplifier and carry about 8.5 fF more
* drawn wiring, and its amplifier's step at ff was 3.14 mV with 4 um here.
* 2.6 um gives port B the step and range of port A on the drawn column
* (extracted trimdac: 2.90 mV at ff, +33.1 mV at sf; 3.1 um gave 3.04 mV).
Xcb1    vss  blb      vss      vss      sg13_hv_nmos w=2.6u l=2.2u  ng=1
Xcb2    vss  blbb     vss      vss      sg13_hv_nmos w=2.6u l=2.2u  ng=1

* ---------------------------------------------------------------------------
* Sense amplifiers
* ---------------------------------------------------------------------------
Xsaa    bla blba saea tm tra0 tra1 tra2 tra3 tra4 outpa outna vdd vss sa
Xsab    blb blbb saeb tm trb0 trb1 trb2 trb3 trb4 outpb outnb vdd vss sa

.ends colrd
