cellread bench: read current of the bitcell on each port
* ---------------------------------------------------------------------------
* cellread.sp : bitcell read current, bitlines held at precharge
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
Vdd       vdd       0  {vdd}
Varray    vddarray  0  {vdd}

* ---------------------------------------------------------------------------
* One cell a port, storing 1, its port's wordline on and the other's off
* ---------------------------------------------------------------------------
* A stored 1 reads by discharging the bar bitline, whose source measures the
* current.
Xwla      wla    vdd  vdd  0  sg13g2_buf_1
Xwlb      wlb    vdd  vdd  0  sg13g2_buf_1
Vbla      vddarray  bla    0
Vblba     vddarray  blba   0
Vblb      vddarray  blb    0
Vblbb     vddarray  blbb   0
Xcella    bla  blba  blb  blbb  wla   wloff vddarray  0  bitcell
Xcellb    bla  blba  blb  blbb  wloff wlb   vddarray  0  bitcell
Voff      wloff  0  0
.nodeset  v(xcella.q)={vdd}  v(xcella.qb)=0  v(xcellb.q)={vdd}  v(xcellb.qb)=0

.control
op
let porta = 1e6*i(vblba)
let portb = 1e6*i(vblbb)
let lowest = porta
if portb < porta
  let lowest = portb
end
echo "read_current_a_ua = $&porta"
echo "read_current_b_ua = $&portb"
echo "read_current_ua = $&lowest"
.endc

.end
