trimsettle: the ramp current's settling after a trim code change
* The trim pins are static; this deck says how long a change of them takes to settle, for the
* datasheet (no row judges it). A code change swings the changed groups' source nodes S_b in
* lakra_out by about 1.5 V, which kicks the output units' gate line VGF through their source
* devices' drain-gate capacitance; VGF then settles through R_F C_F. The whole channel with RAMP
* held at 0.4 V by a source and RST low (switch open), VIN 0.6 V; the code steps from 0 to 63
* at 5 us and back to 0 at 105 us (every pin at once, 0.2 ns edges, through 10 kohm). The
* current is I(RAMP) = i(vramp). Prints, for each step (up: 0 to 63, dn: 63 to 0):
*   kick_up_pct, kick_dn_pct      the largest deviation of I(RAMP) from its settled value after
*                                 the step (mean over the last 5 us before the next step or the
*                                 end), in % of that value
*   settle_up_us, settle_dn_us    the time after the step until I(RAMP) stays within 0.01 % of
*                                 its settled value (the bench's resolution of a trim step is
*                                 about 1e-3 of a step, 0.0008 % of the current)
* Nothing is printed unless the core is on over the run (VREF 0.45..1.25 V) and the amplifier
* holds IZ within 5 mV of VHOLD.
Vdd vdd_src 0 {vdd}
Rs vdd_src vdd 1
* EN high (channel on), as the controller's output would hold it: through 2 kohm from the supply
Ren vdd en 2k
Vvin vin_src 0 0.6
Rvin vin_src vin 1k
* every trim pin: 0 until 5 us, 1 until 105 us, then 0 (code 0, 63, 0)
Vtc tc 0 PWL(0 0 5u 0 5.0002u {vdd} 105u {vdd} 105.0002u 0)
Rt0 tc t0 10k
Rt1 tc t1 10k
Rt2 tc t2 10k
Rt3 tc t3 10k
Rt4 tc t4 10k
Rt5 tc t5 10k
* RST low (reset switch open) through 2 kohm, as from the logic bridge
Vrst rst_src 0 0
Rrst rst_src rst 2k
Vramp ramp 0 0.4
Xdut vdd 0 en vin rst t0 t1 t2 t3 t4 t5 cmp vref ramp lakra
.include spice/lakra.spice
Ccmp cmp 0 5f
.option method=gear

.control
save i(vramp) v(vref) v(xdut.iz) v(xdut.vhold)
tran 0.1u 205u 0 0.1u
let vref_lo = vecmin(v(vref))
let vref_hi = vecmax(v(vref))
let hold_err = vecmax(abs(v(xdut.iz) - v(xdut.vhold)))
let ok = (vref_lo gt 0.45) & (vref_hi lt 1.25) & (hold_err lt 5e-3)
* sentinels: a failed measure leaves its preset, which the checks below refuse
let i_up = -1
let i_dn = -1
meas tran i_up avg i(vramp) from=100u to=105u
meas tran i_dn avg i(vramp) from=200u to=205u
if ok & (i_up gt 0) & (i_dn gt 0)
  let e_up = abs(i(vramp)/i_up - 1)
  let e_dn = abs(i(vramp)/i_dn - 1)
  let e_up_max = -1
  let e_dn_max = -1
  meas tran e_up_max max e_up from=5.5u to=105u
  meas tran e_dn_max max e_dn from=105.5u to=205u
  let kick_up_pct = 100*e_up_max
  let kick_dn_pct = 100*e_dn_max
  * the last time the error exceeds 0.01 % (its last fall through 1e-4)
  let t_up = -1
  let t_dn = -1
  meas tran t_up when e_up=1e-4 fall=last from=5.5u to=105u
  meas tran t_dn when e_dn=1e-4 fall=last from=105.5u to=205u
  if (t_up gt 5u) & (t_dn gt 105u) & (kick_up_pct gt 0) & (kick_dn_pct gt 0)
    let settle_up_us = (t_up - 5u)*1e6
    let settle_dn_us = (t_dn - 105u)*1e6
    echo "kick_up_pct = $&kick_up_pct"
    echo "kick_dn_pct = $&kick_dn_pct"
    echo "settle_up_us = $&settle_up_us"
    echo "settle_dn_us = $&settle_dn_us"
  else
    echo "trimsettle: a measure failed: t_up $&t_up t_dn $&t_dn kick $&kick_up_pct $&kick_dn_pct"
  end
else
  echo "trimsettle: core or amplifier check failed (VREF $&vref_lo..$&vref_hi, |IZ - VHOLD| $&hold_err) or no settled current"
end
.endc
.end
