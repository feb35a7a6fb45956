# gigtick

gigtick is a lane-skew monitor for a parallel optical-link transceiver, an analog and
mixed-signal hard macro in IHP SG13G2 (sg13_lv MOS, rppd resistors, cap_cmim capacitors). It
reads T = t(CLK2) - t(CLK1) between two 250 MHz clocks with a first-order, 3-bit sigma-delta
time-to-digital converter. Its one technique is self-calibration of the seven feedback delays:
a rise-delay oscillator times each delay cell, counters against a 100 MHz reference clock turn
the periods into per-cell delays, and the logic uses them to correct its output word.

```
 CLK1 ─┐      gt_dline (7 stages)         gt_pfdcp                     gt_flash
 CLK2 ─┤ in  ┌───────────────────┐ A7 ┌───────────────────┐ VINT ┌───────────────┐
       ├────►│ rx+stretch, mux   ├───►│ PFD ─► CP ─► OTA  ├─────►│ 7 StrongARM   │ Q[7:1]
       │     │ stage: cell k in  │ B7 │ Miller integrator │ CKC  │ + SR latch    ├──┐
       │     │ path a or b, both ├───►│ on cap_cmim, code ├─────►│ rppd ladder   │  │
       │     │ paths regenerated │CK1 │ injection Cint/30 │ VREF └───────────────┘  │
       │     │ select latches    ├───►│ per select into VG│◄── SEL[7:1]             │
       │     └──▲──────────▲─────┘    └───────────────────┘                         │
       │        │          │   SEL[k] = CALS ? CSEL[k] : Q[k], latched while A7, B7 high ◄┘
       │  OSC_IN│   A7/B7  │
       │     ┌──┴───────┐◄─┘                                  ┌──────────────────────┐
       │     │ gt_osc   │ OSC_DIV (÷16) ─────────────────────►│ logic (SystemVerilog) │─► WORD, RAW,
       │     │ buf,inv, │                                     │ conv: CLK1 domain     │   VALID, FRAME,
       │     │ AND,TSPC │   gt_bias: beta multiplier + V/R    │ cal : REFCLK domain   │   CAL_DONE
       │     └──────────┘   IB_DL IB_CP ∝ VDDA/R; IB_OTA      │ win : OSC_DIV domain  │
       └───────────────────────────────────── PD ────────────►└──────────────────────┘
```

## Commands

Two commands do all the set-up on a fresh machine with the kit's tools (ngspice, xschem,
Icarus, signoff):

    make signoff    # the main job: netlist the schematics, build the logic, run `signoff run`
                    # on each configuration in signoff/
    make test       # the tests: makes a Python venv with pytest, runs tests/ (measurement code,
                    # logic bench in Icarus)

`signoff` is a tool this project needs: the machine's tested sign-off command (`signoff help`).
Its last line is the verdict, and **only SIGNOFF PASS is signed off**; SIGNOFF OPEN means that
everything that failed is on the pending list, signoff/pending, which CI prints. CI (.ci/run)
runs `make test`, then `make signoff`, then prints signoff/pending.

Longer runs are make targets outside CI, whose results are recorded in doc/runs.md:
`make model-run` runs the model bench (block runs at a corner, then the model's linearity
sweep) from sweeps/gigtick_model.toml, `make agree-run` compares the model with a fixed
parameter file against a tdc run's frames (the tdc bench itself compares the model from its own
block runs), `make noise` makes the loop's noise estimate from .noise runs at tt (about 10
CPU-minutes), and `make plots` and `make inl-plot` draw the datasheet's plots from a sign-off
run and a model bench run (matplotlib in the venv).

`make crossings` is run by hand, outside CI, before the corners count as closed. It runs each
block's shortest bench at the five corner crossings (ss_hot, ff_cold_lowv, ff_hot_lowv,
tt_passlow, tt_passhigh) through tools/gtsim, two ngspice runs at a time, and writes every
figure, judged against the block's own budget, to build/crossings/results.txt. It takes about
33 minutes and 66 CPU-minutes, and exits non-zero while any line fails. The last results are in
doc/runs.md.

## Results

The figures below come from the whole `.ci/run` of commit a783648 on a fresh clone with an
empty HOME on 8 cores (`signoff run` of signoff/gigtick.toml), the second run on the pump of
design review S1 (f8e1c8c); every figure equals that of the run of bc9f4d2, which stopped on
skew_m150 before it was listed. gt_osc is simulated from its extracted layout (capacitance
only) in every bench, and the other blocks run on their schematics. The whole-core runs start
from the operating point, the logic drives the core through 200 ohm, and each cal setting runs
from its own operating point (doc/runs.md). Verdicts of that run: gigtick SIGNOFF OPEN (every
failure on the pending list, both planted faults caught), gt_dline SIGNOFF OPEN, gt_osc SIGNOFF
PASS. Later commits change records only. Rows outside CI name their own runs.

The specification judges share1..7 and delay_sum on the extracted delay line, but
signoff/gigtick.toml still simulates gt_dline on its schematic (see Drawn blocks). Those rows
therefore stand on the schematic view only, and delay_sum is not counted as met until the
drawn line is used in the gigtick benches (pending row layout_dline). Each skew row is read
from one 48-cycle frame, where one RAW count is about 2 ps, and a frame one count away from the
one read at -150 ps and tt in the CI run of e32df43 would give -5.17 ps (design review S4, pending row skew_frames).

| row | limit | figure | corners | from | state |
|---|---|---|---|---|---|
| skew_m150_tt: reading - applied at -150 ps, tt | +-4 ps | -1.65 ps | tt | schematic, gt_osc extracted | met on the schematic line, fails with the drawn gt_dline (layout_dline) |
| skew_p150_tt: reading - applied at +150 ps, tt | +-4 ps | +2.96 ps | tt | schematic, gt_osc extracted | met on the schematic line, fails with the drawn gt_dline (layout_dline) |
| skew_m150: at -150 ps, every corner | +-6 ps | -7.31 (slow_cold) .. +2.10 ps | all three | schematic, gt_osc extracted | unmet at slow_cold on the schematic line (pending), fails with the drawn gt_dline (layout_dline) |
| skew_p150: at +150 ps, every corner | +-6 ps | +1.25 .. +4.50 ps (slow_cold) | all three | schematic, gt_osc extracted | met on the schematic line, fails with the drawn gt_dline (layout_dline) |
| offset: zero-skew reading (reported) | none | -10.13 ps at tt; -85.24 .. +97.42 ps | all three | schematic, gt_osc extracted | reported |
| code_span_m150, code_span_zero, code_span_p150 (project rows): codes of a frame | at most 1 | 1 in every frame | all three | schematic, gt_osc extracted | met |
| power: VDDA power converting | <= 1.5 mW | 1.255 mW | tt | schematic, gt_osc extracted | met on the schematic line, fails with the drawn gt_dline (layout_dline) |
| share1..7: oscillator share / direct share - 1 | +-1 % | -1.54 .. +1.54 %, 8 of 63 outside (resolved to 0.2 point) | all three, 3 mismatch samples | gt_dline schematic (judged extracted), gt_osc extracted | unmet, pending |
| delay_sum: sum of the seven delays | 260..420 ps | 278.3 .. 373.1 ps | all three | gt_dline schematic (judged extracted), gt_osc extracted | within the limit on the schematic, not met until the extracted line is used (pending layout_dline) |
| delay_sum_samples (project row): the sum in every mismatch sample | 260..420 ps | 274.3 .. 383.2 ps | all three, 3 samples | gt_dline schematic, gt_osc extracted | met on the schematic |
| wake: PD release to first settled code | <= 200 ns | 174.06 ns | slow_cold | schematic, gt_osc extracted | met on the schematic line, fails with the drawn gt_dline (layout_dline) |
| pd_current: VDDA current in PD, clocks running | <= 200 nA | 873 nA | fast_hot | schematic, gt_osc extracted | pending |
| bias_start: reference within 2 % after PD release | <= 200 ns | 35.0 .. 67.0 ns | all three | schematic | met |
| stability: phase margin, V/R and integrator | >= 60 deg | 64.08 .. 70.39 deg | all three | schematic | met |
| pfd_wake_pairing (project row): first UP - DN after a wrong-state wake, less the settled cycle's offset, +100 ps | 90..110 ps | 96.10 .. 97.59 ps | all three | schematic | met |
| pump_match (project row): UP/DN pump gain mismatch, worst VINT level | +-1 % | -2.31 (tt), -1.86 (slow_cold), +8.28 % (fast_hot) on the pump of design review S1 (+7.10, +8.49, +4.84 % on the old pump, 91ef324) | all three | schematic | unmet, pending |
| logic_bench: failed checks of the logic bench around the model | 0 | 0 | once | Icarus, model/gt_model.sv | met in signoff sim of rtl on ba42488 |
| logic_reset: outputs unknown after reset | 0 | 0 | once | Icarus | met in signoff sim of rtl on ba42488 |
| flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast: routed slack, 5 % derate | >= 0 ns | -1.410, +0.174, +0.135, +0.059 ns | once | ORFS, sg13g2_stdcell | setup at slow unmet, pending; the others met in signoff sim of flow on 73875c2 |
| flow_route: violations after detailed routing | 0 | 0 | once | ORFS | met in signoff sim of flow on 73875c2 |
| inl, monotonic: the model's sweep | <= 1.5 ps, 0 | 0.82 ps, 1 reversal (model bench on f8e1c8c; 1.46 ps and 2 on the old pump) | tt nominal only | model, block runs on the schematics | outside CI (make model-run), pending |
| agree_m150, agree_zero, agree_p150: model minus transistors | +-3 ps | -150 ps: +14.09 (tt), +24.45 (slow_cold), +8.58 (fast_hot); 0 ps: +10.61, +16.14, +7.89; +150 ps: +8.13, +8.94, +6.68 ps | all three | model from the tdc bench's own block runs against its transistor runs | unmet at every corner, pending (on the old pump +6.04 .. -1.66 ps, agree_p150 met) |

gt_osc is drawn and was SIGNOFF PASS in the CI run before this step (zero DRC errors, LVS match,
extraction, osc bench at three corners, planted layout fault caught by LVS; 2470 um2). gt_dline
is drawn too: `signoff run signoff/gt_dline.toml --only drc,lvs` on this state gives zero DRC
errors and an LVS match (29278 um2), and its row is unmet on the extracted block:

| row | limit | extracted | schematic | corners | state |
|---|---|---|---|---|---|
| dline_sum (project row): sum of the seven code steps, gt_dline alone | 260..420 ps | 545.7 ps at fast_hot, no value at tt and slow_cold | 327.5 .. 351.9 ps | all three | unmet, pending |


## CI cost

CI must finish within 30 minutes on 8 cores and 150 CPU-minutes in all (200 with the model
bench, so that a 2-core machine still finishes inside CI's 120 minutes). .ci/run prints its
wall time and the CPU-minutes of its commands at the end. The table gives each bench's part,
from design runs of this step (user CPU of each ngspice process, one thread, on an 8-core
machine shared with other runs), against the share planned for it.

| bench | runs in CI | CPU-minutes a run | CPU-minutes in CI | planned share | state |
|---|---|---|---|---|---|
| make test, netlists, logic, layout | 1 | 0.5 | 0.5 | 1 | within |
| bias (and the fault bias_startup_open) | 3 + 3 | 0.45 | 2.6 | 3 | within |
| cal | 12 (3 corners, nominal and 3 samples) | 17 (tt), 22 (slow_cold), 15 (fast_hot) | about 220 | 36 | over: 16 settings of 16 whole laps each resolve the shares (S2), at about 1.2 CPU-seconds a ns set by the 10 ps step and the PSP evaluations; at least 11 CPU-minutes a run at tt (doc/runs.md) |
| stab | 3 | 0.13 | 0.4 | 1 | within |
| tdc: oscillator settings of the cal deck | 3 | 11, 16, 9 | 36 | 9 | over: as cal |
| tdc: whole-core runs (-150, 0, +150 ps) | 3 | 46.3, 34.0, 40.4 | 121 | 50 | over: reltol 1e-3 is the loosest that holds the slow_cold frames; 4 zero-skew frames |
| tdc: the model's block runs (direct cal settings, pump, flash) beside the whole-core runs | 3 | 14.1 at tt (5.77 + 4.39 + 3.95, signoff sim of c35687f, before the re-centring gain bench; its pump run costs 8.2) | about 50 | not planned | new in this step; no wall time added at tt |
| wake: oscillator settings and two whole-core runs | 1 (slow_cold) | 16 + 11.3 | 27 | 12 | over: as cal and tdc |
| pd | 1 (fast_hot) | 2.3 | 2.3 | 3 | within |
| pfdwake | 3 | 1.1 | 3.2 | 3 | within |
| pumpgain | 3 | 8.2 (re-centring bench, signoff sim on 91ef324; 5.8 before) | 25 | 18 | over: each of the 18 steps now starts from a re-centred integrator (design review S1) |
| gt_osc.toml (DRC, LVS, extraction, osc bench, fault) | 1 | 3.4 | 3.4 | 7 | within |
| gt_dline.toml (DRC, LVS, extraction, dline bench, fault) | 1 | 3.9 | 3.9 | 7 | within |
| rtl (logic bench and reset test in Icarus) and the fault window_reset_missing | 1 + 1 | 2.2 | 4.4 | not planned | new in this step |
| flow (ORFS on the logic, two threads) | 1 | 20.0 | 20.0 | not planned | new in this step |
| model (outside CI, make model-run) | 0 (18 for the locked rows) | 33.2 at tt (signoff sim on 91ef324; 36.3 on b7afc71) | 0 | 54 | over: a cal-type run, a pump run and a flash run a sample; runs outside CI |
| all | | | 587.1 in the CI run of a783648 (all three configurations) | 150 | over (pending row ci_budget) |

The whole `.ci/run` of ac93c2e took 3934 s wall (65 min) and 435.5 CPU-minutes (26077 s user,
55 s system) on 8 cores, against 30 minutes and 150 CPU-minutes. The fresh-clone `.ci/run` of
1d09fba, with the rtl and flow benches added, took 4758 s wall (79 min) and 552.9 CPU-minutes
(33018 s user, 157 s system); every figure of the benches it shares with ac93c2e came out the
same, and the rtl and flow figures equal those of the signoff sim runs in the results table.

The `.ci/run` of c3e1254 took 5623 s wall (93 min) and 652.3 CPU-minutes and stopped after
signoff/gigtick.toml (verdict above). Its extra cost over 1d09fba includes the tdc bench's
model block runs at three corners (new since c35687f) and the re-centring gain bench; the rest
of the difference was not broken down.

The fresh-clone `.ci/run` of a783648 took 5022 s wall (83 min) and 587.1 CPU-minutes (35116 s
user, 109 s system) and ran all three configurations; the one of bc9f4d2 took 4471 s (74 min)
and 528.5 CPU-minutes and stopped after signoff/gigtick.toml. The extra over bc9f4d2 is mostly
gt_dline.toml and gt_osc.toml, which bc9f4d2 did not reach; the rest was not broken down.

The budget cannot be kept while CI runs every locked row. A cal-type run that resolves its
shares needs at least 11 CPU-minutes at tt and 16 at slow_cold (doc/runs.md, where a cal-type
run spends its time), and the locked rows call for twelve of them.

## Drawn blocks

gt_osc is drawn (doc/gt_osc_layout.png, from the GDS of `make layout`). Its pMOS and nMOS
stand in two rows around a wiring channel, with a dummy at each row end, and the seven MIM
capacitors lie under the VSSA rail. The extracted wiring makes the loop slower: the osc bench's
lap with an eight-stage stand-in path is 1226 ps on the schematic and 1908 ps extracted at tt,
and the cal bench's Pa(0) through the line is 1657 ps extracted against about 1237 ps on the
schematic (osc_loop block bench).

gt_dline is drawn too (doc/gt_dline_layout.png, from the GDS of `make layout`), by the same
procedures (layout/common.tcl). All 432 devices stand in one row 674 um long. The front end
(PD and mode inverters, latch enable, CK1 buffer, receivers around the path-input gates) is
followed by the eight stages, each with its select logic, between the two halves of the
18-unit starve diode. Path b's cells repeat path a's at the same offsets. The four bias-line
resistors and caps follow in the order a, b, b, a, and dummies end each row. No schematic
device was changed. The bias lines run on metal4 tracks of their own over the nMOS row.

The one-row layout does not work yet. With it in the core the loop loses edges at tt and
passes none at slow_cold, so the skew, power and wake rows above fail with the drawn line. The extracted gt_dline of f502e30 (design review S3) has
18.8 to 21.4 fF of wire on every pa_k and pb_k, against about 7 fF of designed MIM load, and
its a and b outputs are not matched (A7 carries 73.2 fF, B7 26.1 fF). A stage therefore takes
about twice its schematic delay, and the receivers' stretch outlasts the cycle at slow_cold
(doc/failures.md). signoff/gigtick.toml still simulates gt_dline on its schematic, so the share
and delay_sum rows above stand on the schematic, while the specification judges them on the
extracted line. The planned fix is a redraw in facing path-a and path-b rows with the select
logic beside them, each path node under 3 fF of wire and A7 and B7 within 2 fF of each other,
with the MIM loads trimmed by the remaining wire. Note that the dline bench on the extracted
block still takes an ideal IB_DL, ideal controls and light loads (two small inverters and 2 fF
on each of A7 and B7), so it does not yet drive and load the line as the core does.

## Layout of the project

| path | what |
|---|---|
| cells/*.sch | the five leaf cells in xschem (gt_bias, gt_dline, gt_pfdcp, gt_flash, gt_osc), reasons for sizes beside the devices |
| spice/gt_core.spice | the analog core, hand-written, with wire-load estimates between blocks |
| rtl/gt_conv.sv | the conversion logic (CLK1 domain): wake sequence, frames, pipelined accumulate, RAW, WORD, VALID |
| rtl/gt_cal.sv, rtl/gigtick_logic.sv | the calibration sequencer (REFCLK and OSC_DIV domains) and the logic top with its PD clock gates |
| model/gt_model.sv | the real-number model of the analog core, one event a CLK1 cycle |
| flow/ | the ORFS script, its configuration and constraints, and the routed timing script |
| sweeps/gigtick_model.toml | the model bench and its fault, run outside CI by `make model-run` |
| benches/ | sign-off benches: bias, cal, pd (decks); stab, tdc, wake (commands); tdc_core.sp is the whole-core run; cosim/ the d_cosim top of the logic; blocks/ block benches (pfdcp_wake and pfdcp_gain run in CI as pfdwake and pumpgain, the rest are design benches) |
| gtmeas/ | measurement code of the benches (calibration shares, frame readings, wake time, loop gain, pump gains, the crossings table) |
| tests/ | pytest tests of the measurement code and the logic bench; cases/ inputs written here; faults/ planted bugs |
| signoff/ | gigtick.toml (configuration), gigtick.limits.toml (locked copy), gt_osc.toml and gt_dline.toml (the drawn blocks), pending |
| layout/gt_osc.tcl, layout/gt_dline.tcl | gt_osc and gt_dline drawn in Magic from the kit's device generators, each a slot list (`make layout` writes build/layout/CELL.gds and the extracted netlist; `make layout-png` the plots in doc/) |
| layout/common.tcl | the slot, device and wiring procedures both scripts use |
| layout/extblock.py | adds EXTBlock over the rppd resistors to the GDS that Magic writes |
| signoff/gt_osc.toml | gt_osc alone (kind analog): DRC, LVS, extraction, the osc bench and the planted layout fault |
| signoff/gt_dline.toml | gt_dline alone (kind analog): DRC, LVS, extraction, the dline bench (row dline_sum) and the planted layout fault |
| tools/gtsim | runs a design deck at a corner or crossing (block work; not a sign-off) |
| tools/plots.py | the datasheet's plots from a sign-off run (`make plots`) |
| mk/crossings.mk | the crossings target: block benches, crossings and budgets |
| doc/ | user_guide.md (pins, registers, reading the word), benches.md (what each bench applies and prints), design_review.rst (the review table), failures.md (design failures, cause and fix), runs.md (design runs of the whole converter) |
