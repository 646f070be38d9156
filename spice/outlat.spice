* ---------------------------------------------------------------------------
* outlat.spice : output latch, test-word selector and driver
* ---------------------------------------------------------------------------

.subckt outlat outp outn tword tsel q dout vdd vss

* NOR latch, holds while outp and outn rest low
Xqb_na      qb       outp     vss      vss  sg13_lv_nmos w=0.40u l=0.13u ng=1
Xqb_nb      qb       q        vss      vss  sg13_lv_nmos w=0.40u l=0.13u ng=1
Xqb_pa      qbs      outp     vdd      vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1
Xqb_pb      qb       q        qbs      vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1
Xq_na       q        outn     vss      vss  sg13_lv_nmos w=0.40u l=0.13u ng=1
Xq_nb       q        qb       vss      vss  sg13_lv_nmos w=0.40u l=0.13u ng=1
Xq_pa       qs       outn     vdd      vdd  sg13_lv_pmos w=1.20u l=0.13u ng=1
Xq_pb       q        qb       qs       vdd  sg13_lv_pmos w=1.20u l=0.13u ng=1

* selector, AOI22 of q and tword
Xtseln_n    tseln    tsel     vss      vss  sg13_lv_nmos w=0.30u l=0.13u ng=1
Xtseln_p    tseln    tsel     vdd      vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1
Xsel_nq     doutn    q        sels1    vss  sg13_lv_nmos w=0.60u l=0.13u ng=1
Xsel_nqs    sels1    tseln    vss      vss  sg13_lv_nmos w=0.60u l=0.13u ng=1
Xsel_nt     doutn    tword    sels2    vss  sg13_lv_nmos w=0.60u l=0.13u ng=1
Xsel_nts    sels2    tsel     vss      vss  sg13_lv_nmos w=0.60u l=0.13u ng=1
Xsel_pq     selp     q        vdd      vdd  sg13_lv_pmos w=0.90u l=0.13u ng=1
Xsel_pqs    selp     tseln    vdd      vdd  sg13_lv_pmos w=0.90u l=0.13u ng=1
Xsel_pt     doutn    tword    selp     vdd  sg13_lv_pmos w=0.90u l=0.13u ng=1
Xsel_pts    doutn    tsel     selp     vdd  sg13_lv_pmos w=0.90u l=0.13u ng=1

* output driver, 20 fF
Xdrive_n    dout     doutn    vss      vss  sg13_lv_nmos w=1.00u l=0.13u ng=1
Xdrive_p    dout     doutn    vdd      vdd  sg13_lv_pmos w=1.50u l=0.13u ng=1

.ends outlat
