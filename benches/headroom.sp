headroom: the channel's operating point with RAMP held at the top of its range
* Design review R2 (headroom at ss, 0 C, 1.62 V) and the architecture's headroom budget. The
* whole channel at trim code 32, RST low (switch open), VIN 0.4 V, and RAMP held by a source
* at 0.4 V and then at 0.85 V (the top that the comparator and the ramp must reach). DC
* operating points only. Prints, at RAMP = 0.85 V:
*   vref_v, vhold_v, iz_v       the core's output and the amplifier's held node
*   vg_v, vgf_v, vcas_v         the output stage's gate line, its filtered copy, cascode bias
*   vsd_src_v, vsd_cas_v        V_SD of an output unit's source device and of its cascode
*   vg_margin_v                 VG's distance from the nearer rail (the bench limit is 0.2 V)
*   iramp_change_pct            I(RAMP) at 0.85 V against 0.4 V: the output units' saturation
*   m4r_vds_v, m4r_vdsat_v      the core's reference copy M4R (in the drawn array): its V_DS and
*   m4r_headroom_v              V_dsat, and V_DS - V_dsat (design review S4). M4R's own
*                               parameters are not readable in the extracted array, so a copy of
*                               its unit (nfet_01v8 W 3.2 / L 20) in this deck takes its gate from
*                               VX (M4R's gate through RG, which carries no DC) and its drain from
*                               D4R through voltage-controlled sources, and the kit's model gives
*                               its vdsat there; the copy loads no node of the channel
* Nothing is printed unless the core is on and |IZ - VHOLD| <= 5 mV at both points. These
* figures are for the datasheet's operating-point table; no row judges them.
.param vr=0.4
Vdd vdd 0 DC {vdd}
* EN high (channel on), as the controller's output would hold it: through 2 kohm from the supply
Ren vdd en 2k
Vvin vin_src 0 DC 0.4
Rvin vin_src vin 1k
Vt5 t5_src 0 DC {vdd}
Rt5 t5_src t5 10k
Rt0 t0 0 10k
Rt1 t1 0 10k
Rt2 t2 0 10k
Rt3 t3 0 10k
Rt4 t4 0 10k
Vrst rst 0 DC 0
Vramp ramp 0 DC {vr}
Xdut vdd 0 en vin rst t0 t1 t2 t3 t4 t5 cmp vref ramp lakra
.include spice/lakra.spice
Ccmp cmp 0 5f
* M4R's copy for its V_dsat (header): gate and drain follow the channel's VX and D4R
Eg4r g4r 0 xdut.xcore.vx 0 1
Ed4r d4r 0 xdut.xcore.d4r 0 1
Xm4r d4r g4r 0 0 sky130_fd_pr__nfet_01v8 w=3.2 l=20 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
.control
set num_threads=1
op
let i04 = -i(vramp)
let ok04 = (v(vref) gt 0.45) & (v(vref) lt 1.25) & (abs(v(xdut.iz) - v(xdut.vhold)) lt 5e-3)
set i04 = "$&i04"
set ok04 = "$&ok04"
alterparam vr=0.85
reset
op
let i085 = -i(vramp)
let ok085 = (v(vref) gt 0.45) & (v(vref) lt 1.25) & (abs(v(xdut.iz) - v(xdut.vhold)) lt 5e-3)
if $ok04 & ok085
  let vsd_src = v(vdd) - v(xdut.xout.s_o0)
  let vsd_cas = v(xdut.xout.s_o0) - v(ramp)
  let m1 = v(xdut.vg)
  let m2 = v(vdd) - v(xdut.vg)
  let vgm = m1
  if m2 < m1
    let vgm = m2
  end
  let chg = 100*(i085/$i04 - 1)
  echo "vref_v = $&v(vref)"
  echo "vhold_v = $&v(xdut.vhold)"
  echo "iz_v = $&v(xdut.iz)"
  echo "vg_v = $&v(xdut.vg)"
  echo "vgf_v = $&v(xdut.xout.vgf)"
  echo "vcas_v = $&v(xdut.xout.vcas)"
  echo "vsd_src_v = $&vsd_src"
  echo "vsd_cas_v = $&vsd_cas"
  echo "vg_margin_v = $&vgm"
  echo "iramp_change_pct = $&chg"
  let m4rvds = @m.xm4r.msky130_fd_pr__nfet_01v8[vds]
  let m4rvdsat = @m.xm4r.msky130_fd_pr__nfet_01v8[vdsat]
  let m4rhr = m4rvds - m4rvdsat
  echo "m4r_vds_v = $&m4rvds"
  echo "m4r_vdsat_v = $&m4rvdsat"
  echo "m4r_headroom_v = $&m4rhr"
else
  echo "headroom: core off or amplifier not holding IZ; no figures"
end
.endc
.end
