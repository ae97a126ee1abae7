"""wakeclk bench: one clocked wake at typical, the product's controller in the loop.

The channel (spice/lakra.spice, code 32, VIN 0.4 V) with lakra_ctrl in Verilator through d_cosim
(build/cosim/lakra_cosim.so, the product's WAKE_CYCLES), whose en drives EN and whose ramp_rst
drives RST, each through a dac_bridge (0.2 ns edges) and 2 kohm. From reset the controller holds
en low, so the run starts from the channel's EN-low operating point (a long sleep).
  - enable rises at 1 us (0.2 ns edge, through an adc_bridge); start is held high from then on,
    so every start before ready is one the controller must ignore.
  - ready rises WAKE_CYCLES clock cycles after en; start is dropped 200 ns later, by which time
    the first conversion has begun (the conversion right after the wake).
  - The clock (50 MHz, a digital source read from a file this bench writes) runs from 10 ns
    until 7 us after ready, stops for 300 us while the channel settles (the controller idles
    with ready high and no edges, so nothing in it changes), and runs again for a second
    conversion, started by a 40 ns start pulse: the settled code of the same run.
Prints wake_code (the first conversion), settled_code, wake_code_diff = wake_code - settled_code
(the project's row: within 1), and wake_ready_us, the time from en's rise to ready's as the
analog pins saw it. Fails (exit 1, no figures) if ready rose before en or not at all, a
conversion gave no valid, or a code bit is neither 0 nor 1.
The internal step is at most 2 ns, over the whole run: with 200 ns the comparator's trip after
the wake came 14.6 ns later than after the settle, with every analog node equal at both
releases (RAMP crossed 0.4 V 2.5835 us after each release; a step-size artefact, docs/notes.md).
The conversion benches step at most 10 ns. A make target, not a CI row (benches/wakeclk.toml,
make wake-clocked).
"""
import os
import sys

from lakra_bench import (UNTRIMMED_CODE, BenchError, Ngspice, code_from_bits,
                         env_corner, measure, print_figures, root_dir, trim_bits,
                         wake_cycles_rtl)

T_HALF = 10e-9          # s: half a clock period (50 MHz)
T_ENABLE = 1e-6         # s: enable rises
T_AFTER = 7e-6          # s: the clock runs this long after ready (and after the second start):
                        #    an over-range conversion (258 counts) ends within it
T_SETTLE = 300e-6       # s: clock stopped, the channel settling before the second conversion
BITS = ["c7", "c6", "c5", "c4", "c3", "c2", "c1", "c0"]


def clock_file(path, windows):
    """A d_source file: a 50 MHz clock with rising edges at 10 ns + k 20 ns inside each
    (start, stop) window, low outside them."""
    lines = ["* 50 MHz clock for d_source, written by benches/wakeclk.py", "0 0s"]
    last = 0.0
    for a, b in windows:
        k = max(0, int((a - T_HALF) // (2 * T_HALF)) + 1)
        t = T_HALF + k * 2 * T_HALF
        while t + T_HALF <= b:
            if t <= last:
                raise BenchError("clock windows overlap")
            lines.append(f"{t:.12g} 1s")
            lines.append(f"{t + T_HALF:.12g} 0s")
            last = t + T_HALF
            t += 2 * T_HALF
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


def deck(corner, root, clk_path, t_ready, t_second, tstop):
    vdd = corner["vdd"]
    bits = trim_bits(UNTRIMMED_CODE)
    s_off = t_ready + 200e-9
    lines = [
        "wakeclk: the channel woken by the product's controller (written by benches/wakeclk.py)",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        f".include {root}/spice/lakra.spice",
        f"Vdd vdd_src 0 DC {vdd}",
        "Rs vdd_src vdd 1",
        "Vvin vin_src 0 DC 0.4",
        "Rvin vin_src vin 1k",
    ]
    for i, b in enumerate(bits):
        lines += [f"Vt{i} t{i}_src 0 DC {b * vdd}", f"Rt{i} t{i}_src t{i} 10k"]
    lines += [
        "Xdut vdd 0 en vin rst t0 t1 t2 t3 t4 t5 cmp vref ramp lakra",
        "Ccmp cmp 0 5f",
        "Acmp [cmp] [dcmp] cmpbridge",
        f".model cmpbridge adc_bridge in_low={vdd / 2} in_high={vdd / 2}",
        "* the clock, a digital source (its edges only inside the bench's windows)",
        "Aclk [dclk] clksrc",
        f".model clksrc d_source input_file=\"{clk_path}\"",
        "* reset released at 100 ns; enable at T_ENABLE; start high from enable until just after ready,",
        "* then one 40 ns pulse for the settled conversion",
        f"Vrstn rstn 0 PWL(0 0 100n 0 100.2n {vdd})",
        f"Venable enable 0 PWL(0 0 {T_ENABLE:.12g} 0 {T_ENABLE + 0.2e-9:.12g} {vdd})",
        f"Vstart start 0 PWL(0 0 {T_ENABLE:.12g} 0 {T_ENABLE + 0.2e-9:.12g} {vdd} "
        f"{s_off:.12g} {vdd} {s_off + 0.2e-9:.12g} 0 {t_second:.12g} 0 "
        f"{t_second + 0.2e-9:.12g} {vdd} {t_second + 40e-9:.12g} {vdd} "
        f"{t_second + 40.2e-9:.12g} 0)",
        "Ain [rstn enable start] [drstn denable dstart] inbridge",
        f".model inbridge adc_bridge in_low={vdd / 2} in_high={vdd / 2}",
        "Actl [dclk drstn denable dstart dcmp] "
        "[den drdy drst dval dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] ctl",
        f".model ctl d_cosim simulation=\"{root}/build/cosim/lakra_cosim.so\"",
        "* en, ramp_rst and the rest reach the pins through dac_bridge, 0.2 ns edges; EN and RST",
        "* through 2 kohm",
        "Aout [den drdy drst dval dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] "
        "[en_d rdy rst_d val c7 c6 c5 c4 c3 c2 c1 c0] outbridge",
        f".model outbridge dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n",
        "Ren en_d en 2k",
        "Rrst rst_d rst 2k",
        "* the controller holds RST high from reset; its outputs start at 0 in the operating point",
        f".ic v(rst)={vdd}",
    ]
    for n in ["rdy", "val"] + BITS:
        lines.append(f"Cl{n} {n} 0 5f")
    lines += [".end", ""]
    return "\n".join(lines)


def main():
    corner = env_corner()
    root = root_dir()
    with open(os.path.join(root, "rtl", "lakra_ctrl.sv")) as f:
        wake = wake_cycles_rtl(f.read())
    # en rises at the third rising edge after enable (lakra_ctrl's header); ready WAKE_CYCLES later
    t_ready = T_ENABLE + (wake + 4) * 2 * T_HALF
    t_second = t_ready + T_AFTER + T_SETTLE
    tstop = t_second + T_AFTER
    clk = os.path.join(corner["dir"], "clock.txt")
    clock_file(clk, [(0.0, t_ready + T_AFTER), (t_second - 1e-6, tstop)])
    s = Ngspice(deck(corner, root, clk, t_ready, t_second, tstop), corner["dir"], "wakeclk")
    try:
        s.run(["save v(en) v(rdy) v(val) v(rst) v(vref) " + " ".join(f"v({b})" for b in BITS),
                     f"tran 1n {tstop:.12g} 0 2n"])
        half = corner["vdd"] / 2
        t = measure(s, [f"meas tran ten when v(en)={half} rise=1",
                        f"meas tran trdy when v(rdy)={half} rise=1",
                        f"meas tran tv1 when v(val)={half} rise=1",
                        f"meas tran tv2 when v(val)={half} rise=2"],
                    ["ten", "trdy", "tv1", "tv2"])
        if not (t["trdy"] > t["ten"] > T_ENABLE):
            raise BenchError(f"ready at {t['trdy']:.4e} s, en at {t['ten']:.4e} s")
        if not (t["trdy"] < t["tv1"] < t_ready + T_AFTER and t["tv2"] > t_second):
            raise BenchError(f"valid at {t['tv1']:.4e} and {t['tv2']:.4e} s: a conversion "
                             "is missing or out of its window")
        codes = []
        for k in ("tv1", "tv2"):
            lv = measure(s, [f"meas tran l{b} find v({b}) at={t[k] + 5e-9:.12g}" for b in BITS],
                         ["l" + b for b in BITS])
            codes.append(code_from_bits([lv["l" + b] for b in BITS], corner["vdd"]))
    finally:
        s.close()
    print_figures({"wake_code": codes[0], "settled_code": codes[1],
                   "wake_code_diff": codes[0] - codes[1],
                   "wake_ready_us": (t["trdy"] - t["ten"]) * 1e6,
                   "wake_cycles": wake})


if __name__ == "__main__":
    try:
        main()
    except BenchError as exc:
        print(f"wakeclk: {exc}", file=sys.stderr)
        sys.exit(1)
