# trim_range and trim_step in slope terms: attempts

Rows: trimdac.range_pct at least 25 % and trimdac.step_max_pct at most 0.8 %, every corner: the
ramp's slope s(k) at the 64 trim codes, (s63 - s0) / (s63 + s0), and each step between
neighbouring codes as a share of (s0 + s63) / 2 (the specification's "+-25% in steps under
0.8%"). Status: **met** by the third change (below), at tt / ss_cold / ff_hot and in full
scans at each corner. The window is narrow whatever the circuit: with 94 base units the mirror
ratio alone gives a range of 25.10 % and steps of 0.797 %, so a 25 % range with every step
under 0.8 % leaves about 0.4 fF of C(RAMP) that may change between neighbouring codes.

The runs: RS, the ramp deck of `signoff sim signoff/lakra.toml ramp --corner tt` run by hand
at every code (2026-12-25, output stage extracted); the trimdac bench, `signoff sim
signoff/lakra.toml trimdac --corner C`, in the form of each commit named; the trimscan bench,
`make trimscan TRIMSCAN_CORNER=C` (all 64 codes measured); all on the whole channel with the
four drawn leaves extracted and the core's TIA and bias leaves as schematics.

## The fault

The trim groups' cascodes ended on a node G_b that a pair of pfet_01v8_lvt switches steered to
RAMP or to VSS. As RAMP rose, the switch to RAMP left saturation and G_b, with its wiring
(13 to 109 fF), joined RAMP: C(RAMP) grew with the code, unevenly at the carries. The trimdac
bench read I(RAMP) with RAMP held at 0.4 V, where C(RAMP) never enters, so its rows passed
(25.10 %, 0.797 %) while the slope missed.

## Attempts

1. **Shields and thin group lines** (the drawn output stage's second pass, commit 9ec9538): a
   VSS track beside RAMP's in every column, a VSS line between G5's and RAMP's in the bus band,
   the groups' lines at minimum width. RS at tt: step 31 to 32 from 1.05 to 0.86 % of the
   centre slope, range from 25.08 to 24.96 %. Not enough: the node itself still joined RAMP.
   The trimdac bench, read on slopes (commit 2992df1): range 24.91 / 25.03 / 24.63 %, largest
   step 0.909 / 0.824 / 1.058 % at tt / ss_cold / ff_hot; trimscan at tt (2026-12-25, the
   bench's form just before 2992df1, whose slope measurement was the same and whose currents came
   from a DC staircase; output stage extracted): 24.963 % and 0.861 %.
2. **Steering at the cascodes' sources, one dump switch a group** (commit 694fc5c): every trim
   unit's cascode ends on RAMP; a group's source nodes are joined on S_b, which an nfet_01v8
   (0.42 / 1) pulls to VSS when the group's bit is low, so that its cascodes turn off. A fault
   hunt before it was built (docs/review.md, H1 to H5) turned the planned pfet dump switch into
   an nfet (a pfet held off by only 0.3 V leaks up to 1.3 nA at 85 C) and set the layout's
   bound on S_b's coupling to RAMP. trimdac (commit 694fc5c, superposition over single bits):
   range 25.078 / 25.079 / 25.076 %, largest step 0.7995 / 0.7991 / 0.8004 % at tt / ss_cold /
   ff_hot, code 63 against its superposition -0.005 / -0.004 / -0.005 %; ff_hot read as a miss.
   trimscan at tt (the same bench and output stage, 2026-12-25): 25.080 % and 0.7977 %: the
   bench, not the circuit, was 0.0018 points off.
3. **The bench's superposition given a term for each pair of neighbouring bits** (commit
   c0ed8c6; no circuit change). Each group's source node follows RAMP by about 1/(g_m r_o) of
   its cascodes and loads it by about a hundredth of its capacitance; neighbouring groups'
   tracks couple, which loads nothing while both are on (groups 4 and 5 together 0.5 fF less
   than apart). trimdac: range 25.080 / 25.081 / 25.079 %, largest step 0.7980 / 0.7979 /
   0.7988 % at tt / ss_cold / ff_hot, code 63 against its superposition -0.0006 / -0.0005 /
   -0.0005 %. trimscan at tt / ss_cold / ff_hot (all 64 codes measured): range 25.080 / 25.081
   / 25.079 %, largest step 0.7977 / 0.7976 / 0.7985 %. CI10: the rows met at every corner.
   **Met.**