psrr: VREF supply rejection of the whole channel, small-signal and over the supply range
* Method (architecture, "Benches and what they print", psrr; design review R8):
* the channel (spice/lakra.spice) at code 32 with RST high, so the switch shorts C_R as between
* conversions (a DC point of a running ramp does not exist). First the operating point at the corner's supply, with the on-state checks
* (VREF 0.45..1.25 V, IZ within 5 mV of VHOLD, VG at least 0.2 V from either rail); then
*   psrr_10k_db = -20 log10 |v(vref) / v(vdd_src)| at 10 kHz  (.ac, 1 V at the supply source)
*   psrr_1m_db  = the same at 1 MHz
*   psrr_dc_db  = 20 log10 (0.36 V / |VREF(1.98 V) - VREF(1.62 V)|), from a transient in
*                 which the supply moves slowly from the corner's value to 1.62 V (50 us ramp,
*                 400 us held) and then to 1.98 V (100 us ramp, 400 us held); each VREF is the
*                 mean over the last 20 us of its hold, each end checked for the on state as
*                 above over the same 20 us
*   psrr_min_db = the lowest rejection from 10 Hz to 1 MHz, over every point of the .ac grid
*                 (20 a decade), and psrr_min_hz its frequency (design review S2: the rows'
*                 frequencies alone missed a dip between them)
* and, for the datasheet's curve (no row judges them), the rejection at 10 points a decade
* from 10 Hz to 10 MHz (every other point of the .ac grid), psrr_fN in dB, N the frequency
* in Hz rounded to an integer (psrr_f10, psrr_f13, ..., psrr_f10000 = psrr_10k_db, ...,
* psrr_f10000000). Prints nothing unless every check holds.

* the supply: DC (the operating point) and AC 1 at the corner's value; the transient holds it
* 20 us, moves it to 1.62 V and then to 1.98 V (see the method above)
Vdd vdd_src 0 DC {vdd} AC 1 PWL(0 {vdd} 20u {vdd} 70u 1.62 470u 1.62 570u 1.98 970u 1.98)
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
* the .ac plot's name, to come back to it for the curve after the supply sweep
set acplot = $curplot
let pdb = -vdb(vref)
let p10k = -1
let p1m = -1
meas ac m10k find vdb(vref) at=10k
meas ac m1m find vdb(vref) at=1meg
let p10k = -m10k
let p1m = -m1m
set p10k = "$&p10k"
set p1m = "$&p1m"
* the lowest rejection from 10 Hz (grid point 0) to 1 MHz (grid point 100)
let band = pdb[0,100]
let fband = real(frequency[0,100])
let pmin = vecmin(band)
let fmin = vecmax(fband * (band le pmin))
set pmin = "$&pmin"
set fmin = "$&fmin"
* supply moved slowly in a transient, from the operating point at the corner's supply. A DC
* sweep of the supply was tried first: solved from scratch at 1.62 V it landed at tt, with the
* off-state switches, on a state no supply ramp reaches (the start-up half on, VREF 0.57 V),
* and stepped from the corner's supply its points needed more than ngspice's 50 iterations
* and jumped by tens of mV (docs/notes.md). The transient is what a slow supply change does.
tran 0.1u 970u 0 1u
let herr = abs(v(xdut.iz) - v(xdut.vhold))
let n1gap = v(xdut.xamp.nt) - v(xdut.xamp.n1)
let vgtop = v(vdd) - v(xdut.vg)
meas tran vl avg v(vref) from=450u to=470u
meas tran hl max herr from=450u to=470u
meas tran gl min v(xdut.vg) from=450u to=470u
meas tran gtl min vgtop from=450u to=470u
meas tran nl min v(xdut.xamp.n1) from=450u to=470u
meas tran ngl min n1gap from=450u to=470u
meas tran vh avg v(vref) from=950u to=970u
meas tran hh max herr from=950u to=970u
meas tran gh min v(xdut.vg) from=950u to=970u
meas tran gth min vgtop from=950u to=970u
meas tran nh min v(xdut.xamp.n1) from=950u to=970u
meas tran ngh min n1gap from=950u to=970u
let okl = (vl gt 0.45) & (vl lt 1.25) & (hl lt 5e-3) & (gl gt 0.2) & (gtl gt 0.2) & (nl gt 0.3) & (ngl gt 0.05)
let okh = (vh gt 0.45) & (vh lt 1.25) & (hh lt 5e-3) & (gh gt 0.2) & (gth gt 0.2) & (nh gt 0.3) & (ngh gt 0.05)
let okdc = okl & okh
if $ok0 & okdc & ($p10k gt 0) & ($p1m gt 0)
  let dvref = abs(vh - vl)
  let psrr_dc_db = 20 * log10(0.36 / dvref)
  let dvref_mv = 1e3 * (vh - vl)
  echo "psrr_dc_db = $&psrr_dc_db"
  echo "psrr_10k_db = $p10k"
  echo "psrr_1m_db = $p1m"
  echo "psrr_min_db = $pmin"
  echo "psrr_min_hz = $fmin"
  echo "dvref_mv = $&dvref_mv"
  echo "vref_v = $vref0"
* the curve: grid points 0, 2, ..., 120 are 10 Hz .. 10 MHz, 10 a decade; each name is its
* frequency in Hz, rounded, written in thousands and a zero-padded remainder (ngspice
* prints 1e6 and above in exponent form)
  setplot $acplot
  set z = 0
  let k = 0
  while k le 120
    let fk = floor(real(frequency[k]) + 0.5)
    let fa = floor(fk/1000)
    let fb = fk - 1000*fa
    let pk = pdb[k]
    if fa = 0
      echo "psrr_f$&fb = $&pk"
    else
      if fb ge 100
        echo "psrr_f$&fa$&fb = $&pk"
      else
        if fb ge 10
          echo "psrr_f$&fa$z$&fb = $&pk"
        else
          echo "psrr_f$&fa$z$z$&fb = $&pk"
        end
      end
    end
    let k = k + 2
  end
else
  echo "psrr: on-state at the corner $ok0, at 1.62 and 1.98 V $&okdc; no figures"
end
.endc
.end
