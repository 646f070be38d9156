* ---------------------------------------------------------------------------
* ctrl.spice : port clock, input registers and enables
* ---------------------------------------------------------------------------

.include "dffp.spice"

.subckt ctrl clk clkalt tm en we a0 a1 a2 a3 ra0 ra1 ra2 ra3 clkd wle wen sae pre_n vdd vss

* ===========================================================================
* Test-mode select and clock
* ===========================================================================

Xtmn_n      tmn      tm       vss      vss  sg13_lv_nmos w=0.30u l=0.13u ng=1
Xtmn_p      tmn      tm       vdd      vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1

* clock selector, tm is static
Xselclk_n   clk      tmn      clocksel vss  sg13_lv_nmos w=2.00u l=0.13u ng=2
Xselclk_p   clk      tm       clocksel vdd  sg13_lv_pmos w=3.00u l=0.13u ng=2
Xselalt_n   clkalt   tm       clocksel vss  sg13_lv_nmos w=2.00u l=0.13u ng=2
Xselalt_p   clkalt   tmn      clocksel vdd  sg13_lv_pmos w=3.00u l=0.13u ng=2

* clock buffer, six registers and the enable gates
Xclockn_n   clockn   clocksel vss      vss  sg13_lv_nmos w=2.00u l=0.13u ng=2
Xclockn_p   clockn   clocksel vdd      vdd  sg13_lv_pmos w=3.00u l=0.13u ng=2
Xclock_n    clock    clockn   vss      vss  sg13_lv_nmos w=2.40u l=0.13u ng=2
Xclock_p    clock    clockn   vdd      vdd  sg13_lv_pmos w=3.60u l=0.13u ng=4

* clkd, 16 DIN registers and 80 um of wire
Xclkd_n     clkd     clockn   vss      vss  sg13_lv_nmos w=2.00u l=0.13u ng=2
Xclkd_p     clkd     clockn   vdd      vdd  sg13_lv_pmos w=3.00u l=0.13u ng=2

* ===========================================================================
* Input registers
* ===========================================================================

Xreg_a0     a0   clock  ra0      vdd  vss  dffp
Xreg_a1     a1   clock  ra1      vdd  vss  dffp
Xreg_a2     a2   clock  ra2      vdd  vss  dffp
Xreg_a3     a3   clock  ra3      vdd  vss  dffp
Xreg_en     en   clock  enable   vdd  vss  dffp
Xreg_we     we   clock  write    vdd  vss  dffp

* ===========================================================================
* Cycle qualifiers
* ===========================================================================

* access = enable and not tm
Xacc_na     accessn  enable   accs     vss  sg13_lv_nmos w=0.40u l=0.13u ng=1
Xacc_nb     accs     tmn      vss      vss  sg13_lv_nmos w=0.40u l=0.13u ng=1
Xacc_pa     accessn  enable   vdd      vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1
Xacc_pb     accessn  tmn      vdd      vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1
Xacc_n      access   accessn  vss      vss  sg13_lv_nmos w=0.30u l=0.13u ng=1
Xacc_p      access   accessn  vdd      vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1

* writing = access and write
Xwrq_na     writingn access   wrqs     vss  sg13_lv_nmos w=0.40u l=0.13u ng=1
Xwrq_nb     wrqs     write    vss      vss  sg13_lv_nmos w=0.40u l=0.13u ng=1
Xwrq_pa     writingn access   vdd      vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1
Xwrq_pb     writingn write    vdd      vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1
Xwrq_n      writing  writingn vss      vss  sg13_lv_nmos w=0.30u l=0.13u ng=1
Xwrq_p      writing  writingn vdd      vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1

* sensing = (enable and not write) or tm
Xwrn_n      writen   write    vss      vss  sg13_lv_nmos w=0.30u l=0.13u ng=1
Xwrn_p      writen   write    vdd      vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1
Xrdq_na     readn    enable   rdqs     vss  sg13_lv_nmos w=0.40u l=0.13u ng=1
Xrdq_nb     rdqs     writen   vss      vss  sg13_lv_nmos w=0.40u l=0.13u ng=1
Xrdq_pa     readn    enable   vdd      vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1
Xrdq_pb     readn    writen   vdd      vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1
Xsns_na     sensing  readn    snss     vss  sg13_lv_nmos w=0.40u l=0.13u ng=1
Xsns_nb     snss     tmn      vss      vss  sg13_lv_nmos w=0.40u l=0.13u ng=1
Xsns_pa     sensing  readn    vdd      vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1
Xsns_pb     sensing  tmn      vdd      vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1

* ===========================================================================
* Precharge
* ===========================================================================

* pre_n = clock, 16 columns of about 6 fF and 80 um of wire
* TM holds no precharge, so the trim search decides on floating bitlines as a
* read does. At 0.40/0.55 um the first stage keeps the pre_n edges of the
* NAND with TM that it replaced within 1.2 ps (ctrl alone, 110 fF on pre_n,
* tt, ss and ff), so the precharge timing is unchanged.
Xpre_n1     pren     clock    vss      vss  sg13_lv_nmos w=0.40u l=0.13u ng=1
Xpre_p1     pren     clock    vdd      vdd  sg13_lv_pmos w=0.55u l=0.13u ng=1
Xprea_n     prea     pren     vss      vss  sg13_lv_nmos w=0.60u l=0.13u ng=1
Xprea_p     prea     pren     vdd      vdd  sg13_lv_pmos w=0.90u l=0.13u ng=1
Xpreb_n     preb     prea     vss      vss  sg13_lv_nmos w=1.50u l=0.13u ng=1
Xpreb_p     preb     prea     vdd      vdd  sg13_lv_pmos w=2.40u l=0.13u ng=1
Xpre_n      pre_n    preb     vss      vss  sg13_lv_nmos w=3.00u l=0.13u ng=2
Xpre_p      pre_n    preb     vdd      vdd  sg13_lv_pmos w=5.00u l=0.13u ng=4

* ===========================================================================
* Wordline and write enables
* ===========================================================================

* address settle delay
* Four inverters and the wle gate stand for the register clock-to-q and the
* predecoder, with about one gate to spare, so wle never meets an old line.
Xwd1_n      wd1      clock    vss      vss  sg13_lv_nmos w=0.30u l=0.13u ng=1
Xwd1_p      wd1      clock    vdd      vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1
Xwd2_n      wd2      wd1      vss      vss  sg13_lv_nmos w=0.30u l=0.18u ng=1
Xwd2_p      wd2      wd1      vdd      vdd  sg13_lv_pmos w=0.45u l=0.18u ng=1
Xwd3_n      wd3      wd2      vss      vss  sg13_lv_nmos w=0.30u l=0.18u ng=1
Xwd3_p      wd3      wd2      vdd      vdd  sg13_lv_pmos w=0.45u l=0.18u ng=1
Xwd4_n      wordgo   wd3      vss      vss  sg13_lv_nmos w=0.30u l=0.13u ng=1
Xwd4_p      wordgo   wd3      vdd      vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1

* wle = clock and wordgo and access, 16 rowdec inputs and 80 um of wire
Xwle_n1     wlen     clock    wles1    vss  sg13_lv_nmos w=1.50u l=0.13u ng=1
Xwle_n2     wles1    wordgo   wles2    vss  sg13_lv_nmos w=1.50u l=0.13u ng=1
Xwle_n3     wles2    access   vss      vss  sg13_lv_nmos w=1.50u l=0.13u ng=1
Xwle_p1     wlen     clock    vdd      vdd  sg13_lv_pmos w=1.00u l=0.13u ng=1
Xwle_p2     wlen     wordgo   vdd      vdd  sg13_lv_pmos w=1.00u l=0.13u ng=1
Xwle_p3     wlen     access   vdd      vdd  sg13_lv_pmos w=1.00u l=0.13u ng=1
Xwle_n      wle      wlen     vss      vss  sg13_lv_nmos w=2.00u l=0.13u ng=2
Xwle_p      wle      wlen     vdd      vdd  sg13_lv_pmos w=4.00u l=0.13u ng=4

* wen = clock and wordgo and writing, 16 write drivers and 80 um of wire
Xwen_n1     wenn     clock    wens1    vss  sg13_lv_nmos w=1.50u l=0.13u ng=1
Xwen_n2     wens1    wordgo   wens2    vss  sg13_lv_nmos w=1.50u l=0.13u ng=1
Xwen_n3     wens2    writing  vss      vss  sg13_lv_nmos w=1.50u l=0.13u ng=1
Xwen_p1     wenn     clock    vdd      vdd  sg13_lv_pmos w=1.00u l=0.13u ng=1
Xwen_p2     wenn     wordgo   vdd      vdd  sg13_lv_pmos w=1.00u l=0.13u ng=1
Xwen_p3     wenn     writing  vdd      vdd  sg13_lv_pmos w=1.00u l=0.13u ng=1
Xwen_n      wen      wenn     vss      vss  sg13_lv_nmos w=3.00u l=0.13u ng=2
Xwen_p      wen      wenn     vdd      vdd  sg13_lv_pmos w=6.00u l=0.13u ng=4

* ===========================================================================
* Sense enable
* ===========================================================================

* sense delay, continues from wordgo
Xsd1_n      sd1      wordgo   vss      vss  sg13_lv_nmos w=0.30u l=0.38u ng=1
Xsd1_p      sd1      wordgo   vdd      vdd  sg13_lv_pmos w=0.45u l=0.38u ng=1
Xsd2_n      sd2      sd1      vss      vss  sg13_lv_nmos w=0.30u l=0.38u ng=1
Xsd2_p      sd2      sd1      vdd      vdd  sg13_lv_pmos w=0.45u l=0.38u ng=1
Xsd3_n      sd3      sd2      vss      vss  sg13_lv_nmos w=0.30u l=0.13u ng=1
Xsd3_p      sd3      sd2      vdd      vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1
Xsd4_n      sensego  sd3      vss      vss  sg13_lv_nmos w=0.30u l=0.13u ng=1
Xsd4_p      sensego  sd3      vdd      vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1

* sae = clock and sensego and sensing, 16 drawn amplifiers
* Each drawn amplifier puts about 26 fF of wire on sae, 14 fF of it beside fn
* and fp, which fall as sae rises. Sized for that load (fan-out about 3 a
* stage): with the last stage at 8/16u, sae reached only 0.85 V of 1.08 V
* within CLKB's high phase in the tm bench at ss.
Xsae_n1     saen     clock    saes1    vss  sg13_lv_nmos w=0.90u l=0.13u ng=1
Xsae_n2     saes1    sensego  saes2    vss  sg13_lv_nmos w=0.90u l=0.13u ng=1
Xsae_n3     saes2    sensing  vss      vss  sg13_lv_nmos w=0.90u l=0.13u ng=1
Xsae_p1     saen     clock    vdd      vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1
Xsae_p2     saen     sensego  vdd      vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1
Xsae_p3     saen     sensing  vdd      vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1
Xsaea_n     saea     saen     vss      vss  sg13_lv_nmos w=2.40u l=0.13u ng=1
Xsaea_p     saea     saen     vdd      vdd  sg13_lv_pmos w=3.60u l=0.13u ng=2
Xsaeb_n     saeb     saea     vss      vss  sg13_lv_nmos w=9.60u l=0.13u ng=4
Xsaeb_p     saeb     saea     vdd      vdd  sg13_lv_pmos w=14.4u l=0.13u ng=6
Xsae_n      sae      saeb     vss      vss  sg13_lv_nmos w=24.0u l=0.13u ng=12
Xsae_p      sae      saeb     vdd      vdd  sg13_lv_pmos w=48.0u l=0.13u ng=24

.ends ctrl
