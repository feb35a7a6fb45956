# Review table

The findings of the plan's design review, by label, with the fix as built and the test or run
that shows it. "Still to come" means the part that would show it is not built yet; each such
part stands in signoff/pending.

| id | finding | fix as built | shown by | state |
|---|---|---|---|---|
| O1 | model feedback sign | the model is not built yet; the transistor loop uses T = t(CLK2) - t(CLK1), UP when A7 leads raises VINT | model tests (mean code rises with T) | still to come: model |
| O2 | bare TG bypass chains, one-hot calibration | every stage regenerates both paths; calibration in thermometer settings Pa(D), Pb(D), d_k = [Ra(k) - Ra(k-1)] + [Rb(k-1) - Rb(k)] | cal bench share rows; tdc skew rows | see README results |
| O3 | oscillator never starts / pulse dies | one-shot start on OSC_EN rising; falling edge slower in the buffer chain | cal bench counts laps in a fixed window for all 16 settings | see README results |
| O4, B1 | residue and start-up take the 4 ps | frames back to back; VALID from the first full frame >= 16 cycles after INT_RST release; offset = mean of 4 settled frames | tdc bench err rows; rtl bench VALID timing | tdc: see README; rtl bench still to come |
| O5, L1 | calibration and conversion not interlocked | CALS applied in the both-high window; PFD reset, CKC off under CALS; shadow copy of d_k | rtl bench handover; whole-core handover run | still to come: sequencer, rtl bench |
| L2 | calibration hang, wrong registers after abort | OSC_DIV-domain reset, watchdog, old registers kept | rtl bench abort cases; reset test | still to come: sequencer |
| L3 | no headroom at mid-rail at slow_cold | Miller integrator at VREF = 0.6 VDDA; NMOS-input OTA and StrongARMs | stab bench at VREF +- 4.5 LSB; flash decision time at slow_cold | stab: see README |
| L4, B2 | beta-multiplier current cannot hold the delay sum | V/R converter: IB_DL and IB_CP = (VDDA/3)/R_rppd mirrored, tau ~ R C | cal bench delay_sum at every corner | see README results |
| B3 | INL budget | context-correct calibration; budgets per error | model inl row | still to come: model |
| B4 | power-down budget has no logic line | pd row judges VDDA; clocks gated in PD; PD gate devices next to the output | pd bench; flow leakage | pd: see README; flow still to come |
| B5 | CI runtime | cal-type runs of a few periods each; tdc skews in parallel | CI time, README results table | see README |
