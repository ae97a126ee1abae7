pd: the channel's VDD current with EN low, from the settled on state
* Method (architecture, "Beyond the specification", "Power-down"; design review P3): the
* channel (spice/lakra.spice) at code 32, VIN 0.4 V, RST high (C_R shorted: the controller
* holds it so whenever EN is low), starts from its operating point with EN high, so every
* capacitor holds its on-state charge (CZ on Z, CX7 on X7, C_F on VGF). At t_off = 5 us EN falls
* (0.2 ns edge through 2 kohm, as from the controller's bridge) and stays low for 200 us.
*   idd_pd_ua = the mean VDD current over the last 50 us of the 200 us off, from the supply
*               source's own branch current (not the drop on the 1 ohm feed, which is below
*               the solver's voltage tolerance at these currents), in uA
* Also printed: vref_off_mv (VREF at the end), cmp_off_v (the highest CMP over the off time:
* the controller's input must not float high).
* Prints nothing unless the channel was on before EN fell (VREF 0.45..1.25 V, VBB 20..350 mV,
* |IZ - VHOLD| within 5 mV, VG at least 0.2 V inside the rails, N1 within 0.3 V .. NT - 0.05 V)
* and CMP stayed under VDD / 10 all through the off time.

.param toff=5u
Vdd vdd_src 0 {vdd}
Rs vdd_src vdd 1
* EN: high from the operating point, falls at toff with a 0.2 ns edge, through 2 kohm
Ven en_src 0 PWL(0 {vdd} {toff} {vdd} {toff+0.2n} 0)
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
* RST high throughout, through 2 kohm
Vrst rsts 0 {vdd}
Rrst rsts rst 2k
Xdut vdd 0 en vin rst t0 t1 t2 t3 t4 t5 cmp vref ramp lakra
.include spice/lakra.spice
* the counter's input bridge: 5 fF
Ccmp cmp 0 5f

.control
save v(vref) v(vdd) v(cmp) i(vdd) v(xdut.iz) v(xdut.vhold) v(xdut.vg) v(xdut.xamp.n1)
+ v(xdut.xamp.nt) v(xdut.xcore.vbb)
tran 10n 205u 0 0.5u
* sentinels: a failed measure leaves its preset, which the checks below refuse
let vref_on = -1
let vbb_on = -1
let iavg = 1
let vref_end = -1
let cmpmax = 10
meas tran vref_on avg v(vref) from=3u to=4.9u
meas tran vbb_on avg v(xdut.xcore.vbb) from=3u to=4.9u
let dh = abs(v(xdut.iz) - v(xdut.vhold))
meas tran dhmax max dh from=3u to=4.9u
meas tran vgmin min v(xdut.vg) from=3u to=4.9u
meas tran vgmax max v(xdut.vg) from=3u to=4.9u
meas tran n1min min v(xdut.xamp.n1) from=3u to=4.9u
let n1gap = v(xdut.xamp.nt) - v(xdut.xamp.n1)
meas tran n1gapmin min n1gap from=3u to=4.9u
meas tran vddmin min v(vdd) from=3u to=4.9u
meas tran cmpmax max v(cmp) from=5u to=205u
meas tran iavg avg i(vdd) from=155u to=205u
meas tran vref_end avg v(vref) from=200u to=205u
let on_ok = (vref_on gt 0.45) & (vref_on lt 1.25) & (vbb_on gt 0.02) & (vbb_on lt 0.35) & (dhmax lt 5e-3) & (vgmin gt 0.2) & (vgmax lt vddmin - 0.2) & (n1min gt 0.3) & (n1gapmin gt 0.05)
let cmp_ok = cmpmax lt 0.1 * vddmin
if on_ok & cmp_ok
  let idd_pd_ua = -iavg * 1e6
  let vref_off_mv = vref_end * 1e3
  echo "idd_pd_ua = $&idd_pd_ua"
  echo "vref_off_mv = $&vref_off_mv"
  echo "cmp_off_v = $&cmpmax"
else
  echo "pd: on before EN fell $&on_ok (VREF $&vref_on, VBB $&vbb_on, max |IZ-VHOLD| $&dhmax, VG from $&vgmin to $&vgmax, N1 min $&n1min, NT - N1 min $&n1gapmin), CMP low while off $&cmp_ok (max $&cmpmax V); no figures"
end
.endc
.end
