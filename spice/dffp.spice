* ---------------------------------------------------------------------------
* dffp.spice : static positive-edge master-slave register
* ---------------------------------------------------------------------------

.subckt dffp d clk q vdd vss

* local clock phases
Xclockn_n   clockn   clk      vss  vss  sg13_lv_nmos w=0.30u l=0.13u ng=1
Xclockn_p   clockn   clk      vdd  vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1
Xclockp_n   clockp   clockn   vss  vss  sg13_lv_nmos w=0.30u l=0.13u ng=1
Xclockp_p   clockp   clockn   vdd  vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1

* input delay
* Two long-channel inverters hold the data back behind the clock insertion
* of ctrl, so that the 0.1 ns hold budget is met with the clock buffered.
Xdelay1_n   delay1   d        vss  vss  sg13_lv_nmos w=0.15u l=0.30u ng=1
Xdelay1_p   delay1   d        vdd  vdd  sg13_lv_pmos w=0.22u l=0.30u ng=1
Xdelay2_n   datad    delay1   vss  vss  sg13_lv_nmos w=0.15u l=0.30u ng=1
Xdelay2_p   datad    delay1   vdd  vdd  sg13_lv_pmos w=0.22u l=0.30u ng=1

* master, open while clk is low
Xmpass_n    datad    clockn   master   vss  sg13_lv_nmos w=0.30u l=0.13u ng=1
Xmpass_p    datad    clockp   master   vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1
Xminv_n     masterb  master   vss  vss  sg13_lv_nmos w=0.45u l=0.13u ng=1
Xminv_p     masterb  master   vdd  vdd  sg13_lv_pmos w=0.70u l=0.13u ng=1

* master keeper, clocked off while the pass gate is open
Xmkeep_p1   mkeepp   masterb  vdd      vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
Xmkeep_p2   master   clockn   mkeepp   vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
Xmkeep_n2   master   clockp   mkeepn   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
Xmkeep_n1   mkeepn   masterb  vss      vss  sg13_lv_nmos w=0.15u l=0.13u ng=1

* slave, open while clk is high, holds the complement
Xspass_n    masterb  clockp   slave    vss  sg13_lv_nmos w=0.45u l=0.13u ng=1
Xspass_p    masterb  clockn   slave    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1
Xsinv_n     slaveb   slave    vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
Xsinv_p     slaveb   slave    vdd  vdd  sg13_lv_pmos w=0.22u l=0.13u ng=1

* slave keeper
Xskeep_p1   skeepp   slaveb   vdd      vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
Xskeep_p2   slave    clockp   skeepp   vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
Xskeep_n2   slave    clockn   skeepn   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
Xskeep_n1   skeepn   slaveb   vss      vss  sg13_lv_nmos w=0.15u l=0.13u ng=1

* output from the slave node, sized for two predecoder inputs and wire
Xout_n      q        slave    vss  vss  sg13_lv_nmos w=0.60u l=0.13u ng=1
Xout_p      q        slave    vdd  vdd  sg13_lv_pmos w=0.90u l=0.13u ng=1

.ends dffp
