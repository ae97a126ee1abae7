"""conv bench: trim at 27 C, 1.8 V as the trim bench does, then whole-channel conversions.

The trim code is found on the channel with RST from a PWL source (as the trim bench does;
the controller plays no part in a slope). Then the channel with its controller (lakra_ctrl in
Verilator through d_cosim, 50 MHz) converts 0.2, 0.4 and 0.6 V at the corner's temperature
and supply, and 0 V and 0.78 V for the project's own rows; each conversion's transient ends
0.3 us after the crossing that the trimmed slope predicts, with 10% to spare on the slope (a
conversion that has not ended by then fails the bench, never passes it). Two ngspice
sessions. Prints code_mid (0.4 V), span_codes (code at 0.6 V minus code at 0.2 V), code_zero
(0 V), code_top (0.78 V) and the trim code.

With --mid-span (signoff/crossings.toml, whose rows judge code_mid and span_codes only) it
converts 0.2, 0.4 and 0.6 V alone and prints neither code_zero nor code_top.
"""
import sys

from lakra_bench import (SLOPE_SPARE, T_START_CTRL, BenchError, code_from_bits, open_channel,
                         print_figures, span_and_mid)

VINS = (0.2, 0.4, 0.6, 0.0, 0.78)
VINS_MID_SPAN = (0.2, 0.4, 0.6)
BITS = ["c7", "c6", "c5", "c4", "c3", "c2", "c1", "c0"]
T_RESET = 10 * 20e-9    # s: start's synchronisation and the controller's 8 reset cycles, rounded up
T_TAIL = 0.3e-6         # s: the crossing's synchronisation, the code and valid, and margin


def conversion_stop(vin, slope_vus):
    """End of a conversion's transient (s): RST's release, the predicted crossing of VIN at
    SLOPE_SPARE times the trimmed slope, and a tail."""
    return T_START_CTRL + T_RESET + vin / (SLOPE_SPARE * slope_vus * 1e6) + T_TAIL


def convert(ch, vin, tstop):
    ch.set(vin=vin)
    op = ch.transient(tstop)
    v = ch.measure([f"meas tran tval when v(val)={ch.vdd / 2} rise=1 td={op['trel']}"],
                   ["tval"])
    levels = ch.measure([f"meas tran l{b} find v({b}) at={tstop - 5e-9}" for b in BITS],
                        ["l" + b for b in BITS])
    code = code_from_bits([levels["l" + b] for b in BITS], ch.vdd)
    ch.log.append(f"convert vin={vin} code={code} valid at {v['tval']:.4e} s (stop {tstop:.3e})")
    return code


def main(vins=VINS):
    corner, ch = open_channel("conv_trim")
    try:
        trim, slopes = ch.trim()
    finally:
        ch.session.close()
    log = ch.log
    corner, ch = open_channel("conv", counter=True)
    try:
        ch.set(temp=corner["temp"], vdd=corner["vdd"], code=trim)
        codes = {vin: convert(ch, vin, conversion_stop(vin, slopes[trim])) for vin in vins}
    finally:
        ch.session.close()
    print("\n".join(log + ch.log), file=sys.stderr)
    mid, span = span_and_mid(codes)
    figures = {"code_mid": mid, "span_codes": span, "code_low": codes[0.2],
               "code_high": codes[0.6], "trim_code": trim}
    if 0.0 in codes:
        figures.update(code_zero=codes[0.0], code_top=codes[0.78])
    print_figures(figures)


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["--mid-span"]:
            main(VINS_MID_SPAN)
        elif sys.argv[1:]:
            raise BenchError(f"unknown arguments {sys.argv[1:]}")
        else:
            main()
    except BenchError as exc:
        print(f"conv: {exc}", file=sys.stderr)
        sys.exit(1)
