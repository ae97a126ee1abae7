# ripple_mid: attempts

Row: ripple.dcode_lsb at most 1 LSB (20 mV of 1 MHz on VDD through 1 ohm, VIN = 0.4 V, the
corner's trimmed code), every corner. Status: **met** by the fifth change (last section):
0.076 / 0.153 / 0.064 LSB at tt / ss_cold / ff_hot on the schematic with the core of that
time; 0.129 / 0.080 / 0.066 LSB with the re-centred core, its array extracted
(`signoff run signoff/lakra.toml`, 2026-12-24, commit aaa5610). Before it, on the present bench
(schematic; `signoff sim signoff/lakra.toml ripple --corner C`, 2026-12-24, netlists of
commit 1bf9322): 1.66 LSB at tt, 2.55 LSB at ss_cold, 1.51 LSB at ff_hot.

## What the error is

The four phases' crossing shifts at ss_cold are 45.1, 49.3, 50.6 and 46.8 ns: almost all of
it is a mean shift (c = 48 ns), not the phase-dependent part (A = 2.5 ns). Operating points
averaged over one period, 30 us into the ripple, with and without it (ss_cold, code 56):
VREF 0.875397 V both; IZ - VHOLD -0.64 mV both; VG 0.631797 -> 0.632946 V (+1.15 mV); the
filtered gate line VGF follows (+1.12 mV). The mirror's input units (gate VG) see nearly the
whole 20 mV of ripple on their V_SG, because the amplifier holds VG against VSS at 1 MHz; a
device at gm/Id ~ 12 under a 20 mV sine carries ~1.4% more mean current. The loop restores
the input units' mean current by raising VG 1.15 mV, and that DC shift reaches the output
units (whose gates are filtered and carry no ripple), so the ramp runs ~1.4% slow.

## Attempts

1. **First cut, no filter.** Bench then released RST 1.5 us into the ripple. 3.6 LSB at tt
   (shifts -21, +72, +14, -66 ns): the output units carried the ripple itself.
2. **Output units' gates through a low-pass to VDD (VGF, ~23 kHz).** On the 1.5 us bench:
   0.73 LSB tt, 0.78 ss_cold, 0.76 ff_hot, later 0.86 / 1.16 / 0.91 with the larger amplifier.
   That bench read the ripple before its slow paths settled (the VGF filter, ~7 us): the
   shift at ss_cold was 17.9 ns with release at 1.5 us, 47.6 ns at 20.5 us, 50.8 ns at 40.5 us
   and 51.1 ns at 60.5 us. The bench now releases RST 40 us into the ripple; it reads
   2.55 LSB at ss_cold.
3. **Longer source devices (L 10 um instead of 5: gm/Id ~12.5 -> ~9.7) to cut the
   rectification.** 2.74 LSB at ss_cold on the 40 us bench, and the amplifier's margin fell to
   43.5 / 44.4 / 45.2 deg (tt / ss_cold / ff_hot; row pm_amp at least 45) from the larger gate
   load on VG. Rejected.
4. **A capacitor from VG to VDD (one or two MIM tiles), so that VG follows VDD at 1 MHz.**
   Swept against the compensation (CC 2..4, CI 6..10, RZ 6..8): phase margin 21..50 deg at
   tt and 29..42 deg at ff_hot. Rejected before a ripple run.

## What would meet it (not built)

The input units must see no ripple either: an amplifier whose output stage holds VG against
VDD above its crossover (a VDD-referenced output stage and compensation), or a loop fast
enough to follow 1 MHz, or the input and output units given one common ripple-free gate
drive with the loop compensated around the filter's pole. Each is a redesign of the
amplifier and its loop.

## Fifth change: the amplifier's output referred to VDD (met)

The amplifier's second stage now sinks its current out of a PMOS diode on VDD, so VG is a V_SG
referred to VDD and follows VDD at 1 MHz; its compensation sits at VSS-referred nodes inside
the amplifier only (RC and CC from N1 to VSS, CI at IZ), and its reference input VHOLD is
low-passed (about 90 kHz), so the loop no longer copies the core's ripple on VHOLD onto IZ
(spice/lakra_amp.spice, header). The output units keep their gate filter VGF. With VDD driven
(loopamp, ac, loop closed) the input units' V_SG carries -25..-37 dB of the supply at 1 MHz at
the three corners and the four crossings, the output units' -36..-38 dB. Ripple bench
(`signoff sim signoff/lakra.toml ripple --corner tt,ss_cold,ff_hot`, schematic): 0.076 /
0.153 / 0.064 LSB at tt / ss_cold / ff_hot (trim codes 37 / 56 / 17), against at most 1.
