cmp: lakra_cmp alone, trip point and delay at the ramp's slope, VIN 0.4 V (also 0.2, 0.6 V)
* Method (architecture, "Benches and what they print", cmp):
* - INP (RAMP) ramps from 0 V at 0.15625 V/us: a PWL edge through 100 ohm (a real source).
*   INN (VIN) comes from a source through 1 kohm. OUT drives an adc_bridge at VDD/2 and 5 fF.
* - offset_mv = (INP at the OUT crossing of VDD/2) - VIN, in mV, minus nothing: the delay is
*   part of it (at 0.156 mV/ns, 20 ns of delay reads as 3.1 mV). This is the whole trip error
*   that the counter sees; the static offset alone is not separated here.
* - delay_ns = time from INP = VIN to OUT = VDD/2, at VIN = 0.4 V.
* - ddelay_ns = delay at VIN = 0.6 V minus delay at VIN = 0.2 V, same session and sample
*   (alterparam and reset keep the mismatch draw).
* - cin_ff = the largest mean INP current over the ramp's slope in three 300 ns windows (before,
*   across and after the crossing): the capacitance that the comparator adds to C_R.
* - idd_ua = mean current into the comparator's VDD pin over the VIN = 0.4 V run (the core's
*   own current is not counted).
* - psrr_1m_db = input-referred supply rejection at 1 MHz by .ac at the balanced point
*   (INP = INN = 0.4 V): 20 log10(|E/v(INP)| / |E/v(VDD)|), E the high-gain node.
* Checks before any figure: at t = 0 (INP = 0 < VIN) OUT is low, the supply current is
* between 10 and 30 uA; in each run OUT makes exactly one transition (rising, no chatter), is
* high at the end, and INP crossed VIN. Otherwise nothing is printed.

.param vin=0.4 vstart=0 acd=0 aci=0
Vdd vdd_src 0 DC {vdd} AC {acd}
Rs vdd_src vdd 1
* EN high (channel on), as the controller's output would hold it: through 2 kohm from the supply
Ren vdd en 2k
* ammeter: the comparator's own supply current
Vm vdd vddc 0

* VBP from the real core (its own supply, not through the comparator's ammeter). The core's
* ramp transistor M4 (drain IZ) is held at VHOLD by an ideal stand-in for the amplifier, EIZ:
* the comparator bench needs only VBP, which does not depend on IZ's load.
Xcore vdd 0 en vref iz vhold vbp lakra_core
* the core joins its three leaves (spice/lakra_core.spice)
.include spice/lakra_core.spice
EIZ iz 0 vhold 0 1

* VIN through 1 kohm
Vin vin_src 0 DC {vin}
Rin vin_src inn 1k
* RAMP: 0.15625 V/us from vstart (0 V in the transient runs) through 100 ohm
Vr r_src 0 PWL(0 {vstart} 6.4u {vstart+1.0}) AC {aci}
Rr r_src inp 100

X1 vddc 0 en inp inn out vbp lakra_cmp

* next stage: the counter's adc_bridge at VDD/2, and 5 fF
Cl out 0 5f
Abr [out] [outd] cmpbridge
.model cmpbridge adc_bridge(in_low={vdd/2} in_high={vdd/2})

.control
set num_threads=1
* flags and results are kept in control variables: each analysis makes a new plot
set ok = 1
let dl = vector(3)
let slope = 0.15625e6
op
let vhalf = v(vdd_src)/2
set vh = "$&vhalf"
if v(out) > vhalf/5
  set ok = 0
  echo "cmp: OUT not low with INP = 0 < VIN"
end
if i(vm) < 10e-6
  set ok = 0
  echo "cmp: supply current below 10 uA (bias off)"
end
if i(vm) > 30e-6
  set ok = 0
  echo "cmp: supply current above 30 uA"
end
* delays at VIN = 0.4 V (its run also gives offset, cin and idd), 0.2 and 0.6 V
set k = 0
foreach v 0.4 0.2 0.6
  alterparam vin=$v
  reset
  let ts = $v/slope + 0.3e-6
  let te = ts - 1e-9
  set tsv = "$&ts"
  set tev = "$&te"
  * internal step at most 1 ns: delay and offset read within 0.03 ns (0.005 mV) of a run
  * at 0.1 ns (tt, 2026-12-24), seven times faster
  tran 0.1n $tsv 0 1n
  let hi = v(out) gt $vh
  let n = length(hi)
  let dd = hi[1,n-1] - hi[0,n-2]
  let ntr = floor(mean(abs(dd))*length(dd) + 0.5)
  if ntr <> 1
    set ok = 0
    echo "cmp: OUT made $&ntr transitions at VIN = $v"
  end
  if hi[n-1] < 1
    set ok = 0
    echo "cmp: OUT not high at the end at VIN = $v"
  end
  if $ok > 0
    meas tran tx when v(out)=$vh rise=1
    meas tran tin when v(inp)=$v rise=1
    let dl[$k] = (tx - tin)*1e9
    if $k eq 0
      meas tran vx find v(inp) when v(out)=$vh rise=1
      let offs = (vx - $v)*1e3
      set offs = "$&offs"
      let tw1 = tin - 450e-9
      let tw2 = tin - 150e-9
      let tw3 = tin + 150e-9
      let tw4 = tin + 450e-9
      meas tran q1 integ i(vr) from=$&tw1 to=$&tw2
      meas tran q2 integ i(vr) from=$&tw2 to=$&tw3
      meas tran q3 integ i(vr) from=$&tw3 to=$&tw4
      let cw = 300e-9*slope
      let cin = max(-q1, max(-q2, -q3))/cw*1e15
      set cin = "$&cin"
      meas tran iavg avg i(vm) from=0 to=$tev
      let idd = iavg*1e6
      set idd = "$&idd"
    end
  end
  let kn = $k + 1
  set k = "$&kn"
end
* input-referred supply rejection at 1 MHz, small signal at the balanced point
if $ok > 0
  alterparam vin=0.4
  alterparam vstart=0.4
  alterparam acd=1
  alterparam aci=0
  reset
  ac lin 1 1e6 1e6
  let hdd = mag(v(x1.e))
  set hdd = "$&hdd"
  alterparam acd=0
  alterparam aci=1
  reset
  ac lin 1 1e6 1e6
  let hin = mag(v(x1.e))
  let psrr = 20*log10(hin/$hdd)
  let ddl = dl[2] - dl[1]
  let dl04 = dl[0]
  echo "offset_mv = $offs"
  echo "delay_ns = $&dl04"
  echo "ddelay_ns = $&ddl"
  echo "cin_ff = $cin"
  echo "idd_ua = $idd"
  echo "psrr_1m_db = $&psrr"
end
.endc
.end
