loopcore: loop gain of the reference core's TIA loop (Tian's injection)
* The channel's leaves as in spice/lakra.spice and spice/lakra_core.spice, with the core's TIA
* loop broken at its gate line VG, between the gain stage's output in lakra_core_tia (node a)
* and the PMOS sources' gates in lakra_core_bias (node g): a 0 V source Vi in series and a 0 A
* current source Ii at a. Both stay in the circuit in both runs, so the loop keeps its own
* loads. Run 1: Vi = 1 (ac), Tv = -v(a)/v(g). Run 2: Ii = 1 (ac), Ti = iy/ix, with ix the
* current from a into g and iy = 1 - ix the current into the driving side (a).
* T = (Tv Ti - 1) / (Tv + Ti + 2). Phase margin = 180 + phase(T) at |T| = 1.
* The operating point is checked first: core on, |IZ - VHOLD| <= 5 mV, VG 0.2 V inside the
* rails; otherwise nothing is printed. RST high (C_R shorted), trim code 32, VIN 0.4 V.
.param va=1 ia=0
Vdd vdd_src 0 DC {vdd}
Rs vdd_src vdd 1
* EN high (channel on), as the controller's output would hold it: through 2 kohm from the supply
Ren vdd en 2k
* the core's leaves as in spice/lakra_core.spice, the TIA loop broken at VG
Xarr  0 vbb vx vref ct2 iz vhold d8 vbp d4r d8c lakra_core_array
Xtia  vdd 0 en vhold d8 vc vpc nb a vbb d4r d8c su lakra_core_tia
Xbias vdd 0 en g vx ct2 vc vpc nb vbp su lakra_core_bias
Vi g a DC 0 AC {va}
Ii 0 a DC 0 AC {ia}
Xamp  vdd 0 en iz vhold vg vbp lakra_amp
Xout  vdd 0 en iz vg rst t0 t1 t2 t3 t4 t5 ramp lakra_out
Xcmp  vdd 0 en ramp vin cmp vbp lakra_cmp
* wire load estimates as in spice/lakra.spice
CWIZ iz 0 10f
CWVH vhold 0 10f
CWVB vbp 0 30f
CWRA ramp 0 15f
CWVG vg 0 20f
Vrst rst_src 0 DC {vdd}
Rrst rst_src rst 2k
Vt5 t5_src 0 DC {vdd}
Rt5 t5_src t5 10k
Rt0 t0 0 10k
Rt1 t1 0 10k
Rt2 t2 0 10k
Rt3 t3 0 10k
Rt4 t4 0 10k
Vvin vin_src 0 DC 0.4
Rvin vin_src vin 1k
Ccmp cmp 0 5f
.control
op
let ok = 1
let dh = abs(v(iz) - v(vhold))
if dh > 5e-3
  let ok = 0
  echo "amplifier railed: IZ - VHOLD beyond 5 mV"
end
if v(vg) < 0.2
  let ok = 0
end
if v(vg) > vdd - 0.2
  let ok = 0
end
if v(vref) < 0.45
  let ok = 0
  echo "core off"
end
if v(vref) > 1.25
  let ok = 0
end
if ok > 0
  ac dec 20 100 1e9
  let tv = -v(a)/v(g)
  alterparam va=0
  alterparam ia=1
  reset
  ac dec 20 100 1e9
  let ix = -i(vi)
  let iy = 1 - ix
  let ti = iy/ix
  let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
  let mag = db(t)
  let ph = 180/pi*cph(t)
  let ugf_hz = -1
  meas ac ugf_hz when mag=0 fall=1
  if ugf_hz > 0
    meas ac phu find ph at=ugf_hz
    let pm_deg = 180 + phu
    * the phase as unwrapped can sit a turn away: the margin is taken in -180..180 deg
    while pm_deg > 180
      let pm_deg = pm_deg - 360
    end
    while pm_deg <= -180
      let pm_deg = pm_deg + 360
    end
    meas ac dc_gain_db find mag at=100
    echo "pm_deg = $&pm_deg"
    echo "ugf_hz = $&ugf_hz"
    echo "dc_gain_db = $&dc_gain_db"
  end
end
.endc
.end
