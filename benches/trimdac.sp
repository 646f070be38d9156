trimdac : sense-amplifier threshold at every trim code
* ---------------------------------------------------------------------------
* trimdac.sp : threshold against trim code on floating bitlines
* ---------------------------------------------------------------------------
.include ../spice/colrd.spice
.include $ROOT/benches/column_load.spice

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
Vvdd     vdd      0 {vdd}
Vvddarr  vddarray 0 {vdd}

* ---------------------------------------------------------------------------
* Column load and bitline stimulus
* ---------------------------------------------------------------------------
* As in a read, the bitlines float once precharge releases, and the
* differential comes from stepping the far plates of 4 fF of wire.
Xload    bla blba blb blbb platea plateba plateb platebb vddarray 0 column_load
Vsa      drva     0 pwl(0 0.6 0.45n 0.6 0.55n 0.6)
Vsba     drvba    0 pwl(0 0.6 0.45n 0.6 0.55n 0.6)
Vsb      drvb     0 pwl(0 0.6 0.45n 0.6 0.55n 0.6)
Vsbb     drvbb    0 pwl(0 0.6 0.45n 0.6 0.55n 0.6)
Xra      drva     platea  0 rppd w=0.5u l=1u
Xrba     drvba    plateba 0 rppd w=0.5u l=1u
Xrb      drvb     plateb  0 rppd w=0.5u l=1u
Xrbb     drvbb    platebb 0 rppd w=0.5u l=1u

* ---------------------------------------------------------------------------
* Precharge, sense enables, TM and trim code through kit buffers
* ---------------------------------------------------------------------------
* precharge released at 0.3 ns, sae from 0.8 ns to 2.5 ns
Vpre     pre_in   0 pwl(0 0 0.25n 0 0.35n {vdd})
Vsae     sae_in   0 pwl(0 0 0.75n 0 0.85n {vdd} 2.45n {vdd} 2.55n 0)
Xbpa     prea_n   pre_in vdd 0 sg13g2_buf_4
Xbpb     preb_n   pre_in vdd 0 sg13g2_buf_4
* Each sense enable comes through one sixteenth of ctrl's last two
* sense-enable stages, the share of one column, because the neutralisers'
* kick follows the edge that the amplifier sees in the macro.
Xbsa     sae_ia   sae_in vdd 0 sg13g2_buf_1
Xsa1n    sae_ma   sae_ia   0   0   sg13_lv_nmos w=0.6u l=0.13u ng=1
Xsa1p    sae_ma   sae_ia   vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1
Xsa2n    saea     sae_ma   0   0   sg13_lv_nmos w=1.5u l=0.13u ng=1
Xsa2p    saea     sae_ma   vdd vdd sg13_lv_pmos w=3u   l=0.13u ng=2
Xbsb     sae_ib   sae_in vdd 0 sg13g2_buf_1
Xsb1n    sae_mb   sae_ib   0   0   sg13_lv_nmos w=0.6u l=0.13u ng=1
Xsb1p    sae_mb   sae_ib   vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1
Xsb2n    saeb     sae_mb   0   0   sg13_lv_nmos w=1.5u l=0.13u ng=1
Xsb2p    saeb     sae_mb   vdd vdd sg13_lv_pmos w=3u   l=0.13u ng=2
Vtm      tm_in    0 0
Xbtm     tm       tm_in  vdd 0 sg13g2_buf_1

Vt0      tin0     0 0
Vt1      tin1     0 0
Vt2      tin2     0 0
Vt3      tin3     0 0
Vt4      tin4     0 0
Xta0     tra0     tin0 vdd 0 sg13g2_buf_1
Xta1     tra1     tin1 vdd 0 sg13g2_buf_1
Xta2     tra2     tin2 vdd 0 sg13g2_buf_1
Xta3     tra3     tin3 vdd 0 sg13g2_buf_1
Xta4     tra4     tin4 vdd 0 sg13g2_buf_1
Xtb0     trb0     tin0 vdd 0 sg13g2_buf_1
Xtb1     trb1     tin1 vdd 0 sg13g2_buf_1
Xtb2     trb2     tin2 vdd 0 sg13g2_buf_1
Xtb3     trb3     tin3 vdd 0 sg13g2_buf_1
Xtb4     trb4     tin4 vdd 0 sg13g2_buf_1

* ---------------------------------------------------------------------------
* Column under test, latch-sized loads on the outputs
* ---------------------------------------------------------------------------
Xdut     bla blba blb blbb prea_n preb_n saea saeb tm tra0 tra1 tra2 tra3 tra4
+        trb0 trb1 trb2 trb3 trb4 outpa outna outpb outnb vdd vddarray 0 colrd
Xcopa    outpa    0 cparasitic c=3f
Xcona    outna    0 cparasitic c=3f
Xcopb    outpb    0 cparasitic c=3f
Xconb    outnb    0 cparasitic c=3f

* gmin stepping from the start, as in trim.sp
.option noopiter

.control
set num_threads=1
let supply = @vvdd[dc]
let base = 0.5*supply

* ---------------------------------------------------------------------------
* Run state
* ---------------------------------------------------------------------------
let thra = vector(32)
let thrb = vector(32)
let u = 0
let rest = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let bit3 = 0
let bit4 = 0
let trial = 0
let trials = 12
let wide = 2.0
let span = 0.0015
let loa = 0
let hia = 0
let lob = 0
let hib = 0
let mida = 0
let midb = 0
let level = 0
let splita = 0
let splitb = 0
let zeroa = 0
let zerob = 0
let dloa = 0
let dhia = 0
let dlob = 0
let dhib = 0
let gaina = 0.1
let gainb = 0.1
let guessa = 0
let guessb = 0
let decisiona = 0
let decisionb = 0
let edge = 0
let widened = 0
let rebisected = 0

while u < 32

  * -------------------------------------------------------------------------
  * Code u - 16, two's complement on the trim pins
  * -------------------------------------------------------------------------
  let bit4 = 1 - floor(u/16)
  let rest = u - 16*floor(u/16)
  let bit3 = floor(rest/8)
  let rest = rest - 8*bit3
  let bit2 = floor(rest/4)
  let rest = rest - 4*bit2
  let bit1 = floor(rest/2)
  let bit0 = rest - 2*bit1
  alter vt0 dc = bit0*supply
  alter vt1 dc = bit1*supply
  alter vt2 dc = bit2*supply
  alter vt3 dc = bit3*supply
  alter vt4 dc = bit4*supply

  * -------------------------------------------------------------------------
  * Window: the whole stimulus range for code -16, then 3 mV around the
  * threshold that the last two codes predict
  * -------------------------------------------------------------------------
  if u = 0
    let trials = 12
    let loa = -wide
    let hia = wide
    let lob = -wide
    let hib = wide
  else
    let guessa = thra[u-1] + 0.0025
    let guessb = thrb[u-1] + 0.0025
    if u > 1
      let guessa = 2*thra[u-1] - thra[u-2]
      let guessb = 2*thrb[u-1] - thrb[u-2]
    end
    let trials = 6
    let loa = (guessa - span)/gaina
    let hia = (guessa + span)/gaina
    let lob = (guessb - span)/gainb
    let hib = (guessb + span)/gainb
  end
  let widened = 0
  let trial = 0

  while trial < trials
    let mida = (loa + hia)/2
    let midb = (lob + hib)/2

    * The plates rest at half the supply, because a negative level in an
    * altered PWL vector is read as a subtraction.
    let level = base + mida/2
    alter @vsa[pwl]  = [ 0 $&base 0.45e-9 $&base 0.55e-9 $&level ]
    let level = base - mida/2
    alter @vsba[pwl] = [ 0 $&base 0.45e-9 $&base 0.55e-9 $&level ]
    let level = base + midb/2
    alter @vsb[pwl]  = [ 0 $&base 0.45e-9 $&base 0.55e-9 $&level ]
    let level = base - midb/2
    alter @vsbb[pwl] = [ 0 $&base 0.45e-9 $&base 0.55e-9 $&level ]

    * The decision is read 1.5 ns after sense enable rises. A threshold trial
    * leaves the amplifier a tiny input, and read 1.0 ns after sense enable
    * the neutralised amplifier at fs was still undecided near code 0, where it
    * printed steps of 3.3 to 3.6 mV that a later read put at 2.2 mV.
    tran 20p 2.4n

    let last = length(time) - 1
    let decisiona = v(outpa)[last] - v(outna)[last]
    let decisionb = v(outpb)[last] - v(outnb)[last]
    meas tran blaset find v(bla) at=0.74n
    meas tran blbaset find v(blba) at=0.74n
    meas tran blbset find v(blb) at=0.74n
    meas tran blbbset find v(blbb) at=0.74n
    let splita = blaset - blbaset
    let splitb = blbset - blbbset
    destroy all

    if u = 0
      if trial = 0
        let zeroa = splita
        let zerob = splitb
      end
      if trial = 1
        let gaina = (splita - zeroa)/mida
        let gainb = (splitb - zerob)/midb
      end
    end
    if decisiona > 0
      let hia = mida
      let dhia = splita
    else
      let loa = mida
      let dloa = splita
    end
    if decisionb > 0
      let hib = midb
      let dhib = splitb
    else
      let lob = midb
      let dlob = splitb
    end
    let trial = trial + 1

    * a threshold outside the predicted window is bisected again over the whole range
    if trial = trials
      if u > 0
        if widened = 0
          let edge = 0
          if abs(loa - (guessa - span)/gaina) < 1e-12
            let edge = 1
          end
          if abs(hia - (guessa + span)/gaina) < 1e-12
            let edge = 1
          end
          if abs(lob - (guessb - span)/gainb) < 1e-12
            let edge = 1
          end
          if abs(hib - (guessb + span)/gainb) < 1e-12
            let edge = 1
          end
          if edge = 1
            let widened = 1
            let rebisected = rebisected + 1
            let trials = trials + 12
            let loa = -wide
            let hia = wide
            let lob = -wide
            let hib = wide
          end
        end
      end
    end
  end

  * A threshold at the edge of the whole range is no measurement, so the
  * step figures are left unprinted and the run fails.
  if abs(abs(loa) - wide) < 1e-12
    let edge = 2
  end
  if abs(abs(hia) - wide) < 1e-12
    let edge = 2
  end
  if abs(abs(lob) - wide) < 1e-12
    let edge = 2
  end
  if abs(abs(hib) - wide) < 1e-12
    let edge = 2
  end
  if edge = 2
    echo "a threshold reached the edge of the stimulus window, no trim figures printed"
    quit 1
  end

  * threshold: the split at sense enable less the split with no step
  let thra[u] = 0.5*(dloa + dhia) - zeroa
  let thrb[u] = 0.5*(dlob + dhib) - zerob
  let u = u + 1
end

* ---------------------------------------------------------------------------
* Step figures for each port
* ---------------------------------------------------------------------------
let thra = 1000*thra
let thrb = 1000*thrb
let port = 0
while port < 2
  if port = 0
    let thr = thra
  else
    let thr = thrb
  end
  let steps = vector(31)
  let k = 0
  while k < 31
    let steps[k] = thr[k+1] - thr[k]
    let k = k + 1
  end
  let step_max = vecmax(steps)
  let step_min = vecmin(steps)
  let step_mean = (thr[31] - thr[0])/31
  let carry_minus1 = steps[15]
  let carry_plus7 = steps[23]
  let range_pos = thr[31] - thr[16]
  let range_neg = thr[0] - thr[16]
  let offset_code0 = thr[16]
  echo "step_max_mv = $&step_max"
  echo "step_min_mv = $&step_min"
  echo "step_mean_mv = $&step_mean"
  echo "carry_minus1_mv = $&carry_minus1"
  echo "carry_plus7_mv = $&carry_plus7"
  echo "range_pos_mv = $&range_pos"
  echo "range_neg_mv = $&range_neg"
  echo "offset_code0_mv = $&offset_code0"
  let port = port + 1
end
echo "rebisected_codes = $&rebisected"
print thra thrb
.endc

.end
