wake: the channel from its off state to the first ramp after EN rises, without the clock
* Method (architecture, "Beyond the specification", "Power-down"; design review P1, P2, P4):
* the channel (spice/lakra.spice) at code 32, VIN 0.4 V, starts from its operating point with
* EN low: the state of a long sleep (every branch off, every capacitor at its off level). EN
* and RST are driven as the controller's bridges drive them (0.2 ns edges through 2 kohm); no
* clock runs during the wake, so the deck stands for the controller's timing:
*   EN rises at ten = 1 us + tsleep (2 us). RST stays high (C_R shorted) until ten + wake_cycles x 20 ns, the
*   controller's ready (wake_cycles is rtl/lakra_ctrl.sv's WAKE_CYCLES, and a test keeps the
*   two equal), and is released there: the first ramp. (The controller releases RST a start
*   and eight reset cycles after ready, and en itself two or three cycles after enable: this
*   deck's release is earlier than any real one, so its first ramp is the least settled.)
*   RST high again 6 us later, and released once more tsettle = 400 us after the first release:
*   the reference ramp of the same run, after a long settle.
* Printed:
*   wake_us            = wake_cycles x 20 ns, the time from EN's rise to ready
*   wake_slope_err_pct = 100 (s1 / s2 - 1): the first ramp's slope s1 against the reference
*                        ramp's s2, each from RAMP's 0.2 V and 0.6 V crossings
*   wake_core_us       = from EN's rise to the last time VREF is more than 0.3 mV from its
*                        settled value (its mean over the 20 us before the reference ramp):
*                        I(M4) within 0.2 % at gm/I up to 6.7 /V (M4 runs at about 5.8 /V)
*   wake_vgf_us        = the same for the output units' gate line VGF, within 0.3 mV (0.5 LSB
*                        at mid-scale at gm/I 12)
*   Both settling times are read over the wake, up to the first release; one still outside its
*   band at the release is read over the rest of the run, the first ramp and its reset (10 us)
*   left out.
*   slope_wake_vus, slope_settled_vus: s1 and s2.
*   vref_settled_v, vgf_settled_v, wake_ten_us: the settled values and EN's rise, for the
*   datasheet's plot, which reads wake_wave.txt (time, VREF, VGF over the whole run)
*   wake_vref_shift_mv = VREF settled after the wake minus VREF of the channel's operating
*                        point with EN high (the state every other bench starts from): a wake
*                        that ends in another state (the start-up half on) moves both ramps
*                        alike, and shows here
* While designing, longsleep=0 and tsleep=T start the run from the settled on state instead, with EN
* low for T before it rises (a short sleep: charge left on the capacitors); CI runs longsleep=1.
* Prints nothing unless the channel started off (long sleep: VREF under 0.1 V before EN rose),
* each ramp crossed 0.6 V, and the channel was on before the reference ramp (VREF 0.45..1.25 V,
* VBB 20..350 mV, |IZ - VHOLD| within 5 mV, VG at least 0.2 V inside the rails, N1 within 0.3 V
* .. NT - 0.05 V, the start-up's SU under 0.1 V).

.param wake_cycles=10000
.param longsleep=1 tsleep=1u enop=0
.param ten={1u + tsleep}
.param t1={ten + wake_cycles*20n}
.param tsettle=400u
.param t2={t1 + tsettle}
* EN before the wake: low from the operating point (long sleep), or high until tsleep before ten
.param ehi={(longsleep > 0.5 && enop < 0.5) ? 0 : vdd}
* the same values for the control section
.csparam c_wake={wake_cycles}
.csparam c_long={longsleep}
.csparam c_ten={ten}
.csparam c_t1={t1}
.csparam c_t2={t2}
Vdd vdd_src 0 {vdd}
Rs vdd_src vdd 1
* EN: 0.2 ns edges, through 2 kohm
Ven en_src 0 PWL(0 {ehi} {ten-tsleep} {ehi} {ten-tsleep+0.2n} 0 {ten} 0 {ten+0.2n} {vdd})
Ren en_src en 2k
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
* RST: high; released at t1 for 6 us, and at t2 for 6 us (0.2 ns edges), through 2 kohm
Vrst rsts 0 PWL(0 {vdd} {t1} {vdd} {t1+0.2n} 0 {t1+6u} 0 {t1+6u+0.2n} {vdd}
+ {t2} {vdd} {t2+0.2n} 0 {t2+6u} 0 {t2+6u+0.2n} {vdd})
Rrst rsts rst 2k
Xdut vdd 0 en vin rst t0 t1 t2 t3 t4 t5 cmp vref ramp lakra
.include spice/lakra.spice
* the counter's input bridge: 5 fF
Ccmp cmp 0 5f

.control
save v(ramp) v(vref) v(vdd) v(xdut.xout.vgf) v(xdut.iz) v(xdut.vhold) v(xdut.vg)
+ v(xdut.xamp.n1) v(xdut.xamp.nt) v(xdut.xcore.vbb) v(xdut.xcore.su)
* the channel's operating point with EN high, for wake_vref_shift_mv
alterparam enop=1
reset
op
let vref_op = -1
let vref_op = v(vref)
set vref_op = "$&vref_op"
alterparam enop=0
reset
* the ramps are straight lines, so their crossings need no finer step than 200 ns
let tfin = c_t2 + 6e-6
set tfin = "$&tfin"
tran 10n $tfin 0 200n
let ten = c_ten
let t1 = c_t1
let t2 = c_t2
let wake_cycles = c_wake
let tfin = t2 + 6e-6
* sentinels: a failed measure leaves its preset, which the checks below refuse
let a02 = -1
let a06 = -1
let b02 = -1
let b06 = -1
let vref_off = 10
let vref_f = -1
let vgf_f = -1
let vbb_f = -1
let t0 = ten - 0.1e-6
meas tran vref_off max v(vref) from=0 to=$&t0
meas tran a02 when v(ramp)=0.2 rise=1 from=$&t1
meas tran a06 when v(ramp)=0.6 rise=1 from=$&t1
meas tran b02 when v(ramp)=0.2 rise=1 from=$&t2
meas tran b06 when v(ramp)=0.6 rise=1 from=$&t2
* settled values, and the on-state checks, over the 20 us before the reference ramp
let w0 = t2 - 20e-6
let w1 = t2 - 20e-9
meas tran vref_f avg v(vref) from=$&w0 to=$&w1
meas tran vgf_f avg v(xdut.xout.vgf) from=$&w0 to=$&w1
meas tran vbb_f avg v(xdut.xcore.vbb) from=$&w0 to=$&w1
let dh = abs(v(xdut.iz) - v(xdut.vhold))
meas tran dhmax max dh from=$&w0 to=$&w1
meas tran vgmin min v(xdut.vg) from=$&w0 to=$&w1
meas tran vgmax max v(xdut.vg) from=$&w0 to=$&w1
meas tran n1min min v(xdut.xamp.n1) from=$&w0 to=$&w1
let n1gap = v(xdut.xamp.nt) - v(xdut.xamp.n1)
meas tran n1gapmin min n1gap from=$&w0 to=$&w1
meas tran vddmin min v(vdd) from=$&w0 to=$&w1
meas tran sumax max v(xdut.xcore.su) from=$&w0 to=$&w1
let off_ok = (vref_off lt 0.1) | (c_long lt 0.5)
let on_ok = (vref_f gt 0.45) & (vref_f lt 1.25) & (vbb_f gt 0.02) & (vbb_f lt 0.35) & (dhmax lt 5e-3) & (vgmin gt 0.2) & (vgmax lt vddmin - 0.2) & (n1min gt 0.3) & (n1gapmin gt 0.05) & (sumax lt 0.1) & ($vref_op gt 0.45)
let ramp_ok = (a02 gt t1) & (a06 gt a02) & (b02 gt t2) & (b06 gt b02) & (b06 lt tfin)
if off_ok & on_ok & ramp_ok
  let s1 = 0.4 / (a06 - a02) / 1e6
  let s2 = 0.4 / (b06 - b02) / 1e6
  let wake_slope_err_pct = 100 * (s1 / s2 - 1)
  let wake_us = wake_cycles * 20e-9 * 1e6
  * settling: the last time outside the band over the wake; if still outside at the release,
  * over the rest of the run with the first ramp and its reset (10 us) left out
  let inwake = (time ge ten) & (time le t1)
  let later = (time gt t1 + 10e-6) & (time lt w1)
  let badc = abs(v(vref) - vref_f) gt 0.3e-3
  let wake_core_us = (vecmax(time * badc * inwake) - ten) * 1e6
  if wake_core_us ge (t1 - ten) * 1e6 - 0.1
    let wake_core_us = (vecmax(time * badc * later) - ten) * 1e6
  end
  let badg = abs(v(xdut.xout.vgf) - vgf_f) gt 0.3e-3
  let wake_vgf_us = (vecmax(time * badg * inwake) - ten) * 1e6
  if wake_vgf_us ge (t1 - ten) * 1e6 - 0.1
    let wake_vgf_us = (vecmax(time * badg * later) - ten) * 1e6
  end
  echo "wake_us = $&wake_us"
  echo "wake_slope_err_pct = $&wake_slope_err_pct"
  echo "wake_core_us = $&wake_core_us"
  echo "wake_vgf_us = $&wake_vgf_us"
  echo "slope_wake_vus = $&s1"
  echo "slope_settled_vus = $&s2"
  let wake_vref_shift_mv = (vref_f - $vref_op) * 1e3
  echo "wake_vref_shift_mv = $&wake_vref_shift_mv"
  echo "vref_settled_v = $&vref_f"
  echo "vgf_settled_v = $&vgf_f"
  let wake_ten_us = ten * 1e6
  echo "wake_ten_us = $&wake_ten_us"
* for the datasheet's plot (docs/plots/plot_wake.py; no row judges it): the whole run
  set wr_vecnames
  set wr_singlescale
  wrdata wake_wave.txt v(vref) v(xdut.xout.vgf)
else
  echo "wake: off at the start $&off_ok (VREF $&vref_off), on before the reference ramp $&on_ok (VREF $&vref_f, VBB $&vbb_f, max |IZ-VHOLD| $&dhmax, VG from $&vgmin to $&vgmax, N1 min $&n1min, NT - N1 min $&n1gapmin, SU $&sumax, VREF at the EN-high operating point $vref_op), ramps $&ramp_ok; no figures"
end
.endc
.end
