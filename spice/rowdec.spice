* ---------------------------------------------------------------------------
* rowdec.spice : row NAND3 and wordline driver
* ---------------------------------------------------------------------------

.subckt rowdec p q wle wl vdd vss

* row select NAND3
* wle is the last input to arrive, so its device sits next to the output.
Xsel_nw   wln   wle  sels1  vss  sg13_lv_nmos w=0.90u l=0.13u ng=1
Xsel_np   sels1 p    sels2  vss  sg13_lv_nmos w=0.90u l=0.13u ng=1
Xsel_nq   sels2 q    vss    vss  sg13_lv_nmos w=0.90u l=0.13u ng=1
Xsel_pw   wln   wle  vdd    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1
Xsel_pp   wln   p    vdd    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1
Xsel_pq   wln   q    vdd    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1

* wordline driver, 25 fF
Xdrive_n  wl    wln  vss    vss  sg13_lv_nmos w=1.00u l=0.13u ng=1
Xdrive_p  wl    wln  vdd    vdd  sg13_lv_pmos w=3.00u l=0.13u ng=2

.ends rowdec
