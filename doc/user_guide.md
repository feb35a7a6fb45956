# gigtick user guide

gigtick reads the skew T = t(CLK2) - t(CLK1) between two 250 MHz clocks. A first-order, 3-bit
sigma-delta loop steers seven delay cells into the CLK1 or the CLK2 path so that, averaged over
a frame, the delays it switches in balance the skew. The conversion logic counts the applied
code Q[7:1] over back-to-back 48-cycle frames and weighs each bit with the calibrated delay of its
cell, so the output word is linear in the cells' real delays rather than their nominal ones.
The delays come from the self-calibration, which times each cell with a rise-delay oscillator
against the 100 MHz reference clock.

This guide covers the conversion logic (rtl/gt_conv.sv) as it stands. The calibration sequencer
in the REFCLK domain is not built yet, and its pins are listed here as gt_conv sees them.

## Pins of the conversion logic

| pin | direction | meaning |
|---|---|---|
| CLK1 | in | 250 MHz clock, also the conversion clock |
| RST_N | in | asynchronous reset, low active; sets the nominal d_k |
| PD | in | power-down, asynchronous; keeps the d_k registers |
| Q[7:1] | in | the selects the delay line applies (the flash code, latched while both paths are high), sampled on each CLK1 rise |
| INT_RST | out | holds the integrator in reset during the wake sequence |
| CALS, CSEL[7:1], CPATH, OSC_EN | out | calibration controls into the analog core |
| WORD[23:0] | out | corrected skew word, signed |
| RAW[8:0] | out | raw count of a frame, 0 to 336 |
| VALID | out | high from the first settled frame on |
| FRAME | out | toggles with every new word |
| CAL_REQ, CAL_ACK | in, out | calibration request and its acknowledge (CALS as applied) |
| SEQ_CSEL[7:1], SEQ_CPATH, SEQ_OSC_EN | in | the sequencer's settings |
| DK_REQ, DK_ACK, DK_IN[111:0] | in, out, in | load handshake of the delay registers |

The outputs into the analog core change on the falling edge of CLK1, in the middle of the high
phase of both delay paths.

## Reading the word

A frame of 48 cycles gives

    RAW  = sum_k n_k
    WORD = 2 sum_k d_k n_k - 48 sum_k d_k

where n_k is the number of cycles in which bit k was set. One count of d_k is
Tref / (16 * 2^14) = 0.038 ps of oscillator period (Tref = 10 ns), and d_k is about twice the
delay of cell k, so

    T = WORD * Tref / (2 * 16 * 2^14 * 48) = WORD * 3.974e-4 ps

The static offset of the loop is not trimmed. You should read a word at zero skew once and
subtract it from later readings. A word leaves 3 cycles after the last sample of its frame,
with VALID high and FRAME toggled.

## Delay registers

| register | width | reset value | meaning |
|---|---|---|---|
| d_k, k = 1..7 | 16 bits | 2464 | calibrated delay of cell k, about 2 tau_k in counts of 38.1 fs |

DK_IN holds {d_7, ..., d_1}. To load it, hold DK_IN steady, raise DK_REQ, wait for DK_ACK,
lower DK_REQ and wait for DK_ACK to fall. The shadow copy in the CLK1 domain is taken on the
synchronised rising DK_REQ. A load outside calibration restarts the wake sequence, so no word
mixes old and new registers. Only RST_N sets the registers back to 2464. PD keeps them.

## Power-up and wake

After RST_N or PD is released, INT_RST stays high until the 32nd CLK1 rise, two synchroniser
cycles and 30 counted ones. The next 17 samples are dropped while the integrator climbs to its
operating point, so the first frame starts 17 cycles after INT_RST falls. Frames then follow
back to back. PD resets the counters, VALID, WORD, RAW and FRAME at once.

## Calibration interface

CAL_REQ is a level, high for the whole calibration. CALS follows its synchronised value on a
falling CLK1 edge, and conversion is held (INT_RST high, VALID low) while CAL_REQ or CALS is
high. The sequencer's settings are synchronised and passed to CSEL, CPATH and OSC_EN only while
CALS is high. The sequencer must keep them steady for at least 3 CLK1 cycles before it raises
SEQ_OSC_EN. OSC_EN rises at the earliest one cycle after CALS and falls at the latest one cycle
before CALS falls. Without a calibration CALS, CSEL, CPATH and OSC_EN are low. On exit the wake
sequence runs again.
