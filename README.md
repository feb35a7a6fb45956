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
       │     │ path a or b, both ├───►│ on cap_cmim; CKC  ├─────►│ rppd ladder   │  │
       │     │ paths regenerated │    └───────────────────┘ VREF └───────────────┘  │
       │     └──▲──────────▲─────┘   SEL[k] = CALS ? CSEL[k] : Q[k] ◄───────────────┘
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

## Results

All figures below come from the schematics (gt_osc was drawn after this run) and from the last whole CI
run that finished, `signoff run signoff/gigtick.toml` as .ci/run runs it on a fresh clone with an
empty HOME on 8 cores (99 minutes, commit 2aaf69c). The design runs since then are in
doc/runs.md. The real-number model, the calibration sequencer, the logic's flow and the layouts
are not built yet; their rows stand in signoff/pending.

| row | limit | figure | corners | from | state |
|---|---|---|---|---|---|
| skew_m150_tt: reading - applied at -150 ps, tt | +-4 ps | -0.68 ps | tt | schematic | met |
| skew_p150_tt: reading - applied at +150 ps, tt | +-4 ps | -0.11 ps | tt | schematic | met |
| skew_m150: at -150 ps, every corner | +-6 ps | -3.97 (fast_hot) .. +1.19 ps | all three | schematic | met |
| skew_p150: at +150 ps, every corner | +-6 ps | -0.11 .. +6.51 ps (slow_cold) | all three | schematic | unmet at slow_cold, pending |
| offset: zero-skew reading (reported) | none | 2.30 ps at tt; -18.29 .. +22.96 ps | all three | schematic | reported |
| power: VDDA power converting | <= 1.5 mW | 1.156 mW | tt | schematic | met |
| share1..7: oscillator share / direct share - 1 | +-1 % | -1.38 .. +1.18 %, 6 of 63 values outside | all three, 3 mismatch samples | schematic | pending |
| delay_sum: sum of the seven delays | 260..420 ps | 273.96 .. 383.8 ps | all three | schematic | met |
| wake: PD release to first settled code | <= 200 ns | not settled within 320 ns | slow_cold | schematic | pending |
| pd_current: VDDA current in PD, clocks running | <= 200 nA | 692 nA | fast_hot | schematic | pending |
| bias_start: reference within 2 % after PD release | <= 200 ns | 34.8 .. 67.2 ns | all three | schematic | met |
| stability: phase margin, V/R and integrator | >= 60 deg | 62.81 .. 69.31 deg | all three | schematic | met |
| pfd_wake_pairing (project row): first UP - DN after a wrong-state wake, +100 ps | 90..110 ps | 99.10 .. 102.85 ps | all three | schematic | met |
| pump_match (project row): UP/DN pump gain mismatch, worst VINT level | +-1 % | -21.5 (slow_cold) .. +20.4 % (fast_hot), 14.4 % at tt | all three | schematic, signoff sim | unmet, pending |
| agree_*, inl, monotonic, logic_*, flow_* | | not built yet | | | pending |

CI time. The last whole .ci/run that finished (2aaf69c, 8 cores) took 5929 s wall (99 min), ending in SIGNOFF OPEN; its CPU time was not recorded, and .ci/run now prints the CPU time of its commands. A fresh-clone .ci/run of ce6824b, with a settled-start tdc bench since dropped, stopped with SIGNOFF FAIL after 973 s wall and 7158 s of user CPU (119 CPU-minutes) on a deck fault (doc/failures.md). The budget of 30 minutes and 150 CPU-minutes is not met (pending row ci_budget). .ci/run was not run on the final commit, nor on 2 cores.

## Drawn blocks

gt_osc is drawn (doc/gt_osc_layout.png, from the GDS of `make layout`). Its pMOS and nMOS
stand in two rows around a wiring channel, with a dummy at each row end, and the seven MIM
capacitors lie under the VSSA rail. `signoff run signoff/gt_osc.toml` gives SIGNOFF PASS: zero
KLayout DRC errors, an LVS match of 119 devices, 2470 um2, and the osc bench on the extracted
netlist at the three corners. The planted fault (a gate via left out) is caught by LVS. Every
bench of signoff/gigtick.toml now simulates the extracted gt_osc. The extracted wiring makes
the loop slower:

| bench, tt | schematic | extracted |
|---|---|---|
| osc: lap with the eight-stage stand-in path | 1226 ps | 1908 ps |
| cal: Pa(0), through the line | about 1237 ps (osc_loop block bench) | 1657 ps |
| cal: delay_sum | not rerun | 339.83 ps |
| cal: share errors, nominal | | -0.32 .. +0.67 % |

The osc bench on the extracted block gives a prescaler ratio of 16.00 at every corner, with
laps of 1281 ps (fast_hot), 1908 ps (tt) and 3271 ps (slow_cold). The cal bench was run at tt
only, without mismatch samples; tdc, wake and pd were not run on the extracted block.

## Layout of the project

| path | what |
|---|---|
| cells/*.sch | the five leaf cells in xschem (gt_bias, gt_dline, gt_pfdcp, gt_flash, gt_osc), reasons for sizes beside the devices |
| spice/gt_core.spice | the analog core, hand-written, with wire-load estimates between blocks |
| rtl/gt_conv.sv | the conversion logic (CLK1 domain): wake sequence, frames, pipelined accumulate, RAW, WORD, VALID |
| benches/ | sign-off benches: bias, cal, pd (decks); stab, tdc, wake (commands); tdc_core.sp is the whole-core run; cosim/ the d_cosim top of the logic; blocks/ block design benches (not in CI) |
| gtmeas/ | measurement code of the benches (calibration shares, frame readings, wake time, loop gain) |
| tests/ | pytest tests of the measurement code and the logic bench; cases/ inputs written here; faults/ planted bugs |
| signoff/ | gigtick.toml (configuration), gigtick.limits.toml (locked copy), gt_osc.toml (the drawn oscillator), pending |
| layout/gt_osc.tcl | gt_osc drawn in Magic from the kit's device generators (`make layout` writes build/layout/gt_osc.gds and the extracted netlist; `make layout-png` the plot in doc/) |
| signoff/gt_osc.toml | gt_osc alone (kind analog): DRC, LVS, extraction, the osc bench and the planted layout fault |
| tools/gtsim | runs a design deck at a corner or crossing (block work; not a sign-off) |
| doc/ | user_guide.md (pins, registers, reading the word), benches.md (what each bench applies and prints), design_review.rst (the review table), failures.md (design failures, cause and fix), runs.md (design runs of the whole converter) |
