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
* prea_n falls at ss). The access bench's reads after a write at ss cover the
* recovery of the drawn bitline.
Xpa1    bla  prea_n vddarray vddarray sg13_lv_pmos w=1u   l=0.13u ng=1
Xpa2    blba prea_n vddarray vddarray sg13_lv_pmos w=1u   l=0.13u ng=1
Xpa3    bla  prea_n blba     vddarray sg13_lv_pmos w=0.5u l=0.13u ng=1
Xpb1    blb  preb_n vddarray vddarray sg13_lv_pmos w=1u   l=0.13u ng=1
Xpb2    blbb preb_n vddarray vddarray sg13_lv_pmos w=1u   l=0.13u ng=1
Xpb3    blb  preb_n blbb     vddarray sg13_lv_pmos w=0.5u l=0.13u ng=1

* ---------------------------------------------------------------------------
* Sense amplifiers
* ---------------------------------------------------------------------------
Xsaa    bla blba saea tm tra0 tra1 tra2 tra3 tra4 outpa outna vdd vss sa
Xsab    blb blbb saeb tm trb0 trb1 trb2 trb3 trb4 outpb outnb vdd vss sa

.ends colrd
