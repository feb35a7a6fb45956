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

All figures below come from the schematics (no block is drawn yet) and from the run named
in the column "run": `signoff run signoff/gigtick.toml` as CI runs it, on the commit that holds
this table (RUN_NAME). The real-number model, the calibration sequencer, the logic's flow and
the layouts are not built yet; their rows stand in signoff/pending.

| row | limit | figure | corners | from | state |
|---|---|---|---|---|---|
ROWS

CI time (.ci/run on a fresh clone, 8 cores): CI_TIME.

## Layout of the project

| path | what |
|---|---|
| cells/*.sch | the five leaf cells in xschem (gt_bias, gt_dline, gt_pfdcp, gt_flash, gt_osc), reasons for sizes beside the devices |
| spice/gt_core.spice | the analog core, hand-written, with wire-load estimates between blocks |
| rtl/gt_conv.sv | the conversion logic (CLK1 domain): wake sequence, frames, counters, RAW, WORD, VALID |
| benches/ | sign-off benches: bias, cal, pd (decks); stab, tdc, wake (commands); tdc_core.sp is the whole-core run; cosim/ the d_cosim top of the logic; blocks/ block design benches (not in CI) |
| gtmeas/ | measurement code of the benches (calibration shares, frame readings, wake time, loop gain) |
| tests/ | pytest tests of the measurement code and the logic bench; cases/ inputs written here; faults/ planted bugs |
| signoff/ | gigtick.toml (configuration), gigtick.limits.toml (locked copy), pending |
| tools/gtsim | runs a design deck at a corner or crossing (block work; not a sign-off) |
| docs/ | failures.md (design failures, cause and fix), review.md (the plan review's findings) |
| doc/design_review.rst | cases from a second review of the plan |
