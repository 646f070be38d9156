* ---------------------------------------------------------------------------
* wdrv.spice : column write driver with its DIN register
* ---------------------------------------------------------------------------

.include "dffp.spice"

.subckt wdrv din clkd wen bl blb vdd vss

* data register
Xreg        din      clkd     data     vdd  vss  dffp

* local complements
Xdatan_n    datan    data     vss      vss  sg13_lv_nmos w=0.30u l=0.13u ng=1
Xdatan_p    datan    data     vdd      vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1
Xwenb_n     wenb     wen      vss      vss  sg13_lv_nmos w=0.30u l=0.13u ng=1
Xwenb_p     wenb     wen      vdd      vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1

* gate for bl, high for wen and data 0
Xgbl_na     gatebl   data     vss      vss  sg13_lv_nmos w=0.30u l=0.13u ng=1
Xgbl_nb     gatebl   wenb     vss      vss  sg13_lv_nmos w=0.30u l=0.13u ng=1
Xgbl_pa     gbls     data     vdd      vdd  sg13_lv_pmos w=1.20u l=0.13u ng=1
Xgbl_pb     gatebl   wenb     gbls     vdd  sg13_lv_pmos w=1.20u l=0.13u ng=1

* gate for blb, high for wen and data 1
Xgblb_na    gateblb  datan    vss      vss  sg13_lv_nmos w=0.30u l=0.13u ng=1
Xgblb_nb    gateblb  wenb     vss      vss  sg13_lv_nmos w=0.30u l=0.13u ng=1
Xgblb_pa    gblbs    datan    vdd      vdd  sg13_lv_pmos w=1.20u l=0.13u ng=1
Xgblb_pb    gateblb  wenb     gblbs    vdd  sg13_lv_pmos w=1.20u l=0.13u ng=1

* pull-downs
* Both devices of each path are off at idle, so the bitline leaks through a
* two-high stack, about a fifth of one device at ff and 85 C.
Xpull_bl    bl       gatebl   foot     vss  sg13_lv_nmos w=2.00u l=0.13u ng=2
Xpull_blb   blb      gateblb  foot     vss  sg13_lv_nmos w=2.00u l=0.13u ng=2
Xfoot       foot     wen      vss      vss  sg13_lv_nmos w=3.00u l=0.13u ng=2

.ends wdrv
