cmpnoise: lakra_cmp alone, input-referred noise at its trip point (an estimate)
* Method (architecture, "Benches and what they print", cmpnoise):
* - The comparator sits as in benches/cmp.sp: VBP from the real core, INN (VIN) at 0.4 V
*   through 1 kohm, INP (RAMP) from a DC source through 100 ohm, OUT loaded by 5 fF.
* - Trip point: a DC-only feedback holds the comparator at its trip point for the operating
*   point: EFB drives INP to VIN - (OUT - VDD/2) (a follower loop around the comparator's
*   whole gain) through LFB = 1e12 H, a short at DC and open at the noise frequencies
*   (6e13 ohm at 10 Hz; with the comparator's ~2e6 gain the loop gain there is below 1e-5).
*   The noise input is VR (AC 1) through CFB = 1 F (0.016 ohm at 10 Hz) and the 100 ohm, so
*   in .noise the loop is open and INP sees only its source. OUT then sits at VDD/2 minus the
*   input offset, every stage in its linear range. Checked: OUT within 0.3..0.7 VDD, else
*   nothing is printed. (A DC sweep of INP in 10 nV steps was tried first: each point needed
*   gmin stepping and the run did not end in 20 minutes. A 1 MH inductor was tried next: the
*   loop was still closed below ~1 kHz and the figure read 2.4 mV.)
* - .noise at OUT with INP's source as input, 10 Hz to 10 GHz, 20 points a decade. The output
*   noise density is integrated over that band (trapezoids) and divided by the low-frequency
*   gain INP -> OUT (the ratio of output to input-referred density at 10 Hz). This is the
*   noise integrated to the comparator's own bandwidth, referred to its input:
*     vn_uvrms = sqrt(integral of S_out df) / |A(10 Hz)|
* - Not included: flicker noise below 10 Hz (slower than any trim or conversion sequence
*   matters for), the ramp capacitor's kT/C and the source's noise beyond its 1 kohm and 100 ohm
*   (both in the figure, together about 4 nV/sqrt(Hz)). The figure is the small-signal noise at
*   balance; it does not model the decision under a moving ramp. It is a lower bound: at
*   balance the last stages set a band far narrower than that of the preamplifiers, which a
*   moving ramp passes through.

Vdd vdd 0 DC {vdd}
* EN high (channel on), as the controller's output would hold it: through 2 kohm from the supply
Ren vdd en 2k

* VBP from the real core; M4's drain held at VHOLD by an ideal stand-in for the amplifier
Xcore vdd 0 en vref iz vhold vbp lakra_core
* the core joins its three leaves (spice/lakra_core.spice)
.include spice/lakra_core.spice
EIZ iz 0 vhold 0 1

Vin vin_src 0 DC 0.4
Rin vin_src inn 1k
* DC feedback to the trip point (open for .noise), and the AC input
Emid mid 0 vdd 0 0.5
EFB fb inn out mid -1
LFB fb inp 1e12
Vr r_src 0 DC 0 AC 1
Rr r_src rx 100
CFB rx inp 1

X1 vdd 0 en inp inn out vbp lakra_cmp
Cl out 0 5f
* a first guess for the core (the ss_cold operating point): at ss, 0 C ngspice's stepping
* misses the core's on state, and its transient fallback cannot close the DC-only feedback
* above (docs/notes.md); the solution itself is Newton's, at every corner
.nodeset v(vref)=0.88 v(vbp)=0.65 v(xcore.vg)=0.63

* SPARSE, not the configurations' KLU: KLU breaks .noise
.options sparse
.control
set num_threads=1
set ok = 1
op
let fr = v(out)/v(vdd)
let vtmv = v(inp)*1e3
let vosmv = (v(inp) - v(inn))*1e3
if fr < 0.3
  set ok = 0
  echo "cmpnoise: OUT at $&fr of VDD at the trip point (not linear)"
end
if fr > 0.7
  set ok = 0
  echo "cmpnoise: OUT at $&fr of VDD at the trip point (not linear)"
end
if $ok > 0
  set vts = "$&vtmv"
  set vos = "$&vosmv"
  noise v(out) Vr dec 20 10 10G
  setplot noise1
  let f = frequency
  let s = onoise_spectrum^2
  let n = length(f)
  let df = f[1,n-1] - f[0,n-2]
  let sm = (s[1,n-1] + s[0,n-2])/2
  let tot = mean(df*sm)*length(df)
  let a0 = onoise_spectrum[0]/inoise_spectrum[0]
  let vn = sqrt(tot)/a0*1e6
  let a0db = 20*log10(a0)
  echo "trip_mv = $vts"
  echo "vos_mv = $vos"
  echo "gain_db = $&a0db"
  echo "vn_uvrms = $&vn"
end
.endc
.end
