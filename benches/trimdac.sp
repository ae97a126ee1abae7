trimdac: lakra_out trim DAC, I(RAMP) at all 64 codes with RAMP held at 0.4 V, settled
* Method (architecture, "Benches and what they print", trimdac; design review R6, R10):
* RAMP is held at 0.4 V by a source, and I(RAMP) is read at each of the 64 codes, settled, in
* one transient: the code steps 0, 1, .., 63, one step every TH = 8 us, each taking TR =
* 0.2 us, and I(RAMP) is read as its mean over 2.5 us near the end of each hold (Gear
* integration, so no trapezoidal ringing in the current). Against one DC operating point a
* code (tt, schematic, without the compatibility mode), every code's current agrees within
* 1.2e-5 of its value, at most 0.0012 of a step's 0.8 % (4 us holds left 2.8e-5 after the
* steps of bit 4 and bit 5: the gate line VGF settles through R_F C_F, 7 us). (A DC sweep of
* the code would be the plain way, but under the compatibility mode that signoff runs ngspice
* in (ngbehavior hsa) every sweep point starts afresh and takes gmin stepping: nine CPU
* minutes a corner.) TH also sets the control section's tran length (64 TH) and read times
* ((k + 1) TH), written there as numbers. The
* deck prints each code's current; benches/trimdac_post.py (the bench's post script,
* arithmetic in lakra_bench.dac_figures, tested by pytest) prints ratios only, so C_R and
* I_ZTC cancel:
*   range_pct    = 100 (s63 - s0) / (s63 + s0)
*   step_max_pct = max over k of 100 (s(k+1) - s(k)) / sc,  sc = (s0 + s63) / 2
*   step_min_pct = min of the same
* Every code's value is preset to an impossible one (-1 A); it keeps it unless the channel
* holds its on state over the whole run (core on: VREF 0.45..1.25 V; IZ within 5 mV of VHOLD;
* VG at least 0.2 V from either rail; the amplifier's N1 in its window). The whole channel is
* simulated: lakra_core, lakra_amp, lakra_out and lakra_cmp (VIN 0.6 V, so the comparator's
* output stays low).
* Any value left at the preset, a missing or garbled line, or any two codes with the same
* value (a stale result), makes the post script fail and print nothing.

Vdd vdd_src 0 {vdd}
Rs vdd_src vdd 1
* EN high (channel on), as the controller's output would hold it: through 2 kohm from the supply
Ren vdd en 2k

* the code: a staircase, code k held from k TH + TR to (k + 1) TH (code 0 from the start),
* each step a ramp of TR
.param th=8u tr=0.2u
Bcode code 0 V = min(63, max(0, floor(time/th) - 1 + min(1, (time - th*floor(time/th))/tr)))
* trim bits: bit k is vdd times sb(code, 2^k): 0 or 1 at whole codes, and a ramp over the half
* code about each change, so that no bit jumps while the code moves. With x = code + 0.5 and
* p = x mod 2^(k+1), the bit rises about p = 2^k and falls about p = 2^(k+1) (= 0). Each bit
* reaches its pin through 10 kohm (a CMOS output's drive).
.func cl01(u) {min(1, max(0, u))}
.func pm(x, h) {x - 2*h*floor(x/(2*h))}
.func sb(c, h) {cl01(2*(pm(c+0.5, h) - h) + 0.5)*cl01(2*(2*h - pm(c+0.5, h)) + 0.5) + cl01(0.5 - 2*pm(c+0.5, h))}
Bb0 b0 0 V = {vdd}*sb(v(code), 1)
Bb1 b1 0 V = {vdd}*sb(v(code), 2)
Bb2 b2 0 V = {vdd}*sb(v(code), 4)
Bb3 b3 0 V = {vdd}*sb(v(code), 8)
Bb4 b4 0 V = {vdd}*sb(v(code), 16)
Bb5 b5 0 V = {vdd}*sb(v(code), 32)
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

* the whole channel: core, amplifier, output stage and comparator, VIN at 0.6 V
Vvin vin_src 0 0.6
Rvin vin_src vin 1k
Xdut vdd 0 en vin rst t0 t1 t2 t3 t4 t5 cmp vref ramp lakra
.include spice/lakra.spice

.option method=gear
.control
set num_threads=1
save i(vramp) v(code) v(vdd) v(vref) v(xdut.iz) v(xdut.vhold) v(xdut.vg) v(xdut.xamp.n1) v(xdut.xamp.nt)
* 64 holds; steps of at most 0.1 us, so each code's ramp takes at least two
tran 0.1u 512u 0 0.1u
* on-state checks over the whole run: the core is on, the amplifier holds IZ at VHOLD, VG is
* not railed, N1 within 0.3 V .. NT - 0.05 V
let izerr = vecmax(abs(v(xdut.iz) - v(xdut.vhold)))
let vrefmin = vecmin(v(vref))
let vrefmax = vecmax(v(vref))
let vgmin = vecmin(v(xdut.vg))
let vgmax = vecmin(v(vdd) - v(xdut.vg))
let n1min = vecmin(v(xdut.xamp.n1))
let n1gap = vecmin(v(xdut.xamp.nt) - v(xdut.xamp.n1))
let ok = (izerr lt 5e-3) & (vrefmin gt 0.45) & (vrefmax lt 1.25) & (vgmin gt 0.2) & (vgmax gt 0.2) & (n1min gt 0.3) & (n1gap gt 0.05)
if ok = 0
  echo "trimdac: on-state check failed: izerr $&izerr vref $&vrefmin..$&vrefmax vg margins $&vgmin $&vgmax n1 $&n1min gap $&n1gap"
end
* sentinel: every code preset to an impossible current (-1 A); code k read as the mean over
* 2.5 us up to 0.5 us before the end of its hold, where the code must sit at k
let s = vector(64)*0 - 1
let k = 0
repeat 64
  let tk = (k + 1)*8e-6 - 0.5e-6
  let ta = tk - 2.5e-6
  meas tran ik avg i(vramp) from=$&ta to=$&tk
  meas tran ck find v(code) at=$&tk
  if (ok > 0) & (abs(ck - k) lt 1e-6)
    let s[k] = ik
  end
  let ik = -1
  let ck = -1
  let k = k + 1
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
