"""ripple bench: mid-scale code shift with 20 mV of 1 MHz VDD ripple through 1 ohm.

The ramp's ripple error is proportional to slope x |sin(pi x 1 MHz x T)| at the crossing
time T, so the bench runs at the corner's TRIMMED code (found at 27 C, 1.8 V as the trim bench
does), where 0.4 V is crossed at 2.56 us; at the untrimmed code a corner's slope moves T and
can hide the error. Then, at the corner's temperature and supply, VIN = 0.4 V: the
comparator's crossing time clean and with the ripple at phases 0, 90, 180, 270 deg (phase at
RST's release). One transient a case: RST is released four times, CYCLE = 5.25 ripple periods
apart, so each release comes 90 deg later in the ripple's phase; the ramp runs for RAMP_TIME
(past 0.6 V, for the clean run's slope) and RST shorts C_R again until the next release.
Under ripple the first release comes SETTLE after the ripple starts; the clean run has the
same sequence from T_REL. With d(phi) = c + A cos(phi - phi0), prints dcode_lsb = |c| + A in
LSB from dt x the measured slope / 3.125 mV; also the trim code and that slope.
"""
import sys

from lakra_bench import (NOMINAL_SLOPE, T_REL, BenchError, open_channel, print_figures,
                         ripple_shift_lsb)

AMPLITUDE = 0.020   # V, on the source side of the 1 ohm
FREQ = 1e6
PHASES = (0, 90, 180, 270)
CYCLE = 5.25 / FREQ     # s between releases: 5 periods and a quarter, so +90 deg each
RAMP_TIME = 4.85e-6     # s: RST low; RAMP passes 0.6 V by 4.3 us at 3% below 0.15625 V/us
CROSS_MAX = 3.5e-6      # s: the 0.4 V crossing, 2.56 us at the nominal slope, comes before this
# The ripple runs this long before the first release (a whole number of periods): it shifts
# the mirror's operating point through slow paths (the output units' gate filter, ~7 us), so a
# release 1.5 us after the ripple starts read a third of the steady shift.
SETTLE = 40e-6


def crossings(ch, trel, slope=False):
    """Crossing time after each of the four releases, from RST's first release at trel; with
    `slope`, also the first ramp's slope, whose check holds IZ within 5 mV of VHOLD through
    that ramp (clean run only: with the ripple on, the amplifier's 1 MHz error is the thing
    measured, and only its mean is checked)."""
    ch.set(trel=trel, tlow=RAMP_TIME, tper=CYCLE)
    op = ch.transient(trel + (len(PHASES) - 1) * CYCLE + CROSS_MAX)
    s = ch.ramp_slope(op["trel"]) if slope else None
    rel = [op["trel"] + k * CYCLE for k in range(len(PHASES))]
    t = ch.measure([f"meas tran tx{k} when v(cmp)={ch.vdd / 2} rise=1 td={r}"
                    for k, r in enumerate(rel)], [f"tx{k}" for k in range(len(PHASES))])
    out = []
    for k, r in enumerate(rel):
        dt = t[f"tx{k}"] - r
        if not 0 < dt < CROSS_MAX:
            raise BenchError(f"release {k}: crossing {dt!r} s after it")
        out.append(dt)
    return out, s


def main():
    corner, ch = open_channel("ripple", ripple=True)
    try:
        trim, _ = ch.trim()
        ch.set(temp=corner["temp"], vdd=corner["vdd"], code=trim, vin=0.4, rip_a=0)
        clean, slope = crossings(ch, T_REL, slope=True)
        trel = T_REL + SETTLE
        ch.set(rip_a=AMPLITUDE, rip_ph=(-360.0 * FREQ * trel) % 360.0)
        rippled, _ = crossings(ch, trel)
        shifts = {}
        for k, phase in enumerate(PHASES):
            shifts[phase] = rippled[k] - clean[k]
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
