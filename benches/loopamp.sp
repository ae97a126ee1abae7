loopamp: loop gain of the amplifier loop that holds M4's drain (Tian's injection)
* The four leaves as in spice/lakra.spice, with the loop broken at VG between the amplifier's
* output (node a: XM6's drain and the diode MD) and the mirror's gate line (node g): a 0 V
* source Vi in series and a 0 A current source Ii at a. Both stay in the circuit in every run,
* so the loop keeps its own loads. Run 1: Vi = 1 (ac), Tv = -v(a)/v(g). Run 2: Ii = 1 (ac);
* ix = the current from a into g, iy = 1 - ix the current into the amplifier's side,
* Ti = iy/ix. T = (Tv Ti - 1) / (Tv + Ti + 2). (The same formula read at a second break point,
* IZ between the mirror's input branch and the amplifier, gives the same T to 0.01 dB.)
* Prints:
*   pm_deg      the worst phase margin over every 0 dB crossing of |T| (at each crossing, the
*               angle between T and -1), so a loop that crosses 0 dB again above its first
*               crossover is judged there too
*   ugf_hz      the first 0 dB crossing; f_pm_hz where pm_deg was read; n_cross the number of
*               0 dB crossings
*   gm_db       gain margin: the least 1/|T| in dB where the phase of T passes -180 deg
*               (mod 360) with |T| < 1; 999 if it never does up to 1 GHz
*   dc_gain_db  |T| at 100 Hz
*   p_vg_hz     the pole at VG: |v(a)| for a current into a with IZ held for ac by 1 F (bench
*               element, so the loop is open and VG sees only its own admittance), 3 dB below
*               its 10 kHz value; p_vg_over_ugf = p_vg_hz / ugf_hz
*   i_amp_ua    the amplifier's supply current (MD and the tail), in uA
*   vsg_1m_db   v(vdd) - v(g) over v(vdd) at 1 MHz with VDD driven (ac, loop closed): the part
*               of VDD's ripple that reaches the input and bias units' V_SG;
*               vsgf_1m_db the same for the output units (gate line VGF)
* The operating point is checked first: core on (VREF 0.45..1.25 V), |IZ - VHOLD| <= 5 mV, and
* the amplifier not railed, read at its second stage's input N1: 0.3 V <= N1 <= NT - 0.05 V
* (N1 low: XM6 and MD off; N1 at NT: the pair's XM2 out of saturation and XM6 at many times
* its current). VG itself can no longer reach a rail (MD holds it a V_SG below VDD). Otherwise
* nothing is printed. RST high (C_R shorted), trim code 32, VIN 0.4 V.
.param va=1 ia=0 vac=0 cbig=1e-18
Vdd vdd_src 0 DC {vdd} AC {vac}
Rs vdd_src vdd 1
* EN high (channel on), as the controller's output would hold it: through 2 kohm from the supply
Ren vdd en 2k
Xcore vdd 0 en vref iz vhold vbp lakra_core
* the core joins its three leaves (spice/lakra_core.spice)
.include spice/lakra_core.spice
* the amplifier's own supply (MD's current plus the 1 uA tail), read by a 0 V source, so the
* figure holds on an extracted amplifier too (its devices are renumbered)
Vamp vdd vdd_amp DC 0
Xamp  vdd_amp 0 en iz vhold a vbp lakra_amp
Vi g a DC 0 AC {va}
Ii 0 a DC 0 AC {ia}
Xout  vdd 0 en iz g rst t0 t1 t2 t3 t4 t5 ramp lakra_out
Xcmp  vdd 0 en ramp vin cmp vbp lakra_cmp
* wire load estimates as in spice/lakra.spice
CWIZ iz 0 10f
CWVH vhold 0 10f
CWVB vbp 0 30f
CWRA ramp 0 15f
CWVG g 0 20f
* holds IZ for ac in the VG-pole run only (1e-18 F otherwise; open at DC in every run)
Cbig iz 0 {cbig}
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
let n1 = v(xamp.n1)
let nt = v(xamp.nt)
if n1 < 0.3
  let ok = 0
  echo "amplifier railed: N1 below 0.3 V"
end
if n1 > nt - 0.05
  let ok = 0
  echo "amplifier railed: N1 within 50 mV of NT"
end
if v(vref) < 0.45
  let ok = 0
  echo "core off"
end
if v(vref) > 1.25
  let ok = 0
end
let i_amp_ua = 1e6*i(vamp)
set i_amp_ua = "$&i_amp_ua"
set n1_v = "$&n1"
if ok > 0
  ac dec 50 100 1e9
  let tv = -v(a)/v(g)
  alterparam va=0
  alterparam ia=1
  reset
  ac dec 50 100 1e9
  let ix = -i(vi)
  let iy = 1 - ix
  let ti = iy/ix
  let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
  let mag = db(t)
  let ph = 180/pi*cph(t)
  let f = real(frequency)
  let n = length(mag)
  * every 0 dB crossing (either way) and every -180 deg (mod 360) crossing, interpolated
  let pmw = 999
  let fpm = -1
  let nx = 0
  let gmw = 999
  let ugf_hz = -1
  let k = 1
  while k < n
    let m0 = mag[k-1]
    let m1 = mag[k]
    if (m0 ge 0) & (m1 lt 0) | (m0 lt 0) & (m1 ge 0)
      let a0 = m0/(m0 - m1)
      let phx = ph[k-1] + a0*(ph[k] - ph[k-1])
      let w = phx - 360*floor((phx + 180)/360)
      let pmx = 180 - abs(w)
      let fx = f[k-1]*(f[k]/f[k-1])^a0
      let nx = nx + 1
      if ugf_hz lt 0
        let ugf_hz = fx
      end
      if pmx lt pmw
        let pmw = pmx
        let fpm = fx
      end
    end
    let w0 = ph[k-1] + 180 - 360*floor(ph[k-1]/360 + 1)
    let w1 = ph[k] + 180 - 360*floor(ph[k]/360 + 1)
    if (w0*w1 le 0) & (abs(w0 - w1) lt 180)
      let b0 = 0
      if w0 ne w1
        let b0 = w0/(w0 - w1)
      end
      let mx = m0 + b0*(m1 - m0)
      if (mx lt 0) & (-mx lt gmw)
        let gmw = -mx
      end
    end
    let k = k + 1
  end
  meas ac dc_gain_db find mag at=100
  set pm_deg = "$&pmw"
  set ugf_hz = "$&ugf_hz"
  set f_pm_hz = "$&fpm"
  set n_cross = "$&nx"
  set gm_db = "$&gmw"
  set dc_gain_db = "$&dc_gain_db"
  * supply: VDD driven, loop closed
  alterparam ia=0
  alterparam vac=1
  reset
  ac dec 10 1e4 1e7
  let hs = db((v(vdd) - v(g))/v(vdd))
  let hf = db((v(vdd) - v(xout.vgf))/v(vdd))
  meas ac vsg_1m_db find hs at=1e6
  meas ac vsgf_1m_db find hf at=1e6
  set vsg_1m_db = "$&vsg_1m_db"
  set vsgf_1m_db = "$&vsgf_1m_db"
  * VG's own pole: IZ held for ac, current into a
  alterparam vac=0
  alterparam ia=1
  alterparam cbig=1
  reset
  ac dec 50 1e3 1e9
  let z = db(v(a))
  meas ac z10k find z at=1e4
  let z3 = z10k - 3
  let p_vg_hz = -1
  meas ac p_vg_hz when z=z3 fall=1
  if (p_vg_hz gt 0) & ($ugf_hz gt 0) & ($pm_deg lt 999)
    let pr = p_vg_hz/$ugf_hz
    echo "pm_deg = $pm_deg"
    echo "ugf_hz = $ugf_hz"
    echo "f_pm_hz = $f_pm_hz"
    echo "n_cross = $n_cross"
    echo "gm_db = $gm_db"
    echo "dc_gain_db = $dc_gain_db"
    echo "p_vg_hz = $&p_vg_hz"
    echo "p_vg_over_ugf = $&pr"
    echo "i_amp_ua = $i_amp_ua"
    echo "n1_v = $n1_v"
    echo "vsg_1m_db = $vsg_1m_db"
    echo "vsgf_1m_db = $vsgf_1m_db"
  else
    echo "loopamp: no 0 dB crossing or no VG pole found; no figures"
  end
end
.endc
.end
