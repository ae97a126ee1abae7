startup: the channel's core from a dead supply, slow (1 ms) and fast (1 us) supply ramps
* Method (architecture, "Benches and what they print", startup; design review R10):
* the channel (spice/lakra.spice) at code 32 with RST high (C_R shorted, as between
* conversions), every node at 0 V (uic). VDD rises linearly from 0 V to the corner's supply.
* - Fast start: a 1 us ramp, then held 200 us. Its final VREF (mean over the last 10 us) is
*   the reference VREF_f.
* - Slow start: a 1 ms ramp, then held 200 us. VREF_s is its mean over the last 10 us.
*   vref_err_pct = 100 |VREF_s - VREF_f| / VREF_f
*   settle_us    = the later of: the last time the slow start's VREF is more than 1% from
*                  VREF_f, and the last time the fast start's VREF is more than 1% from its
*                  own VREF_f, each counted from the end of its supply ramp (0 if VREF was
*                  already within 1% when the ramp ended)
* Each start must end with the core on: VREF 0.45..1.25 V, the amplifier holding IZ within
* 5 mV of VHOLD, VG at least 0.2 V inside the rails (over the last 10 us). If either start
* leaves the core off, the bench prints which and no figure.
* For the datasheet's plot, the slow start's waveform (time, VDD, VREF; every simulated point)
* is written to startup_slow.txt in the run's folder; no row judges it.

.param tr=1u
Vdd vdd_src 0 PWL(0 0 {tr} {vdd})
Rs vdd_src vdd 1
* EN high (channel on), as the controller's output would hold it: through 2 kohm from the supply
Ren vdd en 2k
* VIN from the supply's divider, so it too starts at 0 V
Rvin1 vdd vin 35k
Rvin2 vin 0 20k
* code 32: T5 tied to the supply through 10 kohm, T4..T0 low
Rt5 vdd t5 10k
Rt4 0 t4 10k
Rt3 0 t3 10k
Rt2 0 t2 10k
Rt1 0 t1 10k
Rt0 0 t0 10k
* RST high (C_R shorted), through 2 kohm from the supply, as the logic's output would be
Rrst vdd rst 2k
Xdut vdd 0 en vin rst t0 t1 t2 t3 t4 t5 cmp vref ramp lakra
.include spice/lakra.spice
Ccmp cmp 0 5f

.control
set num_threads=1
save v(vref) v(vdd) v(xdut.iz) v(xdut.vhold) v(xdut.vg) v(xdut.xamp.n1) v(xdut.xamp.nt)
set ok = 1
* ---- fast start: 1 us ramp, held 200 us
alterparam tr=1u
reset
tran 0.1u 201u 0 0.5u uic
let tend = 201e-6
let t1 = tend - 10e-6
meas tran vf avg v(vref) from=$&t1 to=$&tend
* meas max takes a vector, not an expression
let herr = abs(v(xdut.iz) - v(xdut.vhold))
meas tran dhf max herr from=$&t1 to=$&tend
meas tran vgfmin min v(xdut.vg) from=$&t1 to=$&tend
meas tran vgfmax max v(xdut.vg) from=$&t1 to=$&tend
meas tran vddf min v(vdd) from=$&t1 to=$&tend
* the amplifier not railed: its second-stage input N1 within 0.3 V .. NT - 0.05 V
meas tran n1fmin min v(xdut.xamp.n1) from=$&t1 to=$&tend
let n1gap = v(xdut.xamp.nt) - v(xdut.xamp.n1)
meas tran n1fgap min n1gap from=$&t1 to=$&tend
let on_f = (vf gt 0.45) & (vf lt 1.25) & (dhf lt 5e-3) & (vgfmin gt 0.2) & (vgfmax lt vddf - 0.2) & (n1fmin gt 0.3) & (n1fgap gt 0.05)
if on_f
  let badf = abs(v(vref)/vf - 1) gt 0.01
  let tlf = vecmax(time*badf) - 1e-6
  if tlf < 0
    let tlf = 0
  end
  set vfs = "$&vf"
  set tlfs = "$&tlf"
else
  set ok = 0
  echo "startup: the fast (1 us) start left the core off: VREF $&vf V, max |IZ-VHOLD| $&dhf V, VG from $&vgfmin to $&vgfmax V"
end
* ---- slow start: 1 ms ramp, held 200 us
alterparam tr=1m
reset
tran 0.5u 1.2m 0 1u uic
set wr_singlescale
set wr_vecnames
wrdata startup_slow.txt v(vdd) v(vref)
let tend = 1.2e-3
let t1 = tend - 10e-6
meas tran vs avg v(vref) from=$&t1 to=$&tend
* meas max takes a vector, not an expression
let herr = abs(v(xdut.iz) - v(xdut.vhold))
meas tran dhs max herr from=$&t1 to=$&tend
meas tran vgsmin min v(xdut.vg) from=$&t1 to=$&tend
meas tran vgsmax max v(xdut.vg) from=$&t1 to=$&tend
meas tran vdds min v(vdd) from=$&t1 to=$&tend
* the amplifier not railed: its second-stage input N1 within 0.3 V .. NT - 0.05 V
meas tran n1smin min v(xdut.xamp.n1) from=$&t1 to=$&tend
let n1gap = v(xdut.xamp.nt) - v(xdut.xamp.n1)
meas tran n1sgap min n1gap from=$&t1 to=$&tend
let on_s = (vs gt 0.45) & (vs lt 1.25) & (dhs lt 5e-3) & (vgsmin gt 0.2) & (vgsmax lt vdds - 0.2) & (n1smin gt 0.3) & (n1sgap gt 0.05)
if on_s = 0
  set ok = 0
  echo "startup: the slow (1 ms) start left the core off: VREF $&vs V, max |IZ-VHOLD| $&dhs V, VG from $&vgsmin to $&vgsmax V"
end
if $ok > 0
  let bads = abs(v(vref)/$vfs - 1) gt 0.01
  let tls = vecmax(time*bads) - 1e-3
  if tls < 0
    let tls = 0
  end
  let settle_us = tls*1e6
  if $tlfs*1e6 > settle_us
    let settle_us = $tlfs*1e6
  end
  let vref_err_pct = 100*abs(vs/$vfs - 1)
  let settle_fast_us = $tlfs*1e6
  let settle_slow_us = tls*1e6
  echo "vref_err_pct = $&vref_err_pct"
  echo "settle_us = $&settle_us"
  echo "settle_fast_us = $&settle_fast_us"
  echo "settle_slow_us = $&settle_slow_us"
  echo "vref_fast_v = $vfs"
end
.endc
.end
