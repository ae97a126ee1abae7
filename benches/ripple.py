"""ripple bench: mid-scale code shift with 20 mV of 1 MHz VDD ripple through 1 ohm.

The ramp's ripple error is proportional to slope x |sin(pi x 1 MHz x T)| at the crossing
time T, so the bench runs at the corner's TRIMMED code (found at 27 C, 1.8 V as the trim bench
does), where 0.4 V is crossed at 2.56 us; at the untrimmed code a corner's slope moves T and
can hide the error. Then, at the corner's temperature and supply, VIN = 0.4 V: the
comparator's crossing time clean and with the ripple at phases 0, 90, 180, 270 deg (phase at
RST's release). RST is released 40 us after the ripple starts (see SETTLE). With
d(phi) = c + A cos(phi - phi0), prints dcode_lsb = |c| + A in LSB from dt x the measured
slope / 3.125 mV; also the trim code and that slope.
"""
import sys

from lakra_bench import (T_REL, BenchError, open_channel, print_figures, ripple_shift_lsb,
                         NOMINAL_SLOPE)

AMPLITUDE = 0.020   # V, on the source side of the 1 ohm
FREQ = 1e6
# The ripple runs this long before RST's release (a whole number of periods), clean runs too:
# the ripple shifts the mirror's operating point through slow paths (the output units' gate
# filter, ~7 us), so a release 1.5 us after the ripple starts read a third of the steady shift.
SETTLE = 40e-6


def crossing(ch, slope=False):
    """Crossing time after RST's release; with `slope`, also the ramp's slope, whose check
    holds IZ within 5 mV of VHOLD all through the ramp (clean run only: with the ripple on,
    the amplifier's 1 MHz error is the thing measured, and only its mean is checked)."""
    op = ch.transient()
    s = ch.ramp_slope(op["trel"]) if slope else None
    t = ch.measure([f"meas tran tx when v(cmp)={ch.vdd / 2} rise=1 td={op['trel']}"],
                   ["tx"])["tx"]
    return t - op["trel"], s


def main():
    corner, ch = open_channel("ripple", ripple=True)
    try:
        trim, _ = ch.trim()
        trel = T_REL + SETTLE
        ch.set(temp=corner["temp"], vdd=corner["vdd"], code=trim, vin=0.4, rip_a=0, trel=trel)
        t_clean, slope = crossing(ch, slope=True)
        shifts = {}
        for phase in (0, 90, 180, 270):
            ph0 = (phase - 360.0 * FREQ * trel) % 360.0
            ch.set(rip_a=AMPLITUDE, rip_ph=ph0)
            t, _ = crossing(ch)
            shifts[phase] = t - t_clean
            ch.log.append(f"ripple phase={phase} shift={1e9 * shifts[phase]:.3f} ns")
    finally:
        ch.session.close()
    print("\n".join(ch.log), file=sys.stderr)
    print_figures({"dcode_lsb": ripple_shift_lsb(shifts, slope), "trim_code": trim,
                   "slope_vus": slope, "slope_err_pct": 100 * (slope / NOMINAL_SLOPE - 1)})


if __name__ == "__main__":
    try:
        main()
    except BenchError as exc:
        print(f"ripple: {exc}", file=sys.stderr)
        sys.exit(1)
