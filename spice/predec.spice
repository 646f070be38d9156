* ---------------------------------------------------------------------------
* predec.spice : static 2-to-4 predecoder, outputs active high
* ---------------------------------------------------------------------------

.subckt predec a0 a1 y0 y1 y2 y3 vdd vss

* address complements
Xa0n_n   a0n  a0   vss  vss  sg13_lv_nmos w=0.40u l=0.13u ng=1
Xa0n_p   a0n  a0   vdd  vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1
Xa1n_n   a1n  a1   vss  vss  sg13_lv_nmos w=0.40u l=0.13u ng=1
Xa1n_p   a1n  a1   vdd  vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1

* decode NAND2, stack doubled for a rise-fall balance
Xy0a_n   y0n  a0n  y0s  vss  sg13_lv_nmos w=0.80u l=0.13u ng=1
Xy0b_n   y0s  a1n  vss  vss  sg13_lv_nmos w=0.80u l=0.13u ng=1
Xy0a_p   y0n  a0n  vdd  vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1
Xy0b_p   y0n  a1n  vdd  vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1

Xy1a_n   y1n  a0   y1s  vss  sg13_lv_nmos w=0.80u l=0.13u ng=1
Xy1b_n   y1s  a1n  vss  vss  sg13_lv_nmos w=0.80u l=0.13u ng=1
Xy1a_p   y1n  a0   vdd  vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1
Xy1b_p   y1n  a1n  vdd  vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1

Xy2a_n   y2n  a0n  y2s  vss  sg13_lv_nmos w=0.80u l=0.13u ng=1
Xy2b_n   y2s  a1   vss  vss  sg13_lv_nmos w=0.80u l=0.13u ng=1
Xy2a_p   y2n  a0n  vdd  vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1
Xy2b_p   y2n  a1   vdd  vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1

Xy3a_n   y3n  a0   y3s  vss  sg13_lv_nmos w=0.80u l=0.13u ng=1
Xy3b_n   y3s  a1   vss  vss  sg13_lv_nmos w=0.80u l=0.13u ng=1
Xy3a_p   y3n  a0   vdd  vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1
Xy3b_p   y3n  a1   vdd  vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1

* line drivers, four rowdec inputs and 40 um of wire each
Xy0_n    y0   y0n  vss  vss  sg13_lv_nmos w=0.80u l=0.13u ng=1
Xy0_p    y0   y0n  vdd  vdd  sg13_lv_pmos w=1.20u l=0.13u ng=1
Xy1_n    y1   y1n  vss  vss  sg13_lv_nmos w=0.80u l=0.13u ng=1
Xy1_p    y1   y1n  vdd  vdd  sg13_lv_pmos w=1.20u l=0.13u ng=1
Xy2_n    y2   y2n  vss  vss  sg13_lv_nmos w=0.80u l=0.13u ng=1
Xy2_p    y2   y2n  vdd  vdd  sg13_lv_pmos w=1.20u l=0.13u ng=1
Xy3_n    y3   y3n  vss  vss  sg13_lv_nmos w=0.80u l=0.13u ng=1
Xy3_p    y3   y3n  vdd  vdd  sg13_lv_pmos w=1.20u l=0.13u ng=1

.ends predec
