carry : trim steps at the largest carries of the decoded trim
* ---------------------------------------------------------------------------
* carry.sp : trim steps at -1 to 0, +7 to +8 and -9 to -8 under mismatch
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
* precharge released at 0.3 ns, sae from 0.8 ns on
Vpre     pre_in   0 pwl(0 0 0.25n 0 0.35n {vdd})
Vsae     sae_in   0 pwl(0 0 0.75n 0 0.85n {vdd})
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
let thra = vector(6)
let thrb = vector(6)
let k = 0
let code = 0
let guessa = 0
let guessb = 0
let u = 0
let rest = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let bit3 = 0
let bit4 = 0
let trial = 0
let trials = 0
let wide = 2.0
let rawspan = 0.35
let window = 0.007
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
let decisiona = 0
let decisionb = 0
let edge = 0
let widened = 0

* The decode switches one unit a side from -1 to 0 and 15 units a side from
* +7 to +8 and from -9 to -8. Code 0 is bisected first over the raw offset's
* range, +8 and -8 in windows where the mean step puts them, and each code
* below them in a window under its threshold. Both amplifiers fire together,
* as in the search.
let codes = vector(6)
let codes[0] = 0
let codes[1] = -1
let codes[2] = 8
let codes[3] = 7
let codes[4] = -8
let codes[5] = -9
let reach = 0.012
let pitch = 0.0025
while k < 6

  * -------------------------------------------------------------------------
  * Code of this threshold, two's complement on the trim pins
  * -------------------------------------------------------------------------
  let code = codes[k]
  let u = 16 + code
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

  if k = 0
    let trials = 12
    let loa = -rawspan
    let hia = rawspan
    let lob = -rawspan
    let hib = rawspan
  end
  if k > 0
    if k - 2*floor(k/2) = 1
      let trials = 9
      let guessa = thra[k-1]
      let guessb = thrb[k-1]
      let loa = (guessa - 2*window)/gaina
      let hia = guessa/gaina
      let lob = (guessb - 2*window)/gainb
      let hib = guessb/gainb
    else
      let trials = 11
      let guessa = thra[0] + code*pitch
      let guessb = thrb[0] + code*pitch
      let loa = (guessa - reach)/gaina
      let hia = (guessa + reach)/gaina
      let lob = (guessb - reach)/gainb
      let hib = (guessb + reach)/gainb
    end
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

    * read 2.1 ns after sense enable, as the trim bench does, because a
    * mismatched amplifier near its threshold at ss decides late
    tran 20p 2.9n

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

    if k = 0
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

    * a threshold outside its first window is bisected again over the whole range
    if trial = trials
      if widened = 0
        let edge = 0
        if k = 0
          if abs(abs(loa) - rawspan) < 1e-12
            let edge = 1
          end
          if abs(abs(hia) - rawspan) < 1e-12
            let edge = 1
          end
          if abs(abs(lob) - rawspan) < 1e-12
            let edge = 1
          end
          if abs(abs(hib) - rawspan) < 1e-12
            let edge = 1
          end
        else
          if k - 2*floor(k/2) = 1
            if abs(loa - (guessa - 2*window)/gaina) < 1e-12
              let edge = 1
            end
            if abs(hia - guessa/gaina) < 1e-12
              let edge = 1
            end
            if abs(lob - (guessb - 2*window)/gainb) < 1e-12
              let edge = 1
            end
            if abs(hib - guessb/gainb) < 1e-12
              let edge = 1
            end
          else
            if abs(loa - (guessa - reach)/gaina) < 1e-12
              let edge = 1
            end
            if abs(hia - (guessa + reach)/gaina) < 1e-12
              let edge = 1
            end
            if abs(lob - (guessb - reach)/gainb) < 1e-12
              let edge = 1
            end
            if abs(hib - (guessb + reach)/gainb) < 1e-12
              let edge = 1
            end
          end
        end
        if edge = 1
          let widened = 1
          let trials = trials + 12
          let loa = -wide
          let hia = wide
          let lob = -wide
          let hib = wide
        end
      end
    end
  end

  * A threshold at the edge of the whole range is no measurement.
  let edge = 0
  if abs(abs(loa) - wide) < 1e-12
    let edge = 1
  end
  if abs(abs(hia) - wide) < 1e-12
    let edge = 1
  end
  if abs(abs(lob) - wide) < 1e-12
    let edge = 1
  end
  if abs(abs(hib) - wide) < 1e-12
    let edge = 1
  end
  if edge = 1
    echo "a threshold reached the edge of the stimulus window, no figure printed"
    quit 1
  end

  * threshold: the split at sense enable less the split with no step
  let thra[k] = 0.5*(dloa + dhia) - zeroa
  let thrb[k] = 0.5*(dlob + dhib) - zerob
  let k = k + 1
end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
* Every carry's step is judged. The named figures give each carry alone.
let stepa = 1000*(thra[0] - thra[1])
let stepb = 1000*(thrb[0] - thrb[1])
let uppera = 1000*(thra[2] - thra[3])
let upperb = 1000*(thrb[2] - thrb[3])
let lowera = 1000*(thra[4] - thra[5])
let lowerb = 1000*(thrb[4] - thrb[5])
let offseta = 1000*thra[0]
let offsetb = 1000*thrb[0]
echo "carry_step_mv = $&stepa"
echo "carry_step_mv = $&stepb"
echo "carry_step_mv = $&uppera"
echo "carry_step_mv = $&upperb"
echo "carry_step_mv = $&lowera"
echo "carry_step_mv = $&lowerb"
echo "carry_step_a_mv = $&stepa"
echo "carry_step_b_mv = $&stepb"
echo "carry_up8_a_mv = $&uppera"
echo "carry_up8_b_mv = $&upperb"
echo "carry_down8_a_mv = $&lowera"
echo "carry_down8_b_mv = $&lowerb"
echo "offset_code0_a_mv = $&offseta"
echo "offset_code0_b_mv = $&offsetb"
.endc

.end
