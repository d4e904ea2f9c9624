# Path correlation

Generated on 2026-12-20 by `python -m zupathcheck report` (make report) at TT from 28 cases in tests/cases at commit e10f14b, with ngspice-45 : Circuit level simulation program and OpenSTA 3.1.0. Each path was simulated in ngspice at transistor level and timed by OpenSTA on three libraries. The effort model predicted it stage by stage from the case's input slew. Errors are against ngspice, and a stage's delay is the difference of the arrivals at its input and output.

## Gates

| figure | bound | worst path | error | verdict |
|---|---|---|---|---|
| OpenSTA, project Liberty | 10% | fo4_inverters | -9.63% | pass |
| effort model, paths with buffering stages | 15% (largest class bound) | gen_17 | -3.13% | pass |
| effort model, paths with inverting stages | 15% (largest class bound) | fo4_edge_80 | +6.24% | pass |
| OpenSTA, shipped Liberty | reported | fo4_inverters | +123.95% | - |
| OpenSTA, linear library | reported | fo4_edge_160 | -46.62% | - |

## Class bounds

A class's path bound is committed in `zupathcheck/paths.py` and must be at least its measurement on every run. The measurement is the worst relative delay error of the class's models at the unseen playback points, plus the worst whole-path error of the effort model on the class's calibration cases. These hold only stages of the class, at the conditions the model leaves out: INVx1 at fanout four with no wire, from edges of 10, 80, 160 and 320 ps, a slow edge through large and small loads, and a BUFx8 chain up to its largest load. There the stage outputs drive real gates, whose late Miller charge stretches the edge, and each stage sees the real waveform of the stage before it instead of a ramp.

| class | path bound | measured | worst played-back delay error | where | worst calibration path | case | calibration cases |
|---|---|---|---|---|---|---|---|
| buffering | 4% | 3.93% | 2.68% | BUFx8_ASAP7_75t_R A fall at 450.7 ps, 260.7 fF | +1.25% | buffer_chain | 1 |
| inverting | 15% | 14.33% | 8.09% | INVx1_ASAP7_75t_R A fall at 56.57 ps, 0.8562 fF | +6.24% | fo4_edge_80 | 5 |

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
| blocked_aoi22 | R | inverting | 4 | 20 ps fall | 62.61 | blocked | blocked | 79.37 | +26.76 | blocked | blocked | blocked | blocked | blocked | zupathcheck:liberty:AOI22xp5_ASAP7_75t_R/tt/present |
| buffer_chain | R | buffering | 5 | 40 ps rise | 487.39 | 494.32 | +1.42 | 565.58 | +16.04 | 387.19 | -20.56 | 493.48 | +1.25 | 4.00% | - |
| fo4_edge_160 | R | inverting | 4 | 160 ps fall | 61.59 | 60.45 | -1.86 | 117.23 | +90.33 | 32.88 | -46.62 | 64.84 | +5.27 | 15.00% | - |
| fo4_edge_80 | R | inverting | 4 | 80 ps rise | 47.54 | 46.75 | -1.67 | 95.09 | +100.01 | 32.88 | -30.84 | 50.51 | +6.24 | 15.00% | - |
| fo4_inverters | R | inverting | 6 | 10 ps rise | 49.32 | 44.57 | -9.63 | 110.44 | +123.95 | 49.32 | +0.01 | 47.61 | -3.45 | 15.00% | - |
| fo4_slow_edge | R | inverting | 6 | 320 ps rise | 88.36 | 86.12 | -2.53 | 169.87 | +92.25 | 49.32 | -44.18 | 91.23 | +3.25 | 15.00% | - |
| gen_01 | R | buffering inverting | 8 | 5 ps rise | 765.12 | 760.41 | -0.62 | 857.77 | +12.11 | 585.31 | -23.50 | 764.79 | -0.04 | 15.00% | - |
| gen_02 | R | buffering inverting | 7 | 320 ps fall | 634.23 | 650.99 | +2.64 | 722.53 | +13.92 | 406.46 | -35.91 | 634.73 | +0.08 | 15.00% | - |
| gen_03 | R | inverting | 7 | 91.7 ps rise | 451.99 | 457.99 | +1.33 | 501.64 | +10.99 | 328.53 | -27.31 | 456.11 | +0.91 | 15.00% | - |
| gen_04 | R | inverting | 6 | 12.2 ps fall | 252.26 | 246.32 | -2.35 | 305.16 | +20.97 | 196.98 | -21.91 | 252.76 | +0.20 | 15.00% | - |
| gen_05 | R | inverting | 6 | 58.8 ps rise | 268.85 | 269.84 | +0.37 | 337.26 | +25.45 | 191.55 | -28.75 | 274.90 | +2.25 | 15.00% | - |
| gen_06 | R | buffering inverting | 4 | 216.2 ps fall | 375.05 | 379.80 | +1.26 | 427.52 | +13.99 | 248.80 | -33.66 | 385.58 | +2.81 | 15.00% | - |
| gen_07 | R | inverting | 4 | 17 ps rise | 369.84 | 382.48 | +3.42 | 427.24 | +15.52 | 266.88 | -27.84 | 373.22 | +0.91 | 15.00% | - |
| gen_08 | R | inverting | 4 | 52 ps fall | 192.91 | 192.48 | -0.22 | 235.67 | +22.16 | 135.00 | -30.02 | 196.63 | +1.93 | 15.00% | - |
| gen_09 | R | inverting | 8 | 84.5 ps rise | 830.89 | 845.50 | +1.76 | 938.93 | +13.00 | 564.25 | -32.09 | 837.55 | +0.80 | 15.00% | - |
| gen_10 | R | inverting | 7 | 14.7 ps fall | 742.13 | 718.87 | -3.13 | 789.09 | +6.33 | 526.01 | -29.12 | 727.61 | -1.96 | 15.00% | - |
| gen_11 | R | buffering inverting | 4 | 43.3 ps rise | 428.32 | 425.34 | -0.70 | 470.66 | +9.88 | 328.11 | -23.40 | 432.16 | +0.89 | 15.00% | - |
| gen_12 | R | buffering inverting | 7 | 65.6 ps fall | 929.37 | 927.67 | -0.18 | 1009.81 | +8.66 | 623.16 | -32.95 | 933.40 | +0.43 | 15.00% | - |
| gen_13 | R | inverting | 4 | 41.4 ps rise | 484.66 | 468.02 | -3.43 | 494.88 | +2.11 | 371.00 | -23.45 | 473.65 | -2.27 | 15.00% | - |
| gen_14 | R | inverting | 5 | 81.7 ps fall | 483.62 | 496.66 | +2.70 | 527.55 | +9.08 | 323.55 | -33.10 | 488.50 | +1.01 | 15.00% | - |
| gen_15 | R | inverting | 8 | 286.4 ps rise | 587.34 | 588.70 | +0.23 | 655.64 | +11.63 | 342.23 | -41.73 | 595.80 | +1.44 | 15.00% | - |
| gen_16 | R | inverting | 4 | 8.2 ps fall | 397.32 | 393.52 | -0.96 | 439.42 | +10.60 | 319.87 | -19.49 | 399.17 | +0.47 | 15.00% | - |
| gen_17 | R | buffering inverting | 5 | 7.4 ps rise | 132.31 | 123.84 | -6.40 | 193.84 | +46.50 | 106.51 | -19.50 | 128.17 | -3.13 | 15.00% | - |
| gen_18 | R | buffering inverting | 8 | 21.2 ps fall | 411.80 | 410.54 | -0.31 | 491.84 | +19.44 | 299.32 | -27.31 | 415.42 | +0.88 | 15.00% | - |
| gen_19 | R | inverting | 4 | 33.2 ps rise | 348.55 | 345.72 | -0.81 | 396.75 | +13.83 | 234.90 | -32.61 | 347.33 | -0.35 | 15.00% | - |
| gen_20 | R | buffering inverting | 6 | 30.3 ps fall | 536.24 | 550.92 | +2.74 | 600.81 | +12.04 | 370.93 | -30.83 | 541.44 | +0.97 | 15.00% | - |
| waveform_buffering | R | buffering inverting | 5 | 80 ps fall | 345.12 | 350.31 | +1.50 | 407.79 | +18.16 | 264.61 | -23.33 | 352.46 | +2.13 | 15.00% | - |
| waveform_inverting | R | inverting | 5 | 320 ps rise | 706.08 | 720.91 | +2.10 | 760.02 | +7.64 | 434.97 | -38.40 | 721.59 | +2.20 | 15.00% | - |

Blocked paths were simulated, but OpenSTA on the project's libraries and the effort model cannot time them until their row in the list of unmet figures is closed.

The stage table, the histograms and the list of unmet figures are in the full report, `build/report/correlation.md`.
