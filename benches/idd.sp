idd: mean supply current over one whole conversion, typical
* The whole channel with its controller (lakra_ctrl in Verilator through d_cosim) converts
* VIN = 0.4 V at trim code 32. The mean VDD current is taken from the transient over one whole
* conversion cycle: from the start request to the valid pulse. Printed only if the conversion
* happened (valid pulsed) and the core was on.
.param vin=0.4
Vdd vdd_src 0 DC {vdd}
Rs vdd_src vdd 1
* EN high (channel on), as the controller's output would hold it: through 2 kohm from the supply
Ren vdd en 2k
Vvin vin_src 0 DC {vin}
Rvin vin_src vin 1k
* trim code 32: T5 high, through 10 kohm
Vt5 t5_src 0 DC {vdd}
Rt5 t5_src t5 10k
Rt0 t0 0 10k
Rt1 t1 0 10k
Rt2 t2 0 10k
Rt3 t3 0 10k
Rt4 t4 0 10k
Xdut vdd 0 en vin rst t0 t1 t2 t3 t4 t5 cmp vref ramp lakra
.include spice/lakra.spice
Ccmp cmp 0 5f
Acmp [cmp] [dcmp] cmpbridge
.model cmpbridge adc_bridge in_low={vdd/2} in_high={vdd/2}
* 50 MHz clock, 0.2 ns edges; reset released at 100 ns; start at 1.2 us
Vclk clk 0 PULSE(0 {vdd} 10n 0.2n 0.2n 9.8n 20n)
Vrstn rstn 0 PWL(0 0 100n 0 100.2n {vdd})
Vstart start 0 PWL(0 0 1.2u 0 1.2002u {vdd} 1.24u {vdd} 1.2402u 0)
* enable high from the start: the channel is settled on (EN above); the controller is the
* conversion benches' build (WAKE_CYCLES = 1, build/cosim_conv), so ready is up before start
Venable enable 0 DC {vdd}
Ain [clk rstn enable start] [dclk drstn denable dstart] inbridge
.model inbridge adc_bridge in_low={vdd/2} in_high={vdd/2}
Actl [dclk drstn denable dstart dcmp] [den drdy drst dval dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] ctl
.model ctl d_cosim simulation="$ROOT/build/cosim_conv/lakra_cosim.so"
Aout [drst dval] [rst_d val] outbridge
.model outbridge dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
Rrst rst_d rst 2k
Cval val 0 5f
.control
save v(vdd) v(vdd_src) v(val) v(rst) v(vref) v(ramp) v(cmp)
tran 2n 6u 0 10n
let ivdd = (v(vdd_src) - v(vdd)) / 1
let tval = -1
let tst = -1
meas tran tst when v(rst)={vdd/2} fall=1
meas tran tval when v(val)={vdd/2} rise=1
meas tran vrefm avg v(vref) from=0.9u to=1.19u
if tval > 1.3e-6
  if vrefm > 0.45
    if vrefm < 1.25
      meas tran iavg avg ivdd from=1.2u to=tval
      let idd_ua = iavg * 1e6
      echo "idd_ua = $&idd_ua"
    end
  end
end
.endc
.end
