# Path correlation

Generated on 2026-12-20 by `python -m zupathcheck report` (make report) at TT from 34 cases in tests/cases at commit 64012bd, with ngspice-45 : Circuit level simulation program and OpenSTA 3.1.0. Each path was simulated in ngspice at transistor level and timed by OpenSTA on three libraries. The effort model predicted it stage by stage from the case's input slew. Errors are against ngspice, and a stage's delay is the difference of the arrivals at its input and output.

## Gates

| figure | bound | worst path | error | verdict |
|---|---|---|---|---|
| OpenSTA, project Liberty | 10% | fo4_inverters | -9.63% | pass |
| effort model, paths with buffering stages | 15% (largest class bound) | gen_03 | +2.34% | pass |
| effort model, paths with inverting stages | 15% (largest class bound) | fo4_edge_80 | +6.33% | pass |
| effort model, paths with parity stages | 10% (largest class bound) | xnor_slow_edge | -3.10% | pass |
| OpenSTA, shipped Liberty | reported | fo4_inverters | +123.95% | - |
| OpenSTA, linear library | reported | fo4_edge_160 | -46.62% | - |

## Class bounds

A class's path bound is committed in `zupathcheck/paths.py` and must be at least its measurement on every run. The measurement is the worst relative delay error of the class's models at the unseen playback points, plus the worst whole-path error of the effort model on the class's calibration cases. These hold only stages of the class, at the conditions the model leaves out: INVx1 at fanout four with no wire, from edges of 10, 80, 160 and 320 ps, a slow edge through large and small loads, a BUFx8 chain up to its largest load, a MAJx2 chain entered at every input, and XNOR2xp5 chains in both senses and at fanout four from a 160 ps edge. There the stage outputs drive real gates, whose late Miller charge stretches the edge, and each stage sees the real waveform of the stage before it instead of a ramp.

| class | path bound | measured | worst played-back delay error | where | worst calibration path | case | calibration cases | blocked calibration cases |
|---|---|---|---|---|---|---|---|---|
| buffering | 4% | 3.98% | 2.77% | MAJx2_ASAP7_75t_R A fall at 15.08 ps, 2.036 fF | +1.22% | buffer_chain | 2 | - |
| inverting | 15% | 14.69% | 8.36% | INVx1_ASAP7_75t_R A fall at 56.57 ps, 0.8562 fF | +6.33% | fo4_edge_80 | 5 | - |
| parity | 10% | 9.62% | 6.52% | XNOR2xp5_ASAP7_75t_R B fall at 28.28 ps, 0.5091 fF | -3.10% | xnor_slow_edge | 4 | - |

The waveform effect is the change in a stage's delay when the stage is run alone from a straight ramp of the slew that reached it in the path deck.

| class | worst waveform effect | where | stages run alone |
|---|---|---|---|
| buffering | +5.99% | waveform_buffering stage 4 | 4 |
| inverting | +16.82% | fo4_slow_edge stage 2 | 18 |

## Second simulation

| case | ngspice path ps | sum of stages run alone ps | difference | limit |
|---|---|---|---|---|
| fo4_inverters | 49.32 | 50.04 | +1.46% | reported |
| fo4_slow_edge | 88.36 | 93.12 | +5.39% | reported |
| waveform_buffering | 345.12 | 351.37 | +1.81% | reported |
| waveform_inverting | 706.08 | 722.04 | +2.26% | 3% |

## Paths

| case | flavours | classes | stages | input | ngspice ps | project ps | % | shipped ps | % | linear ps | % | effort ps | % | effort bound | blocked by |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| aoi22_states | R | inverting | 5 | 20 ps rise | 101.11 | 101.36 | +0.25 | 131.90 | +30.45 | 79.99 | -20.88 | 102.01 | +0.89 | 15.00% | - |
| blocked_fax1 | R | inverting | 4 | 20 ps fall | 71.28 | blocked | blocked | 93.23 | +30.79 | blocked | blocked | blocked | blocked | blocked | zupathcheck:liberty:FAx1_ASAP7_75t_R/tt/present |
| buffer_chain | R | buffering | 5 | 40 ps rise | 487.39 | 491.98 | +0.94 | 565.58 | +16.04 | 387.19 | -20.56 | 493.32 | +1.22 | 4.00% | - |
| fo4_edge_160 | R | inverting | 4 | 160 ps fall | 61.59 | 60.45 | -1.86 | 117.23 | +90.33 | 32.88 | -46.62 | 65.01 | +5.55 | 15.00% | - |
| fo4_edge_80 | R | inverting | 4 | 80 ps rise | 47.54 | 46.75 | -1.67 | 95.09 | +100.01 | 32.88 | -30.84 | 50.55 | +6.33 | 15.00% | - |
| fo4_inverters | R | inverting | 6 | 10 ps rise | 49.32 | 44.57 | -9.63 | 110.44 | +123.95 | 49.32 | +0.01 | 47.90 | -2.88 | 15.00% | - |
| fo4_slow_edge | R | inverting | 6 | 320 ps rise | 88.36 | 86.12 | -2.53 | 169.87 | +92.25 | 49.32 | -44.18 | 92.08 | +4.21 | 15.00% | - |
| gen_01 | R | buffering inverting parity | 8 | 5 ps rise | 1618.48 | 1586.45 | -1.98 | 1707.91 | +5.53 | 1104.32 | -31.77 | 1607.73 | -0.66 | 15.00% | - |
| gen_02 | R | buffering inverting parity | 6 | 320 ps fall | 610.98 | 609.52 | -0.24 | 722.35 | +18.23 | 453.94 | -25.70 | 619.87 | +1.46 | 15.00% | - |
| gen_03 | R | buffering inverting parity | 7 | 44.7 ps rise | 589.00 | 600.15 | +1.89 | 686.50 | +16.55 | 481.16 | -18.31 | 602.81 | +2.34 | 15.00% | - |
| gen_04 | R | buffering inverting parity | 7 | 48.6 ps fall | 430.99 | 443.51 | +2.90 | 512.05 | +18.81 | 344.24 | -20.13 | 440.73 | +2.26 | 15.00% | - |
| gen_05 | R | buffering inverting parity | 8 | 37.5 ps rise | 237.46 | 231.79 | -2.39 | 336.38 | +41.66 | 185.41 | -21.92 | 236.08 | -0.58 | 15.00% | - |
| gen_06 | R | buffering inverting | 8 | 13.7 ps fall | 656.29 | 649.04 | -1.10 | 737.33 | +12.35 | 517.21 | -21.19 | 650.30 | -0.91 | 15.00% | - |
| gen_07 | R | buffering inverting parity | 4 | 36.3 ps rise | 215.74 | 213.45 | -1.06 | 263.24 | +22.02 | 170.42 | -21.01 | 216.41 | +0.31 | 15.00% | - |
| gen_08 | R | buffering inverting parity | 8 | 139.4 ps fall | 553.99 | 559.20 | +0.94 | 645.99 | +16.61 | 441.11 | -20.38 | 554.73 | +0.13 | 15.00% | - |
| gen_09 | R | buffering inverting parity | 8 | 9.6 ps rise | 797.65 | 799.00 | +0.17 | 915.79 | +14.81 | 587.97 | -26.29 | 795.15 | -0.31 | 15.00% | - |
| gen_10 | R | buffering inverting parity | 6 | 34 ps fall | 656.50 | 681.76 | +3.85 | 744.39 | +13.39 | 503.69 | -23.28 | 658.72 | +0.34 | 15.00% | - |
| gen_11 | R | buffering inverting parity | 5 | 193.5 ps rise | 394.41 | 401.58 | +1.82 | 476.64 | +20.85 | 253.91 | -35.62 | 400.78 | +1.61 | 15.00% | - |
| gen_12 | R | buffering inverting | 8 | 15.1 ps fall | 634.64 | 638.07 | +0.54 | 702.99 | +10.77 | 471.30 | -25.74 | 641.70 | +1.11 | 15.00% | - |
| gen_13 | R | buffering inverting parity | 8 | 286.4 ps rise | 627.39 | 634.97 | +1.21 | 732.56 | +16.76 | 453.83 | -27.66 | 635.52 | +1.30 | 15.00% | - |
| gen_14 | R | buffering inverting | 4 | 12.6 ps fall | 669.85 | 674.03 | +0.62 | 729.81 | +8.95 | 570.08 | -14.89 | 675.61 | +0.86 | 15.00% | - |
| gen_15 | R | inverting | 5 | 7.4 ps rise | 132.43 | 122.62 | -7.41 | 188.23 | +42.13 | 104.82 | -20.85 | 127.71 | -3.57 | 15.00% | - |
| gen_16 | R | buffering inverting | 8 | 21.2 ps fall | 626.18 | 623.86 | -0.37 | 722.04 | +15.31 | 514.64 | -17.81 | 626.61 | +0.07 | 15.00% | - |
| gen_17 | R | buffering inverting parity | 6 | 82.2 ps rise | 461.85 | 452.46 | -2.03 | 540.47 | +17.02 | 364.79 | -21.02 | 463.19 | +0.29 | 15.00% | - |
| gen_18 | R | buffering inverting parity | 8 | 57.5 ps fall | 368.50 | 374.12 | +1.53 | 494.43 | +34.17 | 270.70 | -26.54 | 367.00 | -0.41 | 15.00% | - |
| gen_19 | R | buffering inverting parity | 4 | 177 ps rise | 392.67 | 395.53 | +0.73 | 456.38 | +16.22 | 301.84 | -23.13 | 392.86 | +0.05 | 15.00% | - |
| gen_20 | R | buffering inverting | 5 | 33.7 ps fall | 514.59 | 517.52 | +0.57 | 573.13 | +11.38 | 456.12 | -11.36 | 515.06 | +0.09 | 15.00% | - |
| maj_chain | R | buffering | 6 | 40 ps rise | 486.49 | 488.17 | +0.34 | 566.65 | +16.48 | 418.30 | -14.02 | 488.02 | +0.31 | 4.00% | - |
| waveform_buffering | R | buffering inverting | 5 | 80 ps fall | 345.12 | 350.31 | +1.50 | 407.79 | +18.16 | 264.61 | -23.33 | 353.06 | +2.30 | 15.00% | - |
| waveform_inverting | R | inverting | 5 | 320 ps rise | 706.08 | 718.36 | +1.74 | 760.02 | +7.64 | 434.97 | -38.40 | 724.95 | +2.67 | 15.00% | - |
| xnor_chain | R | parity | 6 | 20 ps rise | 152.76 | 165.16 | +8.11 | 249.82 | +63.53 | 131.34 | -14.03 | 153.77 | +0.66 | 10.00% | - |
| xnor_follow | R | parity | 5 | 20 ps rise | 214.40 | 229.01 | +6.81 | 297.56 | +38.79 | 187.64 | -12.48 | 213.51 | -0.42 | 10.00% | - |
| xnor_follow_slow | R | parity | 4 | 160 ps fall | 121.75 | 124.97 | +2.64 | 231.91 | +90.47 | 84.79 | -30.36 | 120.95 | -0.66 | 10.00% | - |
| xnor_slow_edge | R | parity | 4 | 160 ps fall | 113.87 | 112.98 | -0.78 | 206.33 | +81.20 | 71.22 | -37.45 | 110.34 | -3.10 | 10.00% | - |

Blocked paths were simulated. A path through a cell that is not written cannot be timed on the project's libraries or by the effort model. A path through an arc whose model was left out is timed and gated on the project's Liberty, and only the linear library and the effort model wait for its row in the list of unmet figures to be closed.

The stage table, the histograms and the list of unmet figures are in the full report, `build/report/correlation.md`.
