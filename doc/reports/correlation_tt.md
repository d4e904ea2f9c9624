# Path correlation

Generated on 2026-12-20 by `python -m zupathcheck report` (make report) at TT from 41 cases in tests/cases at commit 805cd80, with ngspice-45 : Circuit level simulation program and OpenSTA 3.1.0. Each path was simulated in ngspice at transistor level and timed by OpenSTA on three libraries. The effort model predicted it stage by stage from the case's input slew. Errors are against ngspice, and a stage's delay is the difference of the arrivals at its input and output.

## Gates

| figure | bound | worst path | error | verdict |
|---|---|---|---|---|
| OpenSTA, project Liberty | 10% | xnor_fanout_two | +7.03% | pass |
| effort model, paths with buffering stages | 15% (largest class bound) | gen_11 | +4.48% | pass |
| effort model, paths with inverting stages | 15% (largest class bound) | waveform_inverting | +4.91% | pass |
| effort model, paths with parity stages | 10% (largest class bound) | xnor_fanout_two | +7.11% | pass |
| OpenSTA, shipped Liberty | reported | fo4_eight_5_rise | +126.54% | - |
| OpenSTA, linear library | reported | fo4_edge_160 | -40.00% | - |

## Stage errors

A path's error is the sum of its stage errors, so a path can pass its gate while single stages stray further. The spread of the stage errors per arc class shows it, and the paths below passed with at least one stage past 10%.

| class | figure | stages | largest | where | median | past 10% |
|---|---|---|---|---|---|---|
| buffering | OpenSTA, project Liberty | 51 | +9.23% | waveform_buffering stage 4 | +0.96% | 0 (0%) |
| buffering | OpenSTA, shipped Liberty | 51 | +66.06% | gen_05 stage 5 | +21.53% | 32 (63%) |
| buffering | OpenSTA, linear library | 51 | -61.93% | gen_02 stage 2 | -12.86% | 26 (51%) |
| buffering | effort model | 51 | +10.35% | waveform_buffering stage 4 | +0.68% | 1 (2%) |
| inverting | OpenSTA, project Liberty | 145 | +24.14% | gen_03 stage 4 | +0.04% | 8 (6%) |
| inverting | OpenSTA, shipped Liberty | 149 | +144.40% | fo4_slow_edge stage 4 | +41.11% | 124 (83%) |
| inverting | OpenSTA, linear library | 145 | -76.57% | waveform_inverting stage 5 | -12.34% | 105 (72%) |
| inverting | effort model | 145 | +23.50% | gen_03 stage 4 | +0.78% | 13 (9%) |
| parity | OpenSTA, project Liberty | 52 | +18.16% | xnor_fanout_four stage 1 | +0.98% | 6 (12%) |
| parity | OpenSTA, shipped Liberty | 52 | +122.72% | xnor_fanout_four stage 5 | +60.00% | 48 (92%) |
| parity | OpenSTA, linear library | 52 | -57.83% | xnor_slow_edge stage 1 | -12.89% | 36 (69%) |
| parity | effort model | 52 | +17.29% | xnor_fanout_four stage 1 | +1.17% | 6 (12%) |

| case | figure | path error | largest stage error | stage |
|---|---|---|---|---|
| fo4_edge_160 | OpenSTA, project Liberty | +2.10% | +10.88% | 3 (INVx1_ASAP7_75t_R rise) |
| fo4_edge_80 | OpenSTA, project Liberty | +3.90% | +13.92% | 2 (INVx1_ASAP7_75t_R rise) |
| fo4_slow_edge | OpenSTA, project Liberty | +2.41% | +12.00% | 3 (INVx1_ASAP7_75t_R fall) |
| gen_01 | OpenSTA, project Liberty | +4.07% | +11.42% | 7 (OAI21xp5_ASAP7_75t_R fall) |
| gen_03 | OpenSTA, project Liberty | +3.51% | +24.14% | 4 (OAI21xp5_ASAP7_75t_R rise) |
| gen_04 | OpenSTA, project Liberty | +3.36% | +15.02% | 7 (AOI22xp5_ASAP7_75t_R rise) |
| waveform_inverting | OpenSTA, project Liberty | +4.26% | +13.48% | 3 (INVx1_ASAP7_75t_R fall) |
| xnor_fanout_four | OpenSTA, project Liberty | +6.29% | +18.16% | 1 (XNOR2xp5_ASAP7_75t_R fall) |
| xnor_fanout_two | OpenSTA, project Liberty | +7.03% | +13.78% | 6 (XNOR2xp5_ASAP7_75t_R fall) |
| aoi22_states | effort model | +2.38% | +10.41% | 5 (INVx1_ASAP7_75t_R fall) |
| fo4_edge_80 | effort model | +4.03% | +13.07% | 2 (INVx1_ASAP7_75t_R rise) |
| fo4_slow_edge | effort model | +2.33% | +12.55% | 2 (INVx1_ASAP7_75t_R rise) |
| gen_01 | effort model | +4.12% | +12.50% | 7 (OAI21xp5_ASAP7_75t_R fall) |
| gen_03 | effort model | +3.58% | +23.50% | 4 (OAI21xp5_ASAP7_75t_R rise) |
| gen_04 | effort model | +3.45% | +17.27% | 7 (AOI22xp5_ASAP7_75t_R rise) |
| gen_12 | effort model | +4.00% | +11.17% | 8 (AOI22xp5_ASAP7_75t_R fall) |
| gen_13 | effort model | +2.48% | +10.72% | 2 (OAI21xp5_ASAP7_75t_R rise) |
| gen_17 | effort model | +2.04% | +10.57% | 4 (AOI22xp5_ASAP7_75t_R rise) |
| waveform_buffering | effort model | +3.29% | +10.35% | 4 (BUFx8_ASAP7_75t_R rise) |
| waveform_inverting | effort model | +4.91% | +15.05% | 3 (INVx1_ASAP7_75t_R fall) |
| xnor_fanout_four | effort model | +6.95% | +17.29% | 1 (XNOR2xp5_ASAP7_75t_R fall) |
| xnor_fanout_two | effort model | +7.11% | +14.82% | 6 (XNOR2xp5_ASAP7_75t_R fall) |

## Class bounds

A class's path bound is committed in `zupathcheck/paths.py` and must be at least its measurement on every run. The measurement is the worst relative delay error of the class's models at the unseen playback points, plus the worst whole-path error of the effort model on the class's calibration cases. These hold only stages of the class, at the conditions the model leaves out: INVx1 at fanout four with no wire, from edges of 10, 80, 160 and 320 ps, a slow edge through large and small loads, a BUFx8 chain up to its largest load, a MAJx2 chain entered at every input, and XNOR2xp5 chains in both senses and at fanout four from a 160 ps edge. There the stage outputs drive real gates, whose late Miller charge stretches the edge, and each stage sees the real output of the stage before it instead of the kit's driver edge.

| class | path bound | measured | worst played-back delay error | where | worst calibration path | case | calibration cases | blocked calibration cases |
|---|---|---|---|---|---|---|---|---|
| buffering | 4% | 3.54% | 1.83% | MAJx2_ASAP7_75t_R B fall at 7.071 ps, 2.036 fF | +1.71% | buffer_chain | 2 | - |
| inverting | 15% | 7.49% | 2.59% | AOI22xp5_ASAP7_75t_R B2 fall at 95.14 ps, 0.5091 fF | +4.91% | waveform_inverting | 5 | - |
| parity | 10% | 9.30% | 2.19% | XNOR2xp5_ASAP7_75t_R B rise at 504.5 ps, 16.29 fF | +7.11% | xnor_fanout_two | 6 | - |

The waveform effect is the change in a stage's delay when the stage is run alone from the kit's driver edge (PreDriver20.5) at the slew that reached it in the path deck.

| class | worst waveform effect | where | stages run alone |
|---|---|---|---|
| buffering | +8.90% | waveform_buffering stage 4 | 4 |
| inverting | +22.78% | fo4_slow_edge stage 3 | 18 |

## Second simulation

| case | ngspice path ps | sum of stages run alone ps | difference | limit |
|---|---|---|---|---|
| fo4_inverters | 50.00 | 54.56 | +9.12% | reported |
| fo4_slow_edge | 88.44 | 96.82 | +9.48% | reported |
| waveform_buffering | 346.98 | 357.33 | +2.98% | reported |
| waveform_inverting | 727.36 | 759.37 | +4.40% | 3%, past, a listed miss |

## Paths

| case | flavours | classes | stages | input | ngspice ps | project ps | % | shipped ps | % | linear ps | % | effort ps | % | effort bound | blocked by |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| aoi22_states | R | inverting | 5 | 20 ps rise | 102.09 | 104.34 | +2.20 | 128.60 | +25.97 | 85.08 | -16.66 | 104.52 | +2.38 | 15.00% | - |
| blocked_fax1 | R | inverting | 4 | 20 ps fall | 72.68 | blocked | blocked | 93.23 | +28.28 | blocked | blocked | blocked | blocked | blocked | zupathcheck:liberty:FAx1_ASAP7_75t_R/tt/present |
| buffer_chain | R | buffering | 5 | 40 ps rise | 488.93 | 496.95 | +1.64 | 565.58 | +15.68 | 392.47 | -19.73 | 497.31 | +1.71 | 4.00% | - |
| fo4_edge_160 | R | inverting | 4 | 160 ps fall | 62.44 | 63.75 | +2.10 | 117.23 | +87.75 | 37.46 | -40.00 | 64.33 | +3.04 | 15.00% | - |
| fo4_edge_80 | R | inverting | 4 | 80 ps rise | 48.45 | 50.33 | +3.90 | 95.09 | +96.29 | 37.46 | -22.67 | 50.40 | +4.03 | 15.00% | - |
| fo4_eight_10_fall | R | inverting | 8 | 10 ps fall | 67.83 | 66.32 | -2.22 | 150.94 | +122.54 | 74.93 | +10.46 | 65.80 | -2.99 | 15.00% | - |
| fo4_eight_10_rise | R | inverting | 8 | 10 ps rise | 66.99 | 65.60 | -2.08 | 149.52 | +123.20 | 74.93 | +11.85 | 65.07 | -2.86 | 15.00% | - |
| fo4_eight_5_fall | R | inverting | 8 | 5 ps fall | 65.94 | 64.02 | -2.91 | 149.09 | +126.11 | 74.93 | +13.63 | 63.41 | -3.84 | 15.00% | - |
| fo4_eight_5_rise | R | inverting | 8 | 5 ps rise | 65.14 | 63.32 | -2.80 | 147.58 | +126.54 | 74.93 | +15.01 | 62.80 | -3.60 | 15.00% | - |
| fo4_eight_5_wire | R | inverting | 8 | 5 ps rise | 103.89 | 101.36 | -2.43 | 184.27 | +77.38 | 96.38 | -7.23 | 101.19 | -2.60 | 15.00% | - |
| fo4_inverters | R | inverting | 6 | 10 ps rise | 50.00 | 49.17 | -1.65 | 110.44 | +120.88 | 56.19 | +12.39 | 48.83 | -2.35 | 15.00% | - |
| fo4_slow_edge | R | inverting | 6 | 320 ps rise | 88.44 | 90.56 | +2.41 | 169.87 | +92.08 | 56.19 | -36.46 | 90.50 | +2.33 | 15.00% | - |
| gen_01 | R | buffering inverting parity | 8 | 5 ps rise | 1618.83 | 1684.65 | +4.07 | 1707.26 | +5.46 | 1108.97 | -31.50 | 1685.48 | +4.12 | 15.00% | - |
| gen_02 | R | buffering inverting parity | 6 | 320 ps fall | 630.74 | 635.68 | +0.78 | 720.09 | +14.17 | 458.21 | -27.35 | 637.70 | +1.10 | 15.00% | - |
| gen_03 | R | buffering inverting parity | 7 | 44.7 ps rise | 590.00 | 610.71 | +3.51 | 683.41 | +15.83 | 485.25 | -17.75 | 611.14 | +3.58 | 15.00% | - |
| gen_04 | R | buffering inverting parity | 7 | 48.6 ps fall | 434.12 | 448.70 | +3.36 | 504.37 | +16.18 | 349.77 | -19.43 | 449.09 | +3.45 | 15.00% | - |
| gen_05 | R | buffering inverting parity | 8 | 37.5 ps rise | 238.51 | 241.21 | +1.13 | 335.71 | +40.75 | 194.26 | -18.55 | 241.24 | +1.15 | 15.00% | - |
| gen_06 | R | buffering inverting | 8 | 13.7 ps fall | 657.27 | 666.59 | +1.42 | 733.06 | +11.53 | 523.62 | -20.33 | 668.67 | +1.73 | 15.00% | - |
| gen_07 | R | buffering inverting parity | 4 | 36.3 ps rise | 218.00 | 219.36 | +0.62 | 263.24 | +20.75 | 174.66 | -19.88 | 220.81 | +1.29 | 15.00% | - |
| gen_08 | R | buffering inverting parity | 8 | 139.4 ps fall | 554.35 | 566.94 | +2.27 | 636.29 | +14.78 | 448.43 | -19.11 | 566.52 | +2.19 | 15.00% | - |
| gen_09 | R | buffering inverting parity | 8 | 9.6 ps rise | 798.01 | 812.63 | +1.83 | 897.54 | +12.47 | 594.02 | -25.56 | 814.22 | +2.03 | 15.00% | - |
| gen_10 | R | buffering inverting parity | 6 | 34 ps fall | 658.38 | 675.03 | +2.53 | 718.34 | +9.11 | 508.83 | -22.71 | 673.38 | +2.28 | 15.00% | - |
| gen_11 | R | buffering inverting parity | 5 | 193.5 ps rise | 399.24 | 413.27 | +3.51 | 471.98 | +18.22 | 259.07 | -35.11 | 417.14 | +4.48 | 15.00% | - |
| gen_12 | R | buffering inverting | 8 | 15.1 ps fall | 635.71 | 655.09 | +3.05 | 698.45 | +9.87 | 479.02 | -24.65 | 661.14 | +4.00 | 15.00% | - |
| gen_13 | R | buffering inverting parity | 8 | 286.4 ps rise | 635.77 | 650.74 | +2.36 | 731.89 | +15.12 | 460.24 | -27.61 | 651.53 | +2.48 | 15.00% | - |
| gen_14 | R | buffering inverting | 4 | 12.6 ps fall | 670.76 | 679.18 | +1.25 | 729.81 | +8.80 | 570.79 | -14.90 | 679.20 | +1.26 | 15.00% | - |
| gen_15 | R | inverting | 5 | 7.4 ps rise | 132.74 | 128.77 | -2.99 | 186.51 | +40.51 | 110.04 | -17.10 | 130.11 | -1.98 | 15.00% | - |
| gen_16 | R | buffering inverting | 8 | 21.2 ps fall | 627.06 | 639.48 | +1.98 | 721.44 | +15.05 | 520.42 | -17.01 | 639.19 | +1.93 | 15.00% | - |
| gen_17 | R | buffering inverting parity | 6 | 82.2 ps rise | 464.95 | 471.21 | +1.35 | 540.26 | +16.20 | 369.46 | -20.54 | 474.42 | +2.04 | 15.00% | - |
| gen_18 | R | buffering inverting parity | 8 | 57.5 ps fall | 371.06 | 375.52 | +1.20 | 476.72 | +28.48 | 278.41 | -24.97 | 377.49 | +1.73 | 15.00% | - |
| gen_19 | R | buffering inverting parity | 4 | 177 ps rise | 393.14 | 394.56 | +0.36 | 448.87 | +14.18 | 306.46 | -22.05 | 397.67 | +1.15 | 15.00% | - |
| gen_20 | R | buffering inverting | 5 | 33.7 ps fall | 516.86 | 520.81 | +0.76 | 569.91 | +10.26 | 458.05 | -11.38 | 518.38 | +0.29 | 15.00% | - |
| maj_chain | R | buffering | 6 | 40 ps rise | 487.45 | 491.85 | +0.90 | 566.64 | +16.24 | 423.68 | -13.08 | 490.95 | +0.72 | 4.00% | - |
| waveform_buffering | R | buffering inverting | 5 | 80 ps fall | 346.98 | 356.66 | +2.79 | 407.79 | +17.53 | 270.17 | -22.14 | 358.39 | +3.29 | 15.00% | - |
| waveform_inverting | R | inverting | 5 | 320 ps rise | 727.36 | 758.35 | +4.26 | 759.87 | +4.47 | 439.26 | -39.61 | 763.06 | +4.91 | 15.00% | - |
| xnor_chain | R | parity | 6 | 20 ps rise | 153.16 | 155.53 | +1.54 | 228.88 | +49.44 | 136.14 | -11.11 | 156.87 | +2.42 | 10.00% | - |
| xnor_fanout_four | R | parity | 6 | 5 ps rise | 129.64 | 137.78 | +6.29 | 275.61 | +112.61 | 114.90 | -11.36 | 138.65 | +6.95 | 10.00% | - |
| xnor_fanout_two | R | parity | 6 | 5 ps fall | 76.28 | 81.64 | +7.03 | 161.02 | +111.10 | 79.39 | +4.09 | 81.70 | +7.11 | 10.00% | - |
| xnor_follow | R | parity | 5 | 20 ps rise | 214.81 | 214.14 | -0.31 | 275.19 | +28.11 | 190.75 | -11.20 | 214.75 | -0.03 | 10.00% | - |
| xnor_follow_slow | R | parity | 4 | 160 ps fall | 122.03 | 121.66 | -0.30 | 223.59 | +83.22 | 89.64 | -26.54 | 121.95 | -0.07 | 10.00% | - |
| xnor_slow_edge | R | parity | 4 | 160 ps fall | 115.73 | 111.67 | -3.50 | 197.12 | +70.33 | 74.46 | -35.66 | 112.40 | -2.87 | 10.00% | - |

Blocked paths were simulated. A path through a cell that is not written cannot be timed on the project's libraries or by the effort model. A path through an arc whose model was left out is timed and gated on the project's Liberty, and only the linear library and the effort model wait for its row in the list of unmet figures to be closed.

The stage table, the histograms and the list of unmet figures are in the full report, `build/report/correlation.md`.
