# Path correlation

Generated on 2026-12-20 by `python -m zupathcheck report` (make report) at TT from 47 cases in tests/cases at commit 3225e67, with ngspice-45 : Circuit level simulation program and OpenSTA 3.1.0. Each path was simulated in ngspice at transistor level and timed by OpenSTA on three libraries. The effort model predicted it stage by stage from the case's input slew. Errors are against ngspice, and a stage's delay is the difference of the arrivals at its input and output.

## Gates

| figure | bound | worst path | error | verdict |
|---|---|---|---|---|
| OpenSTA, project Liberty | 10% | light_oai_aoi_slow | +8.68% | pass |
| effort model, paths with buffering stages | 15% (largest class bound) | gen_11 | +4.51% | pass |
| effort model, paths with inverting stages | 15% (largest class bound) | light_inverters_fast | -9.49% | pass |
| effort model, paths with parity stages | 10% (largest class bound) | xnor_fanout_two | +7.42% | pass |
| OpenSTA, shipped Liberty | reported | fo4_eight_5_rise | +126.54% | - |
| OpenSTA, linear library | reported | light_inverters_fast | +118.98% | - |

## Stage errors

A path's error is the sum of its stage errors, so a path can pass its gate while single stages stray further. The spread of the stage errors per arc class shows it, and the paths below passed with at least one stage past 10%.

| class | figure | stages | largest | where | median | past 10% |
|---|---|---|---|---|---|---|
| buffering | OpenSTA, project Liberty | 57 | +19.76% | light_xnor_maj_slow stage 2 | +0.81% | 1 (2%) |
| buffering | OpenSTA, shipped Liberty | 57 | +96.07% | light_xnor_maj_fast stage 6 | +27.62% | 38 (67%) |
| buffering | OpenSTA, linear library | 57 | -62.13% | gen_02 stage 2 | -9.02% | 33 (58%) |
| buffering | effort model | 57 | +20.39% | light_xnor_maj_slow stage 2 | +0.24% | 1 (2%) |
| inverting | OpenSTA, project Liberty | 169 | +27.44% | light_oai_aoi_slow stage 3 | +0.80% | 12 (7%) |
| inverting | OpenSTA, shipped Liberty | 173 | +144.40% | fo4_slow_edge stage 4 | +50.34% | 148 (86%) |
| inverting | OpenSTA, linear library | 169 | +136.82% | light_inverters_fast stage 2 | -8.12% | 129 (76%) |
| inverting | effort model | 169 | +26.71% | light_oai_aoi_slow stage 3 | +0.39% | 20 (12%) |
| parity | OpenSTA, project Liberty | 58 | +18.14% | xnor_fanout_four stage 1 | +1.01% | 6 (10%) |
| parity | OpenSTA, shipped Liberty | 58 | +122.65% | xnor_fanout_four stage 5 | +63.10% | 54 (93%) |
| parity | OpenSTA, linear library | 58 | -72.59% | light_xnor_maj_slow stage 1 | -12.85% | 42 (72%) |
| parity | effort model | 58 | +17.29% | xnor_fanout_four stage 1 | +0.69% | 6 (10%) |

| case | figure | path error | largest stage error | stage |
|---|---|---|---|---|
| fo4_edge_160 | OpenSTA, project Liberty | +2.09% | +10.86% | 3 (INVx1_ASAP7_75t_R rise) |
| fo4_edge_80 | OpenSTA, project Liberty | +3.88% | +13.91% | 2 (INVx1_ASAP7_75t_R rise) |
| fo4_slow_edge | OpenSTA, project Liberty | +2.38% | +11.95% | 3 (INVx1_ASAP7_75t_R fall) |
| gen_01 | OpenSTA, project Liberty | +4.09% | +11.42% | 7 (OAI21xp5_ASAP7_75t_R fall) |
| gen_03 | OpenSTA, project Liberty | +3.51% | +24.14% | 4 (OAI21xp5_ASAP7_75t_R rise) |
| gen_04 | OpenSTA, project Liberty | +3.36% | +15.02% | 7 (AOI22xp5_ASAP7_75t_R rise) |
| light_inverters_fast | OpenSTA, project Liberty | +4.53% | +13.37% | 2 (INVx1_ASAP7_75t_R rise) |
| light_oai_aoi_slow | OpenSTA, project Liberty | +8.68% | +27.44% | 3 (OAI21xp5_ASAP7_75t_R fall) |
| light_xnor_maj_slow | OpenSTA, project Liberty | +4.09% | +19.76% | 2 (MAJx2_ASAP7_75t_R rise) |
| waveform_inverting | OpenSTA, project Liberty | +4.31% | +13.45% | 3 (INVx1_ASAP7_75t_R fall) |
| xnor_fanout_four | OpenSTA, project Liberty | +6.27% | +18.14% | 1 (XNOR2xp5_ASAP7_75t_R fall) |
| xnor_fanout_two | OpenSTA, project Liberty | +7.02% | +13.76% | 6 (XNOR2xp5_ASAP7_75t_R fall) |
| aoi22_states | effort model | +2.36% | +10.34% | 5 (INVx1_ASAP7_75t_R fall) |
| fo4_edge_80 | effort model | +3.71% | +12.77% | 2 (INVx1_ASAP7_75t_R rise) |
| fo4_slow_edge | effort model | +2.44% | +12.42% | 2 (INVx1_ASAP7_75t_R rise) |
| gen_01 | effort model | +4.21% | +12.57% | 7 (OAI21xp5_ASAP7_75t_R fall) |
| gen_03 | effort model | +3.54% | +23.23% | 4 (OAI21xp5_ASAP7_75t_R rise) |
| gen_04 | effort model | +3.13% | +17.32% | 7 (AOI22xp5_ASAP7_75t_R rise) |
| gen_12 | effort model | +3.98% | +11.32% | 8 (AOI22xp5_ASAP7_75t_R fall) |
| gen_13 | effort model | +2.16% | +10.56% | 2 (OAI21xp5_ASAP7_75t_R rise) |
| gen_17 | effort model | +1.95% | +10.41% | 4 (AOI22xp5_ASAP7_75t_R rise) |
| light_inverters_fast | effort model | -9.49% | -16.41% | 5 (INVx1_ASAP7_75t_R fall) |
| light_inverters_slow | effort model | -2.58% | -15.98% | 6 (INVx1_ASAP7_75t_R fall) |
| light_oai_aoi_slow | effort model | +8.63% | +26.71% | 3 (OAI21xp5_ASAP7_75t_R fall) |
| light_xnor_maj_slow | effort model | +3.74% | +20.39% | 2 (MAJx2_ASAP7_75t_R rise) |
| waveform_inverting | effort model | +5.03% | +15.00% | 3 (INVx1_ASAP7_75t_R fall) |
| xnor_fanout_four | effort model | +6.95% | +17.29% | 1 (XNOR2xp5_ASAP7_75t_R fall) |
| xnor_fanout_two | effort model | +7.42% | +15.25% | 6 (XNOR2xp5_ASAP7_75t_R fall) |

## Class bounds

A class's path bound is committed in `zupathcheck/paths.py` and must be at least its measurement on every run. The measurement is the worst relative delay error of the class's models at the unseen playback points, plus the worst whole-path error of the effort model on the class's calibration cases. These hold only stages of the class, at the conditions the model leaves out: INVx1 at fanout four with no wire, from edges of 10, 80, 160 and 320 ps, a slow edge through large and small loads, a BUFx8 chain up to its largest load, a MAJx2 chain entered at every input, and XNOR2xp5 chains in both senses and at fanout four from a 160 ps edge. There the stage outputs drive real gates, whose late Miller charge stretches the edge, and each stage sees the real output of the stage before it instead of the kit's driver edge.

| class | path bound | measured | worst played-back delay error | where | worst calibration path | case | calibration cases | blocked calibration cases |
|---|---|---|---|---|---|---|---|---|
| buffering | 4% | 3.91% | 2.38% | MAJx2_ASAP7_75t_R A rise at 494.8 ps, 115.2 fF | +1.52% | buffer_chain | 2 | - |
| inverting | 15% | 7.35% | 2.32% | AOI22xp5_ASAP7_75t_R B1 rise at 95.14 ps, 16.29 fF | +5.03% | waveform_inverting | 5 | - |
| parity | 10% | 9.81% | 2.39% | XNOR2xp5_ASAP7_75t_R A rise at 113.1 ps, 28.8 fF | +7.42% | xnor_fanout_two | 6 | - |

The waveform effect is the change in a stage's delay when the stage is run alone from the kit's driver edge (PreDriver20.5) at the slew that reached it in the path deck.

| class | worst waveform effect | where | stages run alone |
|---|---|---|---|
| buffering | +8.90% | waveform_buffering stage 4 | 4 |
| inverting | +22.78% | fo4_slow_edge stage 3 | 18 |

## Second simulation

| case | ngspice path ps | sum of stages run alone ps | difference | limit |
|---|---|---|---|---|
| fo4_inverters | 50.00 | 54.56 | +9.13% | reported |
| fo4_slow_edge | 88.44 | 96.83 | +9.49% | reported |
| waveform_buffering | 346.98 | 357.34 | +2.98% | reported |
| waveform_inverting | 727.36 | 759.37 | +4.40% | 3%, past, a listed miss |

## Paths

| case | flavours | classes | stages | input | ngspice ps | project ps | % | shipped ps | % | linear ps | % | effort ps | % | effort bound | blocked by |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| aoi22_states | R | inverting | 5 | 20 ps rise | 102.09 | 104.31 | +2.17 | 128.60 | +25.97 | 84.66 | -17.07 | 104.50 | +2.36 | 15.00% | - |
| blocked_fax1 | R | inverting | 4 | 20 ps fall | 72.68 | blocked | blocked | 93.23 | +28.28 | blocked | blocked | blocked | blocked | blocked | zupathcheck:liberty:FAx1_ASAP7_75t_R/tt/present |
| buffer_chain | R | buffering | 5 | 40 ps rise | 488.93 | 497.49 | +1.75 | 565.58 | +15.68 | 392.67 | -19.69 | 496.38 | +1.52 | 4.00% | - |
| fo4_edge_160 | R | inverting | 4 | 160 ps fall | 62.44 | 63.74 | +2.09 | 117.23 | +87.75 | 37.43 | -40.05 | 64.13 | +2.70 | 15.00% | - |
| fo4_edge_80 | R | inverting | 4 | 80 ps rise | 48.45 | 50.32 | +3.88 | 95.09 | +96.29 | 37.43 | -22.74 | 50.24 | +3.71 | 15.00% | - |
| fo4_eight_10_fall | R | inverting | 8 | 10 ps fall | 67.83 | 66.31 | -2.24 | 150.94 | +122.53 | 74.86 | +10.36 | 65.68 | -3.17 | 15.00% | - |
| fo4_eight_10_rise | R | inverting | 8 | 10 ps rise | 66.99 | 65.59 | -2.09 | 149.52 | +123.21 | 74.86 | +11.75 | 64.95 | -3.04 | 15.00% | - |
| fo4_eight_5_fall | R | inverting | 8 | 5 ps fall | 65.94 | 64.01 | -2.94 | 149.09 | +126.10 | 74.86 | +13.52 | 63.27 | -4.05 | 15.00% | - |
| fo4_eight_5_rise | R | inverting | 8 | 5 ps rise | 65.14 | 63.31 | -2.82 | 147.58 | +126.54 | 74.86 | +14.91 | 62.67 | -3.81 | 15.00% | - |
| fo4_eight_5_wire | R | inverting | 8 | 5 ps rise | 103.88 | 101.35 | -2.44 | 184.27 | +77.38 | 96.31 | -7.29 | 101.02 | -2.75 | 15.00% | - |
| fo4_inverters | R | inverting | 6 | 10 ps rise | 50.00 | 49.17 | -1.67 | 110.44 | +120.89 | 56.14 | +12.29 | 48.74 | -2.51 | 15.00% | - |
| fo4_slow_edge | R | inverting | 6 | 320 ps rise | 88.44 | 90.54 | +2.38 | 169.87 | +92.08 | 56.14 | -36.52 | 90.60 | +2.44 | 15.00% | - |
| gen_01 | R | buffering inverting parity | 8 | 5 ps rise | 1618.83 | 1685.05 | +4.09 | 1707.26 | +5.46 | 1109.71 | -31.45 | 1686.97 | +4.21 | 15.00% | - |
| gen_02 | R | buffering inverting parity | 6 | 320 ps fall | 630.74 | 635.67 | +0.78 | 720.09 | +14.17 | 459.12 | -27.21 | 637.79 | +1.12 | 15.00% | - |
| gen_03 | R | buffering inverting parity | 7 | 44.7 ps rise | 590.00 | 610.70 | +3.51 | 683.41 | +15.83 | 485.81 | -17.66 | 610.87 | +3.54 | 15.00% | - |
| gen_04 | R | buffering inverting parity | 7 | 48.6 ps fall | 434.12 | 448.69 | +3.36 | 504.37 | +16.18 | 349.78 | -19.43 | 447.70 | +3.13 | 15.00% | - |
| gen_05 | R | buffering inverting parity | 8 | 37.5 ps rise | 238.51 | 241.21 | +1.13 | 335.71 | +40.75 | 193.42 | -18.91 | 240.87 | +0.99 | 15.00% | - |
| gen_06 | R | buffering inverting | 8 | 13.7 ps fall | 657.27 | 666.59 | +1.42 | 733.06 | +11.53 | 523.74 | -20.32 | 667.56 | +1.57 | 15.00% | - |
| gen_07 | R | buffering inverting parity | 4 | 36.3 ps rise | 218.00 | 219.36 | +0.62 | 263.24 | +20.75 | 174.25 | -20.07 | 220.78 | +1.28 | 15.00% | - |
| gen_08 | R | buffering inverting parity | 8 | 139.4 ps fall | 554.35 | 566.96 | +2.27 | 636.29 | +14.78 | 448.16 | -19.16 | 564.77 | +1.88 | 15.00% | - |
| gen_09 | R | buffering inverting parity | 8 | 9.6 ps rise | 798.01 | 812.62 | +1.83 | 897.54 | +12.47 | 594.13 | -25.55 | 813.34 | +1.92 | 15.00% | - |
| gen_10 | R | buffering inverting parity | 6 | 34 ps fall | 658.38 | 675.17 | +2.55 | 718.34 | +9.11 | 508.93 | -22.70 | 671.60 | +2.01 | 15.00% | - |
| gen_11 | R | buffering inverting parity | 5 | 193.5 ps rise | 399.24 | 413.27 | +3.51 | 471.98 | +18.22 | 258.86 | -35.16 | 417.25 | +4.51 | 15.00% | - |
| gen_12 | R | buffering inverting | 8 | 15.1 ps fall | 635.71 | 655.07 | +3.05 | 698.45 | +9.87 | 478.55 | -24.72 | 661.03 | +3.98 | 15.00% | - |
| gen_13 | R | buffering inverting parity | 8 | 286.4 ps rise | 635.76 | 650.77 | +2.36 | 731.89 | +15.12 | 460.11 | -27.63 | 649.49 | +2.16 | 15.00% | - |
| gen_14 | R | buffering inverting | 4 | 12.6 ps fall | 670.77 | 679.18 | +1.25 | 729.81 | +8.80 | 572.32 | -14.68 | 679.27 | +1.27 | 15.00% | - |
| gen_15 | R | inverting | 5 | 7.4 ps rise | 132.74 | 128.77 | -2.99 | 186.51 | +40.51 | 109.56 | -17.46 | 130.25 | -1.88 | 15.00% | - |
| gen_16 | R | buffering inverting | 8 | 21.2 ps fall | 627.05 | 639.47 | +1.98 | 721.44 | +15.05 | 520.48 | -17.00 | 636.48 | +1.50 | 15.00% | - |
| gen_17 | R | buffering inverting parity | 6 | 82.2 ps rise | 464.95 | 471.20 | +1.34 | 540.26 | +16.20 | 369.82 | -20.46 | 474.02 | +1.95 | 15.00% | - |
| gen_18 | R | buffering inverting parity | 8 | 57.5 ps fall | 371.06 | 375.52 | +1.20 | 476.72 | +28.48 | 278.19 | -25.03 | 376.52 | +1.47 | 15.00% | - |
| gen_19 | R | buffering inverting parity | 4 | 177 ps rise | 393.14 | 394.71 | +0.40 | 448.87 | +14.17 | 306.07 | -22.15 | 398.12 | +1.27 | 15.00% | - |
| gen_20 | R | buffering inverting | 5 | 33.7 ps fall | 516.85 | 520.81 | +0.76 | 569.91 | +10.27 | 458.57 | -11.28 | 516.87 | +0.00 | 15.00% | - |
| light_inverters_fast | R | inverting | 6 | 5 ps rise | 18.09 | 18.91 | +4.53 | 40.41 | +123.42 | 39.61 | +118.98 | 16.37 | -9.49 | 15.00% | - |
| light_inverters_slow | R | inverting | 6 | 320 ps fall | 41.44 | 41.66 | +0.52 | 81.77 | +97.30 | 39.61 | -4.42 | 40.37 | -2.58 | 15.00% | - |
| light_oai_aoi_fast | R | inverting | 6 | 5 ps fall | 39.94 | 40.10 | +0.40 | 62.46 | +56.37 | 52.05 | +30.33 | 39.82 | -0.31 | 15.00% | - |
| light_oai_aoi_slow | R | inverting | 6 | 320 ps rise | 73.17 | 79.53 | +8.68 | 125.60 | +71.65 | 56.89 | -22.25 | 79.49 | +8.63 | 15.00% | - |
| light_xnor_maj_fast | R | buffering parity | 6 | 5 ps rise | 60.02 | 59.97 | -0.09 | 118.72 | +97.80 | 80.63 | +34.33 | 58.29 | -2.89 | 10.00% | - |
| light_xnor_maj_slow | R | buffering parity | 6 | 320 ps fall | 93.22 | 97.03 | +4.09 | 167.88 | +80.09 | 78.29 | -16.01 | 96.70 | +3.74 | 10.00% | - |
| maj_chain | R | buffering | 6 | 40 ps rise | 487.45 | 491.86 | +0.90 | 566.64 | +16.24 | 423.68 | -13.08 | 489.52 | +0.42 | 4.00% | - |
| waveform_buffering | R | buffering inverting | 5 | 80 ps fall | 346.98 | 356.66 | +2.79 | 407.79 | +17.53 | 270.07 | -22.16 | 357.52 | +3.04 | 15.00% | - |
| waveform_inverting | R | inverting | 5 | 320 ps rise | 727.36 | 758.70 | +4.31 | 759.87 | +4.47 | 439.61 | -39.56 | 763.94 | +5.03 | 15.00% | - |
| xnor_chain | R | parity | 6 | 20 ps rise | 153.16 | 155.53 | +1.54 | 228.88 | +49.43 | 135.95 | -11.24 | 156.49 | +2.17 | 10.00% | - |
| xnor_fanout_four | R | parity | 6 | 5 ps rise | 129.63 | 137.77 | +6.27 | 275.61 | +112.61 | 114.45 | -11.72 | 138.64 | +6.95 | 10.00% | - |
| xnor_fanout_two | R | parity | 6 | 5 ps fall | 76.28 | 81.63 | +7.02 | 161.02 | +111.09 | 78.88 | +3.41 | 81.94 | +7.42 | 10.00% | - |
| xnor_follow | R | parity | 5 | 20 ps rise | 214.80 | 214.13 | -0.31 | 275.19 | +28.11 | 190.72 | -11.21 | 214.53 | -0.13 | 10.00% | - |
| xnor_follow_slow | R | parity | 4 | 160 ps fall | 122.03 | 121.65 | -0.31 | 223.59 | +83.22 | 89.44 | -26.71 | 122.03 | -0.01 | 10.00% | - |
| xnor_slow_edge | R | parity | 4 | 160 ps fall | 115.73 | 111.67 | -3.51 | 197.12 | +70.33 | 74.29 | -35.81 | 112.33 | -2.94 | 10.00% | - |

Blocked paths were simulated. A path through a cell that is not written cannot be timed on the project's libraries or by the effort model. A path through an arc whose model was left out is timed and gated on the project's Liberty, and only the linear library and the effort model wait for its row in the list of unmet figures to be closed.

The stage table, the histograms and the list of unmet figures are in the full report, `build/report/correlation.md`.
