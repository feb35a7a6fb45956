# Design runs of the whole converter

Whole-core runs of the tdc bench (`signoff sim signoff/gigtick.toml tdc --corner CORNER`), on the
schematics, one run each, as recorded while designing. The figures are signoff's reading of the
bench's output. Each attempt names the state of the blocks it ran.

| attempt | corner | blocks | registers d1..d7 | err_m150_ps | err_p150_ps | offset_ps | power_mw |
|---|---|---|---|---|---|---|---|
| 1 | tt | first cuts: TG-mux delay line, class-A integrator OTA, first flash; cal run fed by an ideal 20 uA source | 2717 3004 3000 3012 3006 3001 3047 | -8.13 | +3.93 | 9.85 | 1.199 |
| 2 | tt | as 1, with the two-stage integrator OTA, the faster PFD and the reworked flash; cal run fed by gt_bias | 2711 3005 2994 3010 3002 3001 3041 | -7.1 (first frame; the run was stopped before the zero-skew frames were all in, so the offset is one frame's) | -4.3 (same) | -6.3 (one frame) | not read |
| 3 | tt | one starved pair per path (gt_dline), faster PFD and later CKC, hysteresis-free flash; KLU | 2367 2461 2460 2441 2459 2452 2463 | -4.09 | +3.95 | 0.31 | 1.111 |
| 4 | tt, slow_cold, fast_hot | stage 0 and separate falling-edge bias lines in gt_dline; gt_bias and gt_flash PD fixes; core decks started from zero with a supply ramp (whole `signoff run`, 22 min on 8 cores) | tt: 2627 2578 2567 2564 2589 2565 2584 | tt -1.56; worst over corners -2.41 (fast_hot) | tt +1.02; worst +1.79 (fast_hot) | tt 1.20; -18.1 .. +25.8 over corners | 1.149 |
| 5 | tt, slow_cold, fast_hot | as 4, with PD fixes: mirror footers in gt_pfdcp, no floating node in gt_dline and gt_flash (whole `signoff run`, 24 min) | tt: as 4 within a few counts | tt -1.16; worst -2.31 | tt -2.46; slow_cold +11.28 | tt 2.78; -18.3 .. +20.6 | 1.154 |
| 6 | tt, slow_cold, fast_hot | as 5 with Cint 150 fF (whole `signoff run`, 21 min); reverted | | tt -0.59; slow_cold -8.40 | tt +0.18; slow_cold +15.47 | tt 2.24 | 1.152 |

Attempt 3, read further: at -150 ps the loop's mean code is 1.875 (RAW 90), as the direct delays
predict (1.87); the reading -153.8 ps uses registers whose steps for cells 2..7 are about 1 %
larger than the direct steps of the same corner (sum of the oscillator-derived steps 652.4 ps,
of the direct steps 647.6 ps), which accounts for about -1.6 ps; the rest is the frame's residue
(at most one code step over 48 cycles, about 1.9 ps).
Direct code steps with CLK2 at 0, +150 and -150 ps (design runs of the direct part of the cal
deck) were equal within 0.1 ps (sums 323.78, 323.88, 323.85 ps), and a code toggling every cycle
gave the same step as a static one within 0.4 %: the delay line itself is linear in skew.

Attempt 5 is the state of this commit (README results). Attempt 6 lowered the loop gain against
a ring seen at slow_cold; it helped at tt, hurt at slow_cold and cost the integrator's phase
margin at fast_hot (59.75 deg), so it was reverted. The slow_cold errors come from the pump's
UP/DN mismatch at that corner (docs/failures.md).
