trim : sense-amplifier offset before and after the trim search
* ---------------------------------------------------------------------------
* trim.sp : trim search and trimmed offset on floating bitlines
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
* Each bitline floats on its column load once precharge releases. The
* differential is set by stepping the far plates of 4 fF of wire, so no source
* holds a bitline when the amplifiers fire.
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
* Precharge, sense enables, TM and trim codes through kit buffers
* ---------------------------------------------------------------------------
* precharge released at 0.3 ns, each port's sae from 0.8 ns to 2.0 ns
Vpre     pre_in   0 pwl(0 0 0.25n 0 0.35n {vdd})
Vsaea    saea_in  0 pwl(0 0 0.75n 0 0.85n {vdd} 1.95n {vdd} 2.05n 0)
Vsaeb    saeb_in  0 pwl(0 0 0.75n 0 0.85n {vdd} 1.95n {vdd} 2.05n 0)
Xbpa     prea_n   pre_in  vdd 0 sg13g2_buf_4
Xbpb     preb_n   pre_in  vdd 0 sg13g2_buf_4
* Each sense enable comes through one sixteenth of ctrl's last two
* sense-enable stages, the share of one column, because the neutralisers'
* kick follows the edge that the amplifier sees in the macro.
Xbsa     sae_ia   saea_in vdd 0 sg13g2_buf_1
Xsa1n    sae_ma   sae_ia   0   0   sg13_lv_nmos w=0.6u l=0.13u ng=1
Xsa1p    sae_ma   sae_ia   vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1
Xsa2n    saea     sae_ma   0   0   sg13_lv_nmos w=1.5u l=0.13u ng=1
Xsa2p    saea     sae_ma   vdd vdd sg13_lv_pmos w=3u   l=0.13u ng=2
Xbsb     sae_ib   saeb_in vdd 0 sg13g2_buf_1
Xsb1n    sae_mb   sae_ib   0   0   sg13_lv_nmos w=0.6u l=0.13u ng=1
Xsb1p    sae_mb   sae_ib   vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1
Xsb2n    saeb     sae_mb   0   0   sg13_lv_nmos w=1.5u l=0.13u ng=1
Xsb2p    saeb     sae_mb   vdd vdd sg13_lv_pmos w=3u   l=0.13u ng=2
Vtm      tm_in    0 0
Xbtm     tm       tm_in   vdd 0 sg13g2_buf_1

Vta0     tina0    0 0
Vta1     tina1    0 0
Vta2     tina2    0 0
Vta3     tina3    0 0
Vta4     tina4    0 0
Vtb0     tinb0    0 0
Vtb1     tinb1    0 0
Vtb2     tinb2    0 0
Vtb3     tinb3    0 0
Vtb4     tinb4    0 0
Xta0     tra0     tina0 vdd 0 sg13g2_buf_1
Xta1     tra1     tina1 vdd 0 sg13g2_buf_1
Xta2     tra2     tina2 vdd 0 sg13g2_buf_1
Xta3     tra3     tina3 vdd 0 sg13g2_buf_1
Xta4     tra4     tina4 vdd 0 sg13g2_buf_1
Xtb0     trb0     tinb0 vdd 0 sg13g2_buf_1
Xtb1     trb1     tinb1 vdd 0 sg13g2_buf_1
Xtb2     trb2     tinb2 vdd 0 sg13g2_buf_1
Xtb3     trb3     tinb3 vdd 0 sg13g2_buf_1
Xtb4     trb4     tinb4 vdd 0 sg13g2_buf_1

* ---------------------------------------------------------------------------
* Column under test, latch-sized loads on the outputs
* ---------------------------------------------------------------------------
Xdut     bla blba blb blbb prea_n preb_n saea saeb tm tra0 tra1 tra2 tra3 tra4
+        trb0 trb1 trb2 trb3 trb4 outpa outna outpb outnb vdd vddarray 0 colrd
Xcopa    outpa    0 cparasitic c=3f
Xcona    outna    0 cparasitic c=3f
Xcopb    outpb    0 cparasitic c=3f
Xconb    outnb    0 cparasitic c=3f

* Every operating point here failed its first 100 plain Newton iterations and
* was then found by gmin stepping; noopiter starts there, for the same figures
* in 13 % fewer iterations (trim at tt, one sample). The whole-macro decks
* leave it out: with it, their .ic start states did not hold (tm at ss).
.option noopiter

.control
set num_threads=1
let supply = @vvdd[dc]
let base = 0.5*supply

* ---------------------------------------------------------------------------
* Run state
* ---------------------------------------------------------------------------
let phase = 0
let codea = 0
let codeb = 0
let ua = 0
let ub = 0
let weight = 16
let word = 0
let rest = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let bit3 = 0
let bit4 = 0
let index = 0
let firea = 1
let fireb = 1
let window = 0.003
* The raw threshold is bisected over +-0.25 V of plate step (about +-25 mV on
* the bitlines, three to four raw sigmas) in 6 trials, to about 0.8 mV, which
* adds under 0.1 mV to a sigma of 8 mV; one outside is bisected again over the
* whole range. Only the stretch rows read the raw threshold.
let rawspan = 0.25
let wide = 2.0
let trials = 10
let trial = 0
let widened = 0
let edge = 0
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
let rawa = 0
let rawb = 0
let result = vector(4)

* Phases: 0 raw threshold at code 0, 1 search under TM with equal inputs,
* 2 both amplifiers fire, 3 port A fires alone, 4 port B fires alone.
while phase < 5

  * -------------------------------------------------------------------------
  * Phase set-up
  * -------------------------------------------------------------------------
  let firea = 1
  let fireb = 1
  if phase = 3
    let fireb = 0
  end
  if phase = 4
    let firea = 0
  end
  if firea = 1
    alter @vsaea[pwl] = [ 0 0 0.75e-9 0 0.85e-9 $&supply ]
  else
    alter @vsaea[pwl] = [ 0 0 2e-9 0 ]
  end
  if fireb = 1
    alter @vsaeb[pwl] = [ 0 0 0.75e-9 0 0.85e-9 $&supply ]
  else
    alter @vsaeb[pwl] = [ 0 0 2e-9 0 ]
  end
  if phase = 1
    alter vtm dc = supply
    let trials = 5
    let weight = 16
  else
    alter vtm dc = 0
  end
  if phase = 0
    let trials = 6
    let loa = -rawspan
    let hia = rawspan
    let lob = -rawspan
    let hib = rawspan
  end
  if phase > 1
    let trials = 5
    let loa = -window/gaina
    let hia = window/gaina
    let lob = -window/gainb
    let hib = window/gainb
  end
  let widened = 0
  let trial = 0

  while trial < trials

    * -----------------------------------------------------------------------
    * Codes of this trial: the search's trial codes, else the found ones
    * -----------------------------------------------------------------------
    let index = 0
    while index < 2
      if phase = 1
        if index = 0
          let word = ua + weight
        else
          let word = ub + weight
        end
      else
        if index = 0
          let word = codea + 16
        else
          let word = codeb + 16
        end
      end
      let bit4 = 1 - floor(word/16)
      let rest = word - 16*floor(word/16)
      let bit3 = floor(rest/8)
      let rest = rest - 8*bit3
      let bit2 = floor(rest/4)
      let rest = rest - 4*bit2
      let bit1 = floor(rest/2)
      let bit0 = rest - 2*bit1
      if index = 0
        alter vta0 dc = bit0*supply
        alter vta1 dc = bit1*supply
        alter vta2 dc = bit2*supply
        alter vta3 dc = bit3*supply
        alter vta4 dc = bit4*supply
      else
        alter vtb0 dc = bit0*supply
        alter vtb1 dc = bit1*supply
        alter vtb2 dc = bit2*supply
        alter vtb3 dc = bit3*supply
        alter vtb4 dc = bit4*supply
      end
      let index = index + 1
    end

    * -----------------------------------------------------------------------
    * Plate steps, then one read
    * -----------------------------------------------------------------------
    * The plates rest at half the supply, because a negative level in an
    * altered PWL vector is read as a subtraction.
    let mida = 0
    let midb = 0
    if phase <> 1
      if firea = 1
        let mida = (loa + hia)/2
      end
      if fireb = 1
        let midb = (lob + hib)/2
      end
    end
    let level = base + mida/2
    alter @vsa[pwl]  = [ 0 $&base 0.45e-9 $&base 0.55e-9 $&level ]
    let level = base - mida/2
    alter @vsba[pwl] = [ 0 $&base 0.45e-9 $&base 0.55e-9 $&level ]
    let level = base + midb/2
    alter @vsb[pwl]  = [ 0 $&base 0.45e-9 $&base 0.55e-9 $&level ]
    let level = base - midb/2
    alter @vsbb[pwl] = [ 0 $&base 0.45e-9 $&base 0.55e-9 $&level ]

    * The decision is read 2.1 ns after sense enable rises, the time that the
    * test mode's CLKB period must leave the amplifiers at ss. A search trial
    * and a threshold trial leave the amplifier a tiny input: read at 1.9 ns,
    * the drawn column's outputs at ss were still within 25 mV of each other
    * for inputs over about 7 mV around the threshold, not monotonic in the
    * input there, and 2 of 120 trimmed values fell outside +-4 mV.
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

    * -----------------------------------------------------------------------
    * Search step or bisection step
    * -----------------------------------------------------------------------
    if phase = 1
      * outp with equal inputs means the threshold is still below zero
      if decisiona > 0
        let ua = ua + weight
      end
      if decisionb > 0
        let ub = ub + weight
      end
      let weight = weight/2
    else
      if trial = 0
        let zeroa = splita
        let zerob = splitb
      end
      if phase = 0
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
    end
    let trial = trial + 1

    * A threshold outside its first window is bisected again over the
    * whole stimulus range, so that a large offset is measured, not clipped.
    if trial = trials
      if phase <> 1
        if widened = 0
          let edge = 0
          if phase = 0
            if abs(loa + rawspan) < 1e-12
              let edge = 1
            end
            if abs(hia - rawspan) < 1e-12
              let edge = 1
            end
            if abs(lob + rawspan) < 1e-12
              let edge = 1
            end
            if abs(hib - rawspan) < 1e-12
              let edge = 1
            end
          else
            if firea = 1
              if abs(loa + window/gaina) < 1e-12
                let edge = 1
              end
              if abs(hia - window/gaina) < 1e-12
                let edge = 1
              end
            end
            if fireb = 1
              if abs(lob + window/gainb) < 1e-12
                let edge = 1
              end
              if abs(hib - window/gainb) < 1e-12
                let edge = 1
              end
            end
          end
          if edge = 1
            let widened = 1
            let trials = trials + 11
            let loa = -wide
            let hia = wide
            let lob = -wide
            let hib = wide
          end
        end
      end
    end
  end

  * -------------------------------------------------------------------------
  * Thresholds, as the split at sense enable less the split with no step
  * -------------------------------------------------------------------------
  let edge = 0
  if phase <> 1
    if firea = 1
      if abs(abs(loa) - wide) < 1e-12
        let edge = 1
      end
      if abs(abs(hia) - wide) < 1e-12
        let edge = 1
      end
    end
    if fireb = 1
      if abs(abs(lob) - wide) < 1e-12
        let edge = 1
      end
      if abs(abs(hib) - wide) < 1e-12
        let edge = 1
      end
    end
  end
  if edge = 1
    echo "a threshold reached the edge of the stimulus window, no figure printed"
    quit 1
  end
  if phase = 0
    let rawa = 0.5*(dloa + dhia) - zeroa
    let rawb = 0.5*(dlob + dhib) - zerob
  end
  if phase = 1
    let codea = ua - 16
    let codeb = ub - 16
  end
  if phase = 2
    let result[0] = 0.5*(dloa + dhia) - zeroa
    let result[1] = 0.5*(dlob + dhib) - zerob
  end
  if phase = 3
    let result[2] = 0.5*(dloa + dhia) - zeroa
  end
  if phase = 4
    let result[3] = 0.5*(dlob + dhib) - zerob
  end
  let phase = phase + 1
end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
* The sigma row takes one raw value a sample, so port B's goes under its own
* name. Every trimmed value is judged: each port with the other firing, then
* with the other quiet.
let rawa = 1000*rawa
let rawb = 1000*rawb
let bothfirea = 1000*result[0]
let bothfireb = 1000*result[1]
let alonea = 1000*result[2]
let aloneb = 1000*result[3]
echo "offset_raw_mv = $&rawa"
echo "offset_raw_portb_mv = $&rawb"
echo "trim_code_a = $&codea"
echo "trim_code_b = $&codeb"
echo "offset_trimmed_mv = $&bothfirea"
echo "offset_trimmed_mv = $&bothfireb"
echo "offset_trimmed_mv = $&alonea"
echo "offset_trimmed_mv = $&aloneb"
echo "trimmed_both_a_mv = $&bothfirea"
echo "trimmed_both_b_mv = $&bothfireb"
echo "trimmed_alone_a_mv = $&alonea"
echo "trimmed_alone_b_mv = $&aloneb"
.endc

.end
