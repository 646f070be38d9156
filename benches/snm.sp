snm bench: read static noise margin of the bitcell with both wordlines on
* ---------------------------------------------------------------------------
* snm.sp : read SNM butterfly with the cell loop opened
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies and wordline drivers
* ---------------------------------------------------------------------------
Vdd       vdd       0  {vdd}
Varray    vddarray  0  {vdd}
Xwla      wla  vdd  vdd  0  sg13g2_buf_1
Xwlb      wlb  vdd  vdd  0  sg13g2_buf_1

* ---------------------------------------------------------------------------
* Bitlines held at precharge
* ---------------------------------------------------------------------------
Xrta      vddarray  bla   0  rsil  w=0.5u  l=0.5u
Xrtb      vddarray  blb   0  rsil  w=0.5u  l=0.5u
Xrba      vddarray  blba  0  rsil  w=0.5u  l=0.5u
Xrbb      vddarray  blbb  0  rsil  w=0.5u  l=0.5u

* ---------------------------------------------------------------------------
* Open-loop halves
* ---------------------------------------------------------------------------
* Both inputs follow one swept source, and each half keeps its own devices
* and bitlines, so mismatch shapes the two wings of the butterfly apart.
Vsweep    input     0  0
Xtrue     q_true  input  bla   blb   wla  wlb  vddarray  0  bitcell_half
Xbar      q_bar   input  blba  blbb  wla  wlb  vddarray  0  bitcell_half

* The whole cell is placed only so that its file, which also defines
* bitcell_half, is loaded. It holds a 1 with its wordlines off.
Xcell     vddarray  vddarray  vddarray  vddarray  0  0  vddarray  0  bitcell
.nodeset  v(xcell.q)={vdd}  v(xcell.qb)=0

* ---------------------------------------------------------------------------
* Sweep
* ---------------------------------------------------------------------------
.dc Vsweep 0 {vdd} 1m

.control
run
set wr_singlescale
set wr_vecnames
wrdata snm_curves.txt v(q_true) v(q_bar)
.endc

.end
