# gigtick user guide

gigtick reads the skew T = t(CLK2) - t(CLK1) between two 250 MHz clocks. A first-order, 3-bit
sigma-delta loop steers seven delay cells into the CLK1 or the CLK2 path so that, averaged over
a frame, the delays it switches in balance the skew. The conversion logic counts the applied
code Q[7:1] over back-to-back 48-cycle frames and weighs each bit with the calibrated delay of its
cell, so the output word is linear in the cells' real delays rather than their nominal ones.
The delays come from the self-calibration, which times each cell with a rise-delay oscillator
against the 100 MHz reference clock.

The logic (rtl/gigtick_logic.sv) contains the conversion logic in the CLK1 domain
(rtl/gt_conv.sv) and the calibration sequencer in the REFCLK domain with its window counter in
the OSC_DIV domain (rtl/gt_cal.sv). It is synthesisable SystemVerilog.

## Pins of the logic

| pin | direction | meaning |
|---|---|---|
| CLK1 | in | 250 MHz clock, also the conversion clock |
| REFCLK | in | 100 MHz reference clock of the calibration |
| RST_N | in | asynchronous reset, low active; sets the nominal d_k and clears CAL_DONE |
| PD | in | power-down, asynchronous; gates CLK1 and REFCLK and keeps the d_k registers |
| CAL_START | in | a rising edge starts a calibration |
| CAL_DONE | out | high once a calibration has completed and its d_k are in use |
| WORD[23:0] | out | corrected skew word, signed |
| RAW[8:0] | out | raw count of a frame, 0 to 336 |
| VALID | out | high from the first settled frame on |
| FRAME | out | toggles with every new word |
| Q[7:1] | in, from the core | the selects the delay line applies (the flash code, latched while both paths are high), sampled on each CLK1 rise |
| OSC_DIV | in, from the core | the oscillator divided by 16, running only while CALS and OSC_EN are high |
| INT_RST | out, to the core | holds the integrator in reset during the wake sequence and the calibration |
| CALS | out, to the core | calibration mode of the line, the pump and the flash |
| CSEL[7:1], CPATH | out, to the core | the cells placed in path a and the path the oscillator loops through |
| OSC_EN | out, to the core | starts the oscillator |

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
subtract it from later readings. A word leaves 5 cycles after the last sample of its frame,
with VALID high and FRAME toggled.

## Delay registers

| register | width | reset value | meaning |
|---|---|---|---|
| d_k, k = 1..7 | 16 bits | 2464 | calibrated delay of cell k, about 2 tau_k in counts of 38.1 fs |
| CAL_DONE | 1 bit | 0 | the d_k come from a completed calibration |

The reset value 2464 stands for two nominal cells of 47 ps. Only RST_N sets the registers back
to it. PD keeps them, and so does an aborted calibration.

## Calibration

Raise CAL_START for at least two REFCLK cycles while PD is low. A rising edge seen while a
calibration runs is ignored, and a CAL_START that is already high when RST_N or PD is released
does not start one. CAL_DONE falls at once, conversion is held (INT_RST high, VALID low) and
the sequencer steps through sixteen oscillator settings:

| settings | CPATH | CSEL[7:1] | period |
|---|---|---|---|
| 0 to 7 | 0 | thermometer, cells 1..D in path a | Pa(D), D = 0..7 |
| 8 to 15 | 1 | thermometer, cells 1..D in path a | Pb(D), D = 0..7 |

For each setting OSC_EN is taken low, CSEL and CPATH are changed, and OSC_EN is raised again.
The window counter in the OSC_DIV domain counts 2^14 periods of OSC_DIV and reports the end of
each window to the REFCLK domain by a 4-phase handshake. The first window is discarded, because
it starts with the oscillator. Over the second the sequencer counts REFCLK cycles, which gives
the reciprocal count

    R = 16 * 2^14 * P / Tref    (rounded up or down, one count = 38.1 fs of period)

and the delay registers follow from the sixteen counts as

    d_k = [Ra(k) - Ra(k-1)] + [Rb(k-1) - Rb(k)]

The counter is reset asynchronously while OSC_EN is low or PD is high, because OSC_DIV stops
then. A setting takes two windows, about 0.9 ms with periods of 1.7 to 2.0 ns, so a calibration
takes about 15 ms.

A watchdog aborts the calibration when no window ends within 2^17 REFCLK cycles (1.31 ms),
twice the longest window at slow_cold (Pa(7) about 2.46 ns on the schematic). A pass whose d_k
would fall outside 0 to 65535 is aborted too. An abort keeps the old registers and leaves
CAL_DONE low.

After the sixteenth setting the new d_k are copied into the conversion logic with the
DK_REQ/DK_ACK handshake while conversion is still held. The sequencer then releases conversion,
and CAL_DONE rises once CALS has fallen. The wake sequence runs again, so the first word after a
calibration comes from a full frame on the new registers.

## Power-up and wake

After RST_N or PD is released, INT_RST stays high until the 32nd CLK1 rise, two synchroniser
cycles and 30 counted ones. The next 17 samples are dropped while the integrator climbs to its
operating point, so the first frame starts 17 cycles after INT_RST falls. Frames then follow
back to back.

PD gates CLK1 and REFCLK in front of every flip-flop. The clock enables are latched while each
clock is low, so a PD edge never shortens a clock pulse. PD also resets the counters, VALID,
WORD, RAW and FRAME, the analog-facing outputs and the sequencer at once. A calibration under
way is aborted, and the d_k and CAL_DONE are kept.

## Interface between the sequencer and the conversion logic

| signal | from | meaning |
|---|---|---|
| CAL_REQ, CAL_ACK | sequencer, conversion | calibration request (a level) and CALS as applied |
| SEQ_CSEL[7:1], SEQ_CPATH, SEQ_OSC_EN | sequencer | the settings, passed to CSEL, CPATH and OSC_EN only while CALS is high |
| DK_REQ, DK_ACK, DK_IN[111:0] | sequencer, conversion, sequencer | load handshake of the delay registers, DK_IN = {d_7, ..., d_1} |

The settings are synchronised into the CLK1 domain bit by bit, so the sequencer holds CSEL and
CPATH for 8 REFCLK cycles before it raises SEQ_OSC_EN, and keeps SEQ_OSC_EN low for 8 cycles
before it changes them. OSC_EN rises at the earliest one CLK1 cycle after CALS and falls at the
latest one cycle before CALS falls. The shadow copy of the d_k is taken on the synchronised
rising DK_REQ, and a load outside calibration restarts the wake sequence, so no word mixes old
and new registers.

## Verification

The logic bench (tests/test_logic.sv) runs the logic around the core model (model/gt_model.sv
with tests/cases/model/nominal.params) in Icarus, with the full 2^14 window. It checks every
word bit for bit against the codes the model produced and the registers in use, and the reading
against the applied skew within 4 ps. It covers conversion on the nominal registers, a
calibration and the handover to conversion, PD in a frame and in a calibration window, a pass
discarded because a cell of the model shortens path a (d_4 negative), a stopped oscillator
caught by the watchdog, and RST_N. On the pins it checks the sixteen
settings in order, steady settings while OSC_EN is high, two whole windows a setting, VALID low
and INT_RST high under CALS, and no clock edge behind the gates in power-down. The reset test
(tests/test_logic_reset.sv) counts the output bits that are ever unknown once RST_N is
asserted, with Q unknown until after the release. The rtl bench of signoff runs both
(benches/rtl.py, `make rtl`).

| result (`signoff sim signoff/gigtick.toml rtl` and the bench's log, model with nominal parameters, commit 64cac8d) | value |
|---|---|
| failures of the logic bench | 0 |
| unknown outputs after RST_N | 0 |
| d_1..d_7 after calibration (expected 2471.7 from the model's periods) | 2472 2472 2472 2470 2472 2472 2472 |
| first calibration, CAL_START to CAL_DONE | 15.3 ms |
| settled readings after calibration at +100 ps | +100.15 ps |
| settled readings at -150 ps and +150 ps | -149.27 and -151.23 ps, +149.27 and +151.23 ps |
| watchdog abort after the oscillator stopped | 1.21 ms |
| CPU time of the bench | about 130 s |

The transistor benches, what each one applies and what it prints, are described in
benches.md.
