coretemp: lakra_core alone, I(M4) over temperature (the ZTC sweep of the core's derivation)
* M4's drain IZ is held at VHOLD by an ideal stand-in for the amplifier (EIZ) and its current
* read through VM. DC sweep of temperature 0 to 85 C in 5 C steps at the corner's process and
* supply. Prints I(M4) in nA at each step (i4_tNN) and spread_pct = (max - min) / I(27 C) in
* %, with vref_v at 27 C. The core must be on (VREF in 0.45..1.25 V at every step), else
* nothing is printed. Then the same sweep at each supply of the range, 1.62, 1.8 and 1.98 V
* (the source altered, the corner's process and res/cap kept): i4_tNN_vVVV (nA, VVV the
* supply in 10 mV, e.g. i4_t25_v162) and spread_pct_vVVV (over I(27 C) = 0.6 I(25 C) +
* 0.4 I(30 C)), each supply's set printed only if the core is on at every step of it. These
* figures are for the datasheet's plots; no row judges them: the trimmed drift of the whole
* channel is the trim bench's.
Vdd vdd 0 DC {vdd}
* EN high (channel on), as the controller's output would hold it: through 2 kohm from the supply
Ren vdd en 2k
Xcore vdd 0 en vref izs vhold vbp lakra_core
* the core joins its three leaves (spice/lakra_core.spice)
.include spice/lakra_core.spice
EIZ iz 0 vhold 0 1
VM iz izs 0
.control
set num_threads=1
dc temp 0 85 5
let i4 = i(vm)*1e9
let vmin = vecmin(v(vref))
let vmax = vecmax(v(vref))
if vmin > 0.45
  if vmax < 1.25
    let n = length(i4)
    let k = 0
    while k < n
      let tk = 5*k
      let ik = i4[k]
      set tn = "$&tk"
      echo "i4_t$tn = $&ik"
      let k = k + 1
    end
    let i27 = i4[5]*0.6 + i4[6]*0.4
    let sp = (vecmax(i4) - vecmin(i4))/i27*100
    let vr = v(vref)[5]*0.6 + v(vref)[6]*0.4
    echo "spread_pct = $&sp"
    echo "vref_v = $&vr"
  end
end
if vmin <= 0.45
  echo "coretemp: core off: VREF min $&vmin V"
end
* the supply sweep: the same temperature sweep at 1.62, 1.8 and 1.98 V
foreach vn 162 180 198
  let vs = $vn/100
  set sfx = "_v$vn"
  alter vdd dc = $&vs
  dc temp 0 85 5
  let i4v = i(vm)*1e9
  let vminv = vecmin(v(vref))
  let vmaxv = vecmax(v(vref))
  if (vminv > 0.45) & (vmaxv < 1.25)
    let n = length(i4v)
    let k = 0
    while k < n
      let tk = 5*k
      let ik = i4v[k]
      set tn = "$&tk"
      echo "i4_t$tn$sfx = $&ik"
      let k = k + 1
    end
* I(27 C) between the 25 and 30 C points
    let i27v = i4v[5]*0.6 + i4v[6]*0.4
    let sp = (vecmax(i4v) - vecmin(i4v))/i27v*100
    echo "spread_pct_v$vn = $&sp"
  else
    echo "coretemp: core off at $&vs V: VREF from $&vminv to $&vmaxv V"
  end
end
.endc
.end
