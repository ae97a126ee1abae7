ramp: untrimmed ramp slope (code 32) of the whole channel, from RAMP's 0.2 V and 0.6 V crossings
* Method (architecture, "Benches and what they print", ramp; design review R10, R11):
* the channel (spice/lakra.spice: core, amplifier, output stage, comparator) from its operating
* point; RST high until t_rel = 1.5 us (RAMP must stay within 5 mV of 0 V over 1.0..1.5 us, or
* the bench prints nothing), then a 0.2 ns fall through 2 kohm, as from the logic's bridge.
* Code 32 (T5 high, the rest low), each pin through 10 kohm. VIN 0.4 V through 1 kohm.
*   slope_vus   = 0.4 V / (t(0.6 V) - t(0.2 V)), in V/us
* Also printed, for the channel's budgets (no row of their own):
*   rst_mv      = largest |RAMP| over 1.0..1.5 us, RST high
*   pedestal_mv = RAMP at t_rel, extrapolated back along the 0.2 -> 0.6 V line
*   vref_v      = VREF at 1.4 us
*   hold_mv     = largest |IZ - VHOLD| over the run (the amplifier's offset; at most 5 mV, or
*                 nothing is printed)
*   hold_mv     = largest |IZ - VHOLD| over the run; hold_pp_mv its peak to peak over the ramp
* Prints nothing unless the core is on (VREF 0.45..1.25 V, its second loop holding VBB within
* 20..350 mV), the amplifier holds IZ within 5 mV of VHOLD with VG at least 0.2 V inside the
* rails and its N1 within 0.3 V .. NT - 0.05 V over the whole run, IZ - VHOLD stays within
* 1 mV peak to peak over the ramp (a ringing loop), RAMP was reset, and the ramp crossed 0.6 V.

Vdd vdd_src 0 {vdd}
Rs vdd_src vdd 1
* EN high (channel on), as the controller's output would hold it: through 2 kohm from the supply
Ren vdd en 2k
Vvin vin_src 0 0.4
Rvin vin_src vin 1k
* code 32: T5 high, T4..T0 low, each through 10 kohm
Vt5 t5s 0 {vdd}
Rt5 t5s t5 10k
Rt4 0 t4 10k
Rt3 0 t3 10k
Rt2 0 t2 10k
Rt1 0 t1 10k
Rt0 0 t0 10k
* RST: high until 1.5 us, then a 0.2 ns fall, through 2 kohm
Vrst rsts 0 PWL(0 {vdd} 1.5u {vdd} 1.5002u 0)
Rrst rsts rst 2k
Xdut vdd 0 en vin rst t0 t1 t2 t3 t4 t5 cmp vref ramp lakra
.include spice/lakra.spice
* the counter's input bridge: 5 fF
Ccmp cmp 0 5f

.control
save v(ramp) v(vref) v(xdut.iz) v(xdut.vhold) v(xdut.vg) v(vdd) v(xdut.xamp.n1) v(xdut.xamp.nt)
+ v(xdut.xcore.vbb)
* to 6.5 us: a ramp that has not crossed 0.6 V by then (5 us after its release) is slower than
* 0.12 V/us, below the slope row's 0.125, and prints nothing
* steps of up to 20 ns: the slope is read from RAMP's crossings of a straight ramp
tran 2n 6.5u 0 20n
* sentinels: a failed measure leaves its preset, which the checks below refuse
let t02 = -1
let t06 = -1
let vrmax = 1
let vrmin = -1
let vref_v = -1
let vbb_v = -1
meas tran vrmax max v(ramp) from=1u to=1.5u
meas tran vrmin min v(ramp) from=1u to=1.5u
meas tran t02 when v(ramp)=0.2 rise=1 from=1.5u
meas tran t06 when v(ramp)=0.6 rise=1 from=1.5u
meas tran vref_v find v(vref) at=1.4u
* the core's second loop in control: the PNP bases VBB within 20..350 mV (53..211 mV over the
* corners; at 0 the loop has railed and VREF, about V_EB1 + I_P R3, still looks on)
meas tran vbb_v find v(xdut.xcore.vbb) at=1.4u
let dh = v(xdut.iz) - v(xdut.vhold)
let dhmax = vecmax(abs(dh))
let vgmax = vecmax(v(xdut.vg))
let vgmin = vecmin(v(xdut.vg))
let vddmin = vecmin(v(vdd))
* the amplifier's second-stage input N1 within 0.3 V .. NT - 0.05 V all through (a railed
* amplifier shows there; VG, a diode's V_SG below VDD, no longer can)
let n1min = vecmin(v(xdut.xamp.n1))
let n1gap = vecmin(v(xdut.xamp.nt) - v(xdut.xamp.n1))
* a ringing loop: IZ - VHOLD must stay within 1 mV peak to peak over the ramp, from 0.5 us
* after RST's release (its kick) to the 0.6 V crossing
let dhpp = 1
if t06 gt 2.0u
  meas tran dhhi max dh from=2.0u to=$&t06
  meas tran dhlo min dh from=2.0u to=$&t06
  let dhpp = dhhi - dhlo
end
let core_ok = (vref_v gt 0.45) & (vref_v lt 1.25) & (vbb_v gt 0.02) & (vbb_v lt 0.35)
let rst_ok = (vrmax lt 5e-3) & (vrmin gt -5e-3)
let loop_ok = (dhmax lt 5e-3) & (vgmin gt 0.2) & (vgmax lt vddmin - 0.2) & (n1min gt 0.3) & (n1gap gt 0.05) & (dhpp lt 1e-3)
let ramp_ok = (t02 gt 1.5u) & (t06 gt t02)
if core_ok & rst_ok & loop_ok & ramp_ok
  let slope_vus = 0.4 / (t06 - t02) / 1e6
  let rst_mv = 1e3 * abs(vrmax)
  if abs(vrmin) gt abs(vrmax)
    let rst_mv = 1e3 * abs(vrmin)
  end
  let pedestal_mv = 1e3 * (0.2 - slope_vus * 1e6 * (t02 - 1.5001u))
  echo "slope_vus = $&slope_vus"
  echo "rst_mv = $&rst_mv"
  echo "pedestal_mv = $&pedestal_mv"
  echo "vref_v = $&vref_v"
  let hold_mv = 1e3 * dhmax
  echo "hold_mv = $&hold_mv"
  let hold_pp_mv = 1e3 * dhpp
  echo "hold_pp_mv = $&hold_pp_mv"
else
  echo "ramp: core $&core_ok (VREF $&vref_v, VBB $&vbb_v), reset $&rst_ok, loop $&loop_ok (max |IZ-VHOLD| $&dhmax, peak to peak $&dhpp, VG from $&vgmin to $&vgmax, N1 min $&n1min, NT - N1 min $&n1gap), crossings $&ramp_ok; no figures"
end
.endc
.end
