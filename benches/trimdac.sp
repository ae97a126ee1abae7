trimdac: lakra_out trim DAC, I(RAMP) at all 64 codes with RAMP held at 0.4 V, by DC op
* Method (architecture, "Benches and what they print", trimdac; design review R6, R10):
* RAMP is held at 0.4 V by a source, and I(RAMP) is read by one DC operating point per
* code, 64 codes in one session: a DC sweep of the code source 0..63 (one operating point a
* code, bounded by count). The deck prints each code's current; benches/trimdac_post.py (the
* bench's post script, arithmetic in lakra_bench.dac_figures, tested by pytest) prints ratios
* only, so C_R and I_ZTC cancel:
*   range_pct    = 100 (s63 - s0) / (s63 + s0)
*   step_max_pct = max over k of 100 (s(k+1) - s(k)) / sc,  sc = (s0 + s63) / 2
*   step_min_pct = min of the same
* Every code's value is preset to an impossible one (-1 A); a code whose operating point
* fails the checks (core on: VREF 0.45..1.25 V; IZ within 5 mV of VHOLD; VG at least 0.2 V
* from either rail) keeps it. The whole channel is simulated: lakra_core, lakra_amp,
* lakra_out and lakra_cmp (VIN 0.4 V).
* Any value left at the preset, a missing or garbled line, or any two codes with the same
* value (a stale result), makes the post script fail and print nothing.

Vdd vdd_src 0 {vdd}
Rs vdd_src vdd 1
* EN high (channel on), as the controller's output would hold it: through 2 kohm from the supply
Ren vdd en 2k


* trim bits: the code is one swept source; each bit is vdd times that bit of the code, and
* reaches its pin through 10 kohm (a CMOS output's drive)
Vcode code 0 0
Bb0 b0 0 V = {vdd}*(floor(v(code)+0.5) - 2*floor(floor(v(code)+0.5)/2))
Bb1 b1 0 V = {vdd}*(floor(floor(v(code)+0.5)/2) - 2*floor(floor(v(code)+0.5)/4))
Bb2 b2 0 V = {vdd}*(floor(floor(v(code)+0.5)/4) - 2*floor(floor(v(code)+0.5)/8))
Bb3 b3 0 V = {vdd}*(floor(floor(v(code)+0.5)/8) - 2*floor(floor(v(code)+0.5)/16))
Bb4 b4 0 V = {vdd}*(floor(floor(v(code)+0.5)/16) - 2*floor(floor(v(code)+0.5)/32))
Bb5 b5 0 V = {vdd}*(floor(floor(v(code)+0.5)/32) - 2*floor(floor(v(code)+0.5)/64))
Rt0 b0 t0 10k
Rt1 b1 t1 10k
Rt2 b2 t2 10k
Rt3 b3 t3 10k
Rt4 b4 t4 10k
Rt5 b5 t5 10k
* reset held low (switch open) through 2 kohm, as from the logic bridge
Vrst rsts 0 0
Rrst rsts rst 2k
* RAMP held at 0.4 V; I(RAMP), the current that the DAC delivers into RAMP, = i(vramp)
Vramp ramp 0 0.4

* the whole channel: core, amplifier, output stage and comparator, VIN at 0.4 V
Vvin vin_src 0 0.4
Rvin vin_src vin 1k
Xdut vdd 0 en vin rst t0 t1 t2 t3 t4 t5 cmp vref ramp lakra
.include spice/lakra.spice

.control
set num_threads=1
* one DC operating point per code, codes 0..63: a DC sweep of the code source, each point
* solved from the previous one (64 points, bounded by count)
dc vcode 0 63 1
let npts = length(v(code))
let iramp = i(vramp)
* operating-point checks per point: the core is on, the amplifier holds IZ at VHOLD and VG is
* not railed
let izerr = abs(v(xdut.iz) - v(xdut.vhold))
let vgmin = v(xdut.vg)
let vgmax = v(vdd) - v(xdut.vg)
let vrefp = v(vref)
* the amplifier not railed: its second-stage input N1 within 0.3 V .. NT - 0.05 V
let n1p = v(xdut.xamp.n1)
let n1gap = v(xdut.xamp.nt) - v(xdut.xamp.n1)
* sentinel: every code preset to an impossible current (-1 A)
let s = vector(64)*0 - 1
let n = 0
repeat 64
  if n lt npts
    let kc = floor(v(code)[n] + 0.5)
    if (izerr[n] lt 5e-3) & (vrefp[n] gt 0.45) & (vrefp[n] lt 1.25) & (vgmin[n] gt 0.2) & (vgmax[n] gt 0.2) & (n1p[n] gt 0.3) & (n1gap[n] gt 0.05) & (kc ge 0) & (kc le 63)
      let s[kc] = iramp[n]
    end
  end
  let n = n + 1
end
* every code's current, preset or measured, for benches/trimdac_post.py, which checks that
* each is present, valid and unrepeated and prints the figures
let i = 0
repeat 64
  let si = s[i]
  echo "trimdac code $&i iramp $&si"
  let i = i + 1
end
.endc
.end
