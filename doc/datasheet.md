# gigtick datasheet

gigtick is a hard macro in IHP SG13G2 that reads the time offset T = t(CLK2) - t(CLK1) between
two 250 MHz clocks. A first-order, 3-bit sigma-delta loop steers seven current-starved delay
cells into the CLK1 or the CLK2 path. A phase detector and charge pump integrate the difference
between the two delayed edges on a MIM capacitor, and a 3-bit flash quantises that voltage into
the thermometer code Q[7:1] that sets the cells for the next cycle. Averaged over a frame of 48
cycles, the delays that the loop switches in balance the skew.

The logic counts how often each cell was switched in and weighs each count with that cell's
measured delay, so the output word follows the cells' real delays rather than their nominal
ones. The delays come from a self-calibration. A rise-delay oscillator loops through the delay
line in sixteen settings, and counters time each setting against your reference clock. The
difference between two settings with and without one cell gives that cell's delay.

Comparator offsets are shaped by the loop and need no calibration. The static offset at zero
skew is not trimmed, so you subtract a zero-skew reading of your own. It reaches about a code
step: -85.24 ps at fast_hot and +97.42 ps at slow_cold (schematic, CI run of bc9f4d2).

## Pins

| pin | direction | meaning |
|---|---|---|
| VDDA, VSSA | supply | analog supply, 1.2 V (1.08 to 1.32 V) |
| VDDD | supply | logic supply, tracks VDDA |
| CLK1, CLK2 | in | the two 250 MHz clocks whose skew is read; CLK1 also clocks the conversion logic |
| REFCLK | in | 100 MHz reference for the calibration |
| RST_N | in | asynchronous reset, low active; loads nominal delays and clears CAL_DONE |
| PD | in | power-down, asynchronous; keeps the delay registers |
| CAL_START | in | a rising edge starts a calibration |
| CAL_DONE | out | high once a calibration has completed and its delays are in use |
| WORD[23:0] | out | corrected skew word, signed |
| RAW[8:0] | out | raw count of the last frame, 0 to 336 |
| VALID | out | high from the first settled frame after reset, wake or calibration |
| FRAME | out | toggles with every new word |

## Registers

The seven delay registers d_1 to d_7 hold twice each cell's delay in counts of
Tref / 2^18 (38.15 fs at 100 MHz). RST_N loads the nominal value 2464 (94 ps) into each. A
calibration writes all seven only after it has timed all sixteen settings, so an aborted
calibration leaves the previous values in place.

## Power-up and wake

Hold RST_N low until VDDA, VDDD and the clocks are stable, then release it. With PD low the
bias starts, and the logic holds the integrator in reset for 32 CLK1 cycles. VALID rises with
the first full frame that starts at least 16 cycles after that, so no word carries the loop's
climb to its operating point.

PD stops the analog blocks at once and gates CLK1, CLK2 and REFCLK inside the macro. The delay
registers keep their values across power-down. After PD falls, the same wake sequence runs.
The loop must settle on its codes within 200 ns.

## Calibration

Start a calibration with a rising edge on CAL_START while PD is low. The sequencer times the
sixteen settings in turn, each over 2^14 prescaled oscillator periods after one discarded
window, which takes about 15 ms (logic bench, model periods of 1.66 to 1.99 ns). It then copies the new delays into the conversion logic while
conversion is held, and raises CAL_DONE. VALID stays low across that handover, and the first
word after it uses the new delays.

A calibration stops without changing the registers when PD rises or when a setting takes
longer than twice the longest window expected at the slow corner. Calibrate again after a
change of supply or temperature, because the delays move by about 0.02 % per kelvin.

## Reading the skew

Each frame of 48 cycles gives

    RAW  = sum_k n_k
    WORD = 2 sum_k d_k n_k - 48 sum_k d_k

where n_k is the number of cycles in which cell k was in the CLK1 path. One count of WORD is
Tref / (2 * 2^18 * 48), so at 100 MHz

    T = WORD * 10 ns / (2 * 2^18 * 48)

Subtract the word that you read at zero skew. A single frame resolves about 2 ps, and the mean
of several frames resolves less.

## Results

Every figure names the run that made it. "Schematic" means the xschem netlists of the five
blocks with gt_osc extracted from its layout. The specification judges the delay sum and the
shares on the extracted delay line, which the benches do not use yet, so those figures are
not counted as met.

| figure | limit | schematic (CI run of bc9f4d2; shares, sums, bias, phase margin as in the runs of ac93c2e, 1d09fba and c3e1254) | extracted | model |
|---|---|---|---|---|
| reading at -150 ps, tt | within 4 ps | -1.65 ps | fails: the drawn line's code steps do not add at 250 MHz | see the agreement rows |
| reading at +150 ps, tt | within 4 ps | +2.96 ps | fails: the drawn line loses an A7 edge and the code sticks at 0 | see the agreement rows |
| reading at -150 ps, every corner | within 6 ps | -7.31 (slow_cold) to +2.10 ps, unmet at slow_cold | fails: the steps do not add at tt, and no edge passes the drawn line at slow_cold | see the agreement rows |
| reading at +150 ps, every corner | within 6 ps | +1.25 to +4.50 ps | fails: the drawn line loses edges at tt and fast_hot and passes none at slow_cold | see the agreement rows |
| zero-skew offset (reported) | | -10.13 ps (tt), -85.24 to +97.42 ps | not run | see the agreement rows |
| sum of the seven delays | 260 to 420 ps | 278.3 to 373.1 ps | gt_dline alone at fast_hot 545.7 ps (gt_dline.toml, ac93c2e) | |
| shares within 1 % | 63 values | 8 outside, worst -1.54 and +1.54 % | not run | |
| active power, tt | at most 1.5 mW | 1.255 mW | fails: above the limit with the drawn line | |
| power-down current, fast_hot | at most 200 nA | 873 nA | not run | |
| wake from PD, slow_cold | at most 200 ns | 174.06 ns | fails: no edge passes the drawn line, so no code settles | |
| bias start | at most 200 ns | 34.96 to 67.05 ns | not run | |
| phase margin | at least 60 deg | 64.08 to 70.39 deg | not run | |
| oscillator lap, Pa(0) | | | 1281 to 3271 ps (gt_osc.toml, ac93c2e) | |
| INL after calibration, tt nominal | at most 1.5 ps | | | 0.82 ps (model bench, signoff sim on f8e1c8c; 1.46 ps on the old pump, 91ef324) |
| INL of the raw count, tt nominal | reported | | | 0.74 ps (same run) |
| reversals over -200 to +200 ps, tt nominal | none | | | 1, at +146 ps (same run) |
| model minus transistors at -150, 0, +150 ps, tt | within 3 ps | | | +14.09, +10.61, +8.13 ps (tdc bench in the CI run of bc9f4d2; model from the same run's block runs) |
| model minus transistors at -150, 0, +150 ps, every corner | within 3 ps | | | +8.58 .. +24.45, +7.89 .. +16.14, +6.68 .. +8.94 ps (same run) |
| noise of one frame's reading, tt, rms | | estimate from .noise: 0.44 ps (`make noise` on fd9a48c) | not run | |

The INL rows come from a design run at tt alone, because one sample of the model bench costs
about 33 CPU-minutes. The agreement rows come from CI, where the tdc bench runs the model from
its own block runs at each corner; on the pump of f8e1c8c they miss at all three skews at tt
(+14.09, +10.61, +8.13 ps) and at the other corners too (signoff/pending).

![INL against skew, tt nominal, model](inl.png)

The INL plot comes from the model bench on f8e1c8c at tt, nominal (`signoff sim
sweeps/gigtick_model.toml model --corner tt --samples 0`, then `make inl-plot`): the model
with parameters from that run's block runs on the schematics, with gt_osc extracted, against
the best straight line. It reads 0.82 ps after calibration and 0.74 ps on the raw count. From
f8e1c8c the pump moves VINT through its sink alone for every residue the loop uses (B7 reaches
the phase detector through a fixed offset delay, and a DC bleed into the integrator returns
the offset's charge), so the two signs of the residue share one gain to 2.3 % at tt. Before
it, with UP and DN on the two current sources, the 7.1 % mismatch bent the reading inside
every code step by (r - 1) / (2 (r + 1)) of the step (r the ratio of the gains, code points
about 94 ps apart), which calibration does not see: 1.46 ps on 91ef324. The one reversal left,
at +146 ps, where the reading steps back by 0.38 ps, lies at a code point, where the level
dependence of the pump's zero-skew charge acts as a leak on the integrator. The model's
agreement with the transistors on this pump is worse than on the old one: at tt it reads 8 to
14 ps above them at all three skews of the tdc bench (signoff/pending).

## Noise

ngspice has no periodic noise analysis, so the loop's noise is an estimate from .noise runs at
the operating points that each block holds while it matters, at tt on the schematics (`make
noise` on fd9a48c, with the model parameters of the model bench's run of b7afc71; doc/benches.md
gives the method). One frame's reading carries 0.44 ps rms, almost all of it the pump's: its
current noise, let through for the PFD's reset plus one code step (266 ps) in each of the 48
cycles, gives 0.42 ps. The OTA's noise at VINT (0.06 ps) and the comparators' (0.05 ps; 0.57 mV
at the worst comparator's input) are shaped by the loop, and the delay line's edge jitter (0.56
and 0.52 ps rms a cycle in paths a and b) averages over the frame (0.11 ps). Noise slower than
1 kHz is not in the estimate. The pump's part includes flicker noise, which does not average
as white noise does, so the mean of n frames improves on one frame by less than the square root
of n. The other corners were not run. The estimate is of the pump before f8e1c8c; the present
pump's sink runs about an offset delay longer each cycle and its bleed adds a DC current into
the integrator, and neither is in the estimate.

The logic's own figures come from its Icarus bench and the flow:

| figure | limit | result |
|---|---|---|
| failed checks of the logic bench (calibration, handover, PD, watchdog, RST_N) | none | 0 (signoff sim of rtl on ba42488) |
| outputs unknown after reset | none | 0 (same run) |
| setup slack, slow corner, 5 % derate, routed | at least 0 | -1.410 ns (signoff sim of flow on 73875c2, and again on 3de3f5e) |
| hold slack, slow corner | at least 0 | +0.174 ns |
| setup and hold slack, fast corner | at least 0 | +0.135 and +0.059 ns |
| routing violations | none | 0 |

The shares, the reading at -150 ps at slow_cold, the pump's UP/DN match, the power-down current,
the model's agreement at all three skews, and the logic's setup slack at the slow corner are not met yet. The setup miss is a chain of
33 minimum buffers that the flow's timing repair grew on a path of 0.97 ns of gates
(doc/runs.md, logic timing). The list of open items in signoff/pending gives each with its
reason.

![Share errors of the seven cells](shares.png)

![Wake from power-down](wake.png)

## Area

| part | area | source |
|---|---|---|
| gt_osc, drawn | 2470 um2 | signoff run of gt_osc.toml, ac93c2e |
| gt_dline, drawn in one row | 29278 um2 | signoff run of gt_dline.toml, ac93c2e |
| logic, placed and routed core | 193843 um2 (cells 95394 um2) | signoff sim of flow on 73875c2 |

In power-down the logic on VDDD leaks about 1.1 uA at 1.2 V and 25 C and 5.6 uA at 1.08 V and
125 C. These are estimates from the kit's Liberty in the same run and are not part of the VDDA power-down row.

## Layout

gt_osc and gt_dline are drawn in Magic and pass DRC and LVS. The drawn gt_dline puts about
20 fF of wire on every path node and is being redrawn in facing rows. With the drawn line in
the core, the loop loses edges at tt and passes none at slow_cold, so the converter fails its
skew, power and wake rows.

![gt_osc layout](gt_osc_layout.png)

![gt_dline layout](gt_dline_layout.png)
