corepsrr: VREF supply rejection of the whole channel with the drawn core (lakra_core_array) extracted
* The psrr bench as it is, for signoff/core.toml: signoff supplies lakra_core_array extracted
* from its layout; the other leaves are included below as schematics.
* Method (architecture, "Benches and what they print", psrr; design review R8):
* the channel (spice/lakra.spice) at code 32 with RST high, so the switch shorts C_R as between
* conversions (a DC point of a running ramp does not exist). First the operating point at the corner's supply, with the on-state checks
* (VREF 0.45..1.25 V, IZ within 5 mV of VHOLD, VG at least 0.2 V from either rail); then
*   psrr_10k_db = -20 log10 |v(vref) / v(vdd_src)| at 10 kHz  (.ac, 1 V at the supply source)
*   psrr_1m_db  = the same at 1 MHz
*   psrr_dc_db  = 20 log10 (0.36 V / |VREF(1.98 V) - VREF(1.62 V)|), a DC sweep of the
*                 supply source, each end checked for the on state as above
* Prints nothing unless every check holds.

Vdd vdd_src 0 DC {vdd} AC 1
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
* RST high (C_R shorted), through 2 kohm, from the supply as the logic's output would be
Rrst vdd rst 2k
Xdut vdd 0 en vin rst t0 t1 t2 t3 t4 t5 cmp vref ramp lakra
.include spice/lakra_core_tia.spice
.include spice/lakra_core_bias.spice
.include spice/lakra_amp.spice
.include spice/lakra_out.spice
.include spice/lakra_cmp.spice
.include spice/lakra.spice
Ccmp cmp 0 5f

.control
set num_threads=1
op
let vref0 = v(vref)
let herr0 = abs(v(xdut.iz) - v(xdut.vhold))
let vg0 = v(xdut.vg)
let vdd0 = v(vdd)
* the amplifier not railed: its second-stage input N1 within 0.3 V .. NT - 0.05 V
let n10 = v(xdut.xamp.n1)
let nt0 = v(xdut.xamp.nt)
let ok0 = (vref0 gt 0.45) & (vref0 lt 1.25) & (herr0 lt 5e-3) & (vg0 gt 0.2) & (vg0 lt vdd0 - 0.2) & (n10 gt 0.3) & (n10 lt nt0 - 0.05)
* kept as control variables: the next analysis makes a new plot, where these vectors are gone
set ok0 = "$&ok0"
set vref0 = "$&vref0"
ac dec 20 10 100meg
let p10k = -1
let p1m = -1
meas ac m10k find vdb(vref) at=10k
meas ac m1m find vdb(vref) at=1meg
let p10k = -m10k
let p1m = -m1m
set p10k = "$&p10k"
set p1m = "$&p1m"
* supply sweep: every point solved from scratch (HSPICE-compatible mode), two points
dc Vdd 1.62 1.98 0.36
let np = length(v(vref))
let okdc = 0
if np eq 2
  let vl = v(vref)[0]
  let vh = v(vref)[1]
  let hl = abs(v(xdut.iz)[0] - v(xdut.vhold)[0])
  let hh = abs(v(xdut.iz)[1] - v(xdut.vhold)[1])
  let gl = v(xdut.vg)[0]
  let gh = v(xdut.vg)[1]
  let nl = v(xdut.xamp.n1)[0]
  let nh = v(xdut.xamp.n1)[1]
  let ntl = v(xdut.xamp.nt)[0]
  let nth = v(xdut.xamp.nt)[1]
  let okl = (vl gt 0.45) & (vl lt 1.25) & (hl lt 5e-3) & (gl gt 0.2) & (gl lt v(vdd)[0] - 0.2) & (nl gt 0.3) & (nl lt ntl - 0.05)
  let okh = (vh gt 0.45) & (vh lt 1.25) & (hh lt 5e-3) & (gh gt 0.2) & (gh lt v(vdd)[1] - 0.2) & (nh gt 0.3) & (nh lt nth - 0.05)
  let okdc = okl & okh
end
if $ok0 & okdc & ($p10k gt 0) & ($p1m gt 0)
  let dvref = abs(vh - vl)
  let psrr_dc_db = 20 * log10(0.36 / dvref)
  let dvref_mv = 1e3 * (vh - vl)
  echo "psrr_dc_db = $&psrr_dc_db"
  echo "psrr_10k_db = $p10k"
  echo "psrr_1m_db = $p1m"
  echo "dvref_mv = $&dvref_mv"
  echo "vref_v = $vref0"
else
  echo "psrr: on-state at the corner $ok0, at 1.62 and 1.98 V $&okdc; no figures"
end
.endc
.end
