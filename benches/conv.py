"""conv bench: trim at 27 C, 1.8 V as the trim bench does, then whole-channel conversions.

The channel with its controller (lakra_ctrl in Verilator through d_cosim, 50 MHz) converts
0.2, 0.4 and 0.6 V at the corner's temperature and supply, and 0 V and 0.78 V for the
project's own rows. One ngspice session. Prints code_mid (0.4 V), span_codes (code at 0.6 V
minus code at 0.2 V), code_zero (0 V), code_top (0.78 V) and the trim code.
"""
import sys

from lakra_bench import BenchError, code_from_bits, open_channel, print_figures, span_and_mid

VINS = (0.2, 0.4, 0.6, 0.0, 0.78)
BITS = ["c7", "c6", "c5", "c4", "c3", "c2", "c1", "c0"]


def convert(ch, vin, tstop):
    ch.set(vin=vin)
    op = ch.transient(tstop)
    v = ch.measure([f"meas tran tval when v(val)={ch.vdd / 2} rise=1 td={op['trel']}"],
                   ["tval"])
    levels = ch.measure([f"meas tran l{b} find v({b}) at={tstop - 5e-9}" for b in BITS],
                        ["l" + b for b in BITS])
    code = code_from_bits([levels["l" + b] for b in BITS], ch.vdd)
    ch.log.append(f"convert vin={vin} code={code} valid at {v['tval']:.4e} s")
    return code


def main():
    corner, ch = open_channel("conv", counter=True)
    try:
        trim, _ = ch.trim()
        ch.set(temp=corner["temp"], vdd=corner["vdd"], code=trim)
        codes = {vin: convert(ch, vin, 7.5e-6) for vin in VINS}
    finally:
        ch.session.close()
    print("\n".join(ch.log), file=sys.stderr)
    mid, span = span_and_mid(codes)
    print_figures({"code_mid": mid, "span_codes": span, "code_zero": codes[0.0],
                   "code_top": codes[0.78], "code_low": codes[0.2], "code_high": codes[0.6],
                   "trim_code": trim})


if __name__ == "__main__":
    try:
        main()
    except BenchError as exc:
        print(f"conv: {exc}", file=sys.stderr)
        sys.exit(1)
