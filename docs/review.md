# Review table

The findings of the plan's design review, by label, with the fix as built and the test or run
that shows it. "Still to come" means the part that would show it is not built yet; each such
part stands in signoff/pending.

| id | finding | fix as built | shown by | state |
|---|---|---|---|---|
| O1 | model feedback sign | the model is not built yet; the transistor loop uses T = t(CLK2) - t(CLK1), UP when A7 leads raises VINT | model tests (mean code rises with T) | still to come: model |
| O2 | bare TG bypass chains, one-hot calibration | every stage regenerates both paths; calibration in thermometer settings Pa(D), Pb(D), d_k = [Ra(k) - Ra(k-1)] + [Rb(k-1) - Rb(k)] | cal bench share rows; tdc skew rows | shares within 0.8 % at nominal corners, 6 of 63 mismatch values just outside 1 %; skew rows met at tt and every corner at -150 ps, +150 ps unmet at slow_cold (README) |
| O3 | oscillator never starts / pulse dies | one-shot start on OSC_EN rising; falling edge slower in the buffer chain | cal bench counts laps in a fixed window for all 16 settings | all 16 settings run at every corner (laps printed by the cal bench) |
| O4, B1 | residue and start-up take the 4 ps | frames back to back; VALID from the first full frame >= 16 cycles after INT_RST release; offset = mean of 4 settled frames | tdc bench err rows; rtl bench VALID timing | tdc rows met at tt; VALID timing checked by tests/test_conv.sv; rtl bench around the model still to come |
| O5, L1 | calibration and conversion not interlocked | CALS applied in the both-high window; PFD reset, CKC off under CALS; shadow copy of d_k | rtl bench handover; whole-core handover run | still to come: sequencer, rtl bench |
| L2 | calibration hang, wrong registers after abort | OSC_DIV-domain reset, watchdog, old registers kept | rtl bench abort cases; reset test | still to come: sequencer |
| L3 | no headroom at mid-rail at slow_cold | Miller integrator at VREF = 0.6 VDDA; NMOS-input OTA and StrongARMs | stab bench at VREF +- 4.5 LSB; flash decision time at slow_cold | stab met (62.8..69.3 deg); flash decides 2 mV in about 0.9 ns at slow_cold (block bench), planned 0.25 ns: open |
| L4, B2 | beta-multiplier current cannot hold the delay sum | V/R converter: IB_DL and IB_CP = (VDDA/3)/R_rppd mirrored, tau ~ R C | cal bench delay_sum at every corner | met: 274..384 ps over the corners |
| B3 | INL budget | context-correct calibration; budgets per error | model inl row | still to come: model |
| B4 | power-down budget has no logic line | pd row judges VDDA; clocks gated in PD; PD gate devices next to the output | pd bench; flow leakage | pd bench built, 692 nA against 200 (pending); flow still to come |
| B5 | CI runtime | cal-type runs of a few periods each; tdc skews in parallel, trapezoidal integration, runs stopped after their last word | CI time, README results table | not met: .ci/run takes 99 minutes on 8 cores here (README); the budget of 240 core-minutes is exceeded (about 3 s of CPU a ns of whole-core conversion); time-outs are set for a 2-core CI machine, and the last landing's CI there timed out in the tdc bench (docs/failures.md) |
