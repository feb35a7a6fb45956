Design review cases
===================

Cases raised against the plan by a second reading of the plan and the specification, each in
brief, with what the project did about it. Where a case held for the plan, the rule it adds is
stated here and in the block or bench that carries it.

1. PFD never reset at wake-up
-----------------------------

*Held for the plan.* Only CALS reset the PFD, so after PD (or a supply ramp) it could wake with
DN set between a B7 edge and its A7 edge. At +100 ps skew, with INT_RST holding the code at 3 or
4, each A7 edge then clears DN and the next B7 sets it again: after INT_RST the loop pairs each B7
with the following A7, runs to code 0 and stays there, and RAW reads 0 with VALID high.

Rule: gt_pfdcp holds the PFD in reset while PD, CALS or INT_RST is high, and releases the reset
only while A7 and B7 are both high, so the first edges it pairs after release are the next
rising edges of both paths. Shown by the block bench benches/blocks/pfdcp_wake.sp (DN latch
started set, INT_RST released between the A7 and B7 edges, +100 ps): UP - DN reads 99.5 ps in
the first cycle after release (tt, schematic). The case is kept as the project's own row,
pfd_wake_pairing in signoff/gigtick.toml (first UP - DN within 90..110 ps at every corner), which
runs that block bench under signoff; and the whole-core wake bench starts from PD release, not
from a settled state, so it exercises the same path.

2. Power-down reset the working copy of the calibration
-------------------------------------------------------

*Held for the plan.* Read literally, PD reset the conversion (CLK1) domain, which holds the
shadow copy of d_k that WORD uses; the shadow is only loaded at the end of a calibration, so
after PD the words would use nominal delays with VALID high.

Rule: PD resets neither the d_k registers nor their CLK1 shadow; only RST_N does
(rtl/gt_conv.sv). Shown by tests/test_conv.sv (Icarus, run by pytest): unequal d_k loaded by the
handshake are still used for WORD after a PD pulse. The full rtl bench around the model is not
built yet and stands in signoff/pending.

3. The wake row accepted a code that does not depend on the skew
----------------------------------------------------------------

*Held for the plan.* The first code after INT_RST release, latched from VREF alone, was counted
as valid, so a charge pump or delay line that never starts would pass the wake row.

Rule: the wake bench (benches/wake.py, gtmeas/wake.py) runs the whole core at +150 and -150 ps
from PD release, and times the first code, sampled by the logic with INT_RST low, from which 16
codes in a row stay on the two levels that a settled loop takes at that skew. The levels come
from the direct delays of a calibration run at the same corner (c and c + 1 with
Delta(c) < T < Delta(c + 1)); wake_ns is the later of the two runs. A run that never settles
prints its run length after release, a lower bound, which fails the row.
