# Path correlation

Generated on 2026-12-21 by `python -m zupathcheck report` (make report) at TT from 52 of the 52 cases in tests/cases at commit 18f816d, with ngspice-45 : Circuit level simulation program and OpenSTA 3.1.0. Each path was simulated in ngspice at transistor level and timed by OpenSTA on three libraries. The effort model predicted it stage by stage from the case's input slew. Errors are against ngspice, and a stage's delay is the difference of the arrivals at its input and output.

## Gates

| figure | bound | worst path | error | verdict |
|---|---|---|---|---|
| OpenSTA, project Liberty | 10% | light_oai_aoi_slow | +8.71% | pass |
| effort model, paths with buffering stages | 15% (largest class bound) | gen_01 | +4.80% | pass |
| effort model, paths with inverting stages | 15% (largest class bound) | light_oai_aoi_slow | +9.09% | pass |
| effort model, paths with parity stages | 10% (largest class bound) | xnor_fanout_two | +7.68% | pass |
| OpenSTA, shipped Liberty | reported | fo4_eight_5_rise | +126.54% | - |
| OpenSTA, linear library | reported | light_inverters_fast | +119.01% | - |

## Stage errors

A path's error is the sum of its stage errors, so a path can pass its gate while single stages stray further. The spread of the stage errors per arc class shows it, and the paths below passed with at least one stage past 10%.

| class | figure | stages | largest | where | median | past 10% |
|---|---|---|---|---|---|---|
| buffering | OpenSTA, project Liberty | 57 | +19.77% | light_xnor_maj_slow stage 2 | +0.81% | 1 (2%) |
| buffering | OpenSTA, shipped Liberty | 57 | +96.07% | light_xnor_maj_fast stage 6 | +27.62% | 38 (67%) |
| buffering | OpenSTA, linear library | 57 | -62.18% | gen_02 stage 2 | -8.99% | 33 (58%) |
| buffering | effort model | 57 | +20.91% | light_xnor_maj_slow stage 2 | +0.90% | 1 (2%) |
| inverting | OpenSTA, project Liberty | 189 | +27.49% | light_oai_aoi_slow stage 3 | +1.03% | 17 (9%) |
| inverting | OpenSTA, shipped Liberty | 189 | +144.40% | fo4_slow_edge stage 4 | +56.96% | 163 (86%) |
| inverting | OpenSTA, linear library | 187 | +136.87% | light_inverters_fast stage 2 | -8.70% | 140 (75%) |
| inverting | effort model | 187 | +27.41% | light_oai_aoi_slow stage 2 | +1.02% | 20 (11%) |
| parity | OpenSTA, project Liberty | 67 | +18.14% | xnor_fanout_four stage 1 | +0.97% | 6 (9%) |
| parity | OpenSTA, shipped Liberty | 67 | +183.88% | fa_sum_slow_edge stage 1 | +60.65% | 63 (94%) |
| parity | OpenSTA, linear library | 60 | -72.61% | light_xnor_maj_slow stage 1 | -12.43% | 42 (70%) |
| parity | effort model | 60 | +16.99% | xnor_fanout_four stage 1 | +0.98% | 6 (10%) |

| case | figure | path error | largest stage error | stage |
|---|---|---|---|---|
| fa_carry_fanout_sn_loaded | OpenSTA, project Liberty | +4.50% | +10.88% | 2 (FAx1_ASAP7_75t_R fall) |
| fa_ripple_carry | OpenSTA, project Liberty | +7.89% | +17.29% | 4 (INVx1_ASAP7_75t_R rise) |
| fo4_edge_160 | OpenSTA, project Liberty | +2.09% | +10.86% | 3 (INVx1_ASAP7_75t_R rise) |
| fo4_edge_80 | OpenSTA, project Liberty | +3.88% | +13.91% | 2 (INVx1_ASAP7_75t_R rise) |
| fo4_slow_edge | OpenSTA, project Liberty | +2.38% | +11.95% | 3 (INVx1_ASAP7_75t_R fall) |
| gen_01 | OpenSTA, project Liberty | +4.05% | +11.42% | 7 (OAI21xp5_ASAP7_75t_R fall) |
| gen_03 | OpenSTA, project Liberty | +3.51% | +24.14% | 4 (OAI21xp5_ASAP7_75t_R rise) |
| gen_04 | OpenSTA, project Liberty | +3.42% | +15.14% | 7 (AOI22xp5_ASAP7_75t_R rise) |
| gen_12 | OpenSTA, project Liberty | +3.24% | +10.09% | 8 (AOI22xp5_ASAP7_75t_R fall) |
| light_inverters_fast | OpenSTA, project Liberty | +4.52% | +13.35% | 2 (INVx1_ASAP7_75t_R rise) |
| light_oai_aoi_slow | OpenSTA, project Liberty | +8.71% | +27.49% | 3 (OAI21xp5_ASAP7_75t_R fall) |
| light_xnor_maj_slow | OpenSTA, project Liberty | +4.10% | +19.77% | 2 (MAJx2_ASAP7_75t_R rise) |
| waveform_inverting | OpenSTA, project Liberty | +4.34% | +13.47% | 3 (INVx1_ASAP7_75t_R fall) |
| xnor_fanout_four | OpenSTA, project Liberty | +6.27% | +18.14% | 1 (XNOR2xp5_ASAP7_75t_R fall) |
| xnor_fanout_two | OpenSTA, project Liberty | +7.21% | +14.16% | 6 (XNOR2xp5_ASAP7_75t_R fall) |
| aoi22_states | effort model | +2.53% | +10.33% | 5 (INVx1_ASAP7_75t_R fall) |
| fa_ripple_carry | effort model | +7.15% | +17.08% | 4 (INVx1_ASAP7_75t_R rise) |
| fo4_edge_80 | effort model | +4.00% | +12.24% | 2 (INVx1_ASAP7_75t_R rise) |
| fo4_slow_edge | effort model | +2.94% | +12.18% | 2 (INVx1_ASAP7_75t_R rise) |
| gen_01 | effort model | +4.80% | +12.72% | 7 (OAI21xp5_ASAP7_75t_R fall) |
| gen_03 | effort model | +3.72% | +22.55% | 4 (OAI21xp5_ASAP7_75t_R rise) |
| gen_04 | effort model | +3.57% | +16.60% | 7 (AOI22xp5_ASAP7_75t_R rise) |
| gen_12 | effort model | +4.06% | +10.32% | 8 (AOI22xp5_ASAP7_75t_R fall) |
| gen_13 | effort model | +2.82% | +10.71% | 2 (OAI21xp5_ASAP7_75t_R rise) |
| gen_17 | effort model | +2.14% | +10.14% | 4 (AOI22xp5_ASAP7_75t_R rise) |
| light_inverters_slow | effort model | -0.86% | +11.03% | 3 (INVx1_ASAP7_75t_R rise) |
| light_oai_aoi_slow | effort model | +9.09% | +27.41% | 2 (AOI22xp5_ASAP7_75t_R rise) |
| light_xnor_maj_slow | effort model | +3.94% | +20.91% | 2 (MAJx2_ASAP7_75t_R rise) |
| waveform_inverting | effort model | +5.30% | +15.58% | 3 (INVx1_ASAP7_75t_R fall) |
| xnor_fanout_four | effort model | +6.97% | +16.99% | 1 (XNOR2xp5_ASAP7_75t_R fall) |
| xnor_fanout_two | effort model | +7.68% | +15.57% | 6 (XNOR2xp5_ASAP7_75t_R fall) |

## Class bounds

A class's path bound is committed in `zupathcheck/paths.py` and must be at least its measurement on every run. The measurement is the worst relative delay error of the class's models at the unseen playback points, plus the worst whole-path error of the effort model on the class's calibration cases. These hold only stages of the class, at the conditions the model leaves out: INVx1 at fanout four with no wire, from edges of 10, 80, 160 and 320 ps, a slow edge through large and small loads, a BUFx8 chain up to its largest load, a MAJx2 chain entered at every input, and XNOR2xp5 chains in both senses and at fanout four from a 160 ps edge. There the stage outputs drive real gates, whose late Miller charge stretches the edge, and each stage sees the real output of the stage before it instead of the kit's driver edge.

| class | path bound | measured | worst played-back delay error | where | worst calibration path | case | calibration cases | blocked calibration cases |
|---|---|---|---|---|---|---|---|---|
| buffering | 4% | 3.96% | 2.04% | MAJx2_ASAP7_75t_R A fall at 28.28 ps, 0.9103 fF | +1.92% | buffer_chain | 2 | - |
| inverting | 15% | 8.16% | 2.86% | AOI22xp5_ASAP7_75t_R B2 fall at 637.1 ps, 28.8 fF | +5.30% | waveform_inverting | 5 | - |
| parity | 10% | 9.97% | 2.29% | XNOR2xp5_ASAP7_75t_R A rise at 1123 ps, 28.8 fF | +7.68% | xnor_fanout_two | 6 | - |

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
| aoi22_states | R | inverting | 5 | 20 ps rise | 102.09 | 104.39 | +2.25 | 128.60 | +25.97 | 84.65 | -17.08 | 104.68 | +2.53 | 15.00% | - |
| buffer_chain | R | buffering | 5 | 40 ps rise | 488.93 | 497.53 | +1.76 | 565.58 | +15.68 | 392.77 | -19.67 | 498.31 | +1.92 | 4.00% | - |
| fa_carry_fanout_sn_loaded | R | inverting | 5 | 80 ps fall | 117.83 | 123.12 | +4.50 | 177.15 | +50.35 | 82.92 | -29.63 | 123.25 | +4.60 | 15.00% | - |
| fa_carry_fanout_sn_open | R | inverting | 5 | 20 ps rise | 96.49 | 96.54 | +0.06 | 158.02 | +63.77 | 78.46 | -18.69 | 96.75 | +0.28 | 15.00% | - |
| fa_ripple_carry | R | inverting | 6 | 40 ps rise | 81.52 | 87.95 | +7.89 | 133.54 | +63.82 | 70.98 | -12.92 | 87.35 | +7.15 | 15.00% | - |
| fa_sum_chain | R | parity | 5 | 20 ps rise | 162.02 | 163.22 | +0.74 | 327.43 | +102.10 | blocked | blocked | blocked | blocked | blocked | plan:models:FAx1_ASAP7_75t_R/CI/A*B |
| fa_sum_con_loaded | R | inverting parity | 4 | 20 ps rise | 67.92 | 69.04 | +1.64 | 101.88 | +49.99 | 61.04 | -10.13 | 69.03 | +1.63 | 15.00% | - |
| fa_sum_slow_edge | R | inverting parity | 4 | 320 ps fall | 798.25 | 828.48 | +3.79 | 1227.92 | +53.83 | blocked | blocked | blocked | blocked | blocked | plan:models:FAx1_ASAP7_75t_R/CI/A*B |
| fo4_edge_160 | R | inverting | 4 | 160 ps fall | 62.44 | 63.74 | +2.09 | 117.23 | +87.75 | 37.43 | -40.05 | 63.98 | +2.46 | 15.00% | - |
| fo4_edge_80 | R | inverting | 4 | 80 ps rise | 48.45 | 50.32 | +3.88 | 95.09 | +96.29 | 37.43 | -22.73 | 50.38 | +4.00 | 15.00% | - |
| fo4_eight_10_fall | R | inverting | 8 | 10 ps fall | 67.83 | 66.31 | -2.24 | 150.94 | +122.53 | 74.87 | +10.37 | 66.88 | -1.40 | 15.00% | - |
| fo4_eight_10_rise | R | inverting | 8 | 10 ps rise | 66.99 | 65.59 | -2.09 | 149.52 | +123.21 | 74.87 | +11.76 | 66.15 | -1.25 | 15.00% | - |
| fo4_eight_5_fall | R | inverting | 8 | 5 ps fall | 65.94 | 64.01 | -2.94 | 149.09 | +126.10 | 74.87 | +13.53 | 64.51 | -2.17 | 15.00% | - |
| fo4_eight_5_rise | R | inverting | 8 | 5 ps rise | 65.14 | 63.31 | -2.82 | 147.58 | +126.54 | 74.87 | +14.92 | 63.90 | -1.92 | 15.00% | - |
| fo4_eight_5_wire | R | inverting | 8 | 5 ps rise | 103.88 | 101.35 | -2.44 | 184.27 | +77.38 | 96.32 | -7.28 | 101.97 | -1.84 | 15.00% | - |
| fo4_inverters | R | inverting | 6 | 10 ps rise | 50.00 | 49.17 | -1.67 | 110.44 | +120.89 | 56.15 | +12.30 | 49.58 | -0.83 | 15.00% | - |
| fo4_slow_edge | R | inverting | 6 | 320 ps rise | 88.44 | 90.54 | +2.38 | 169.87 | +92.08 | 56.15 | -36.51 | 91.04 | +2.94 | 15.00% | - |
| gen_01 | R | buffering inverting parity | 8 | 5 ps rise | 1618.83 | 1684.41 | +4.05 | 1707.26 | +5.46 | 1109.86 | -31.44 | 1696.58 | +4.80 | 15.00% | - |
| gen_02 | R | buffering inverting parity | 6 | 320 ps fall | 630.74 | 635.53 | +0.76 | 720.09 | +14.17 | 459.09 | -27.21 | 639.49 | +1.39 | 15.00% | - |
| gen_03 | R | buffering inverting parity | 7 | 44.7 ps rise | 590.00 | 610.70 | +3.51 | 683.41 | +15.83 | 485.97 | -17.63 | 611.94 | +3.72 | 15.00% | - |
| gen_04 | R | buffering inverting parity | 7 | 48.6 ps fall | 434.12 | 448.96 | +3.42 | 504.37 | +16.18 | 349.78 | -19.43 | 449.60 | +3.57 | 15.00% | - |
| gen_05 | R | buffering inverting parity | 8 | 37.5 ps rise | 238.51 | 241.26 | +1.15 | 335.71 | +40.75 | 193.41 | -18.91 | 241.17 | +1.11 | 15.00% | - |
| gen_06 | R | buffering inverting | 8 | 13.7 ps fall | 657.27 | 666.59 | +1.42 | 733.06 | +11.53 | 523.80 | -20.31 | 670.97 | +2.08 | 15.00% | - |
| gen_07 | R | buffering inverting parity | 4 | 36.3 ps rise | 218.00 | 219.42 | +0.65 | 263.24 | +20.75 | 174.25 | -20.07 | 221.20 | +1.47 | 15.00% | - |
| gen_08 | R | buffering inverting parity | 8 | 139.4 ps fall | 554.35 | 567.00 | +2.28 | 636.29 | +14.78 | 448.19 | -19.15 | 567.74 | +2.41 | 15.00% | - |
| gen_09 | R | buffering inverting parity | 8 | 9.6 ps rise | 798.01 | 814.63 | +2.08 | 897.54 | +12.47 | 594.15 | -25.55 | 815.45 | +2.18 | 15.00% | - |
| gen_10 | R | buffering inverting parity | 6 | 34 ps fall | 658.38 | 675.23 | +2.56 | 718.34 | +9.11 | 508.99 | -22.69 | 674.06 | +2.38 | 15.00% | - |
| gen_11 | R | buffering inverting parity | 5 | 193.5 ps rise | 399.24 | 413.27 | +3.51 | 471.98 | +18.22 | 258.88 | -35.16 | 417.07 | +4.47 | 15.00% | - |
| gen_12 | R | buffering inverting | 8 | 15.1 ps fall | 635.71 | 656.30 | +3.24 | 698.45 | +9.87 | 478.58 | -24.72 | 661.54 | +4.06 | 15.00% | - |
| gen_13 | R | buffering inverting parity | 8 | 286.4 ps rise | 635.76 | 651.22 | +2.43 | 731.89 | +15.12 | 460.03 | -27.64 | 653.72 | +2.82 | 15.00% | - |
| gen_14 | R | buffering inverting | 4 | 12.6 ps fall | 670.77 | 679.19 | +1.26 | 729.81 | +8.80 | 572.35 | -14.67 | 683.23 | +1.86 | 15.00% | - |
| gen_15 | R | inverting | 5 | 7.4 ps rise | 132.74 | 128.78 | -2.98 | 186.51 | +40.51 | 109.53 | -17.48 | 130.58 | -1.63 | 15.00% | - |
| gen_16 | R | buffering inverting | 8 | 21.2 ps fall | 627.05 | 639.93 | +2.05 | 721.44 | +15.05 | 520.56 | -16.98 | 640.99 | +2.22 | 15.00% | - |
| gen_17 | R | buffering inverting parity | 6 | 82.2 ps rise | 464.95 | 471.24 | +1.35 | 540.26 | +16.20 | 369.80 | -20.46 | 474.89 | +2.14 | 15.00% | - |
| gen_18 | R | buffering inverting parity | 8 | 57.5 ps fall | 371.06 | 375.53 | +1.21 | 476.72 | +28.48 | 278.18 | -25.03 | 376.82 | +1.55 | 15.00% | - |
| gen_19 | R | buffering inverting parity | 4 | 177 ps rise | 393.14 | 394.72 | +0.40 | 448.87 | +14.17 | 306.08 | -22.15 | 398.09 | +1.26 | 15.00% | - |
| gen_20 | R | buffering inverting | 5 | 33.7 ps fall | 516.85 | 520.82 | +0.77 | 569.91 | +10.27 | 458.66 | -11.26 | 520.88 | +0.78 | 15.00% | - |
| light_inverters_fast | R | inverting | 6 | 5 ps rise | 18.09 | 18.91 | +4.52 | 40.41 | +123.42 | 39.62 | +119.01 | 17.52 | -3.13 | 15.00% | - |
| light_inverters_slow | R | inverting | 6 | 320 ps fall | 41.44 | 41.65 | +0.51 | 81.77 | +97.30 | 39.62 | -4.41 | 41.08 | -0.86 | 15.00% | - |
| light_oai_aoi_fast | R | inverting | 6 | 5 ps fall | 39.94 | 40.10 | +0.40 | 62.46 | +56.37 | 52.02 | +30.24 | 40.40 | +1.14 | 15.00% | - |
| light_oai_aoi_slow | R | inverting | 6 | 320 ps rise | 73.17 | 79.55 | +8.71 | 125.60 | +71.65 | 56.87 | -22.29 | 79.83 | +9.09 | 15.00% | - |
| light_xnor_maj_fast | R | buffering parity | 6 | 5 ps rise | 60.02 | 59.97 | -0.08 | 118.72 | +97.80 | 80.63 | +34.34 | 59.03 | -1.65 | 10.00% | - |
| light_xnor_maj_slow | R | buffering parity | 6 | 320 ps fall | 93.22 | 97.04 | +4.10 | 167.88 | +80.09 | 78.35 | -15.95 | 96.89 | +3.94 | 10.00% | - |
| maj_chain | R | buffering | 6 | 40 ps rise | 487.45 | 491.94 | +0.92 | 566.64 | +16.24 | 423.46 | -13.13 | 492.17 | +0.97 | 4.00% | - |
| waveform_buffering | R | buffering inverting | 5 | 80 ps fall | 346.98 | 356.69 | +2.80 | 407.79 | +17.53 | 270.11 | -22.16 | 357.76 | +3.11 | 15.00% | - |
| waveform_inverting | R | inverting | 5 | 320 ps rise | 727.36 | 758.94 | +4.34 | 759.87 | +4.47 | 439.62 | -39.56 | 765.94 | +5.30 | 15.00% | - |
| xnor_chain | R | parity | 6 | 20 ps rise | 153.16 | 155.55 | +1.56 | 228.88 | +49.43 | 135.93 | -11.25 | 156.04 | +1.88 | 10.00% | - |
| xnor_fanout_four | R | parity | 6 | 5 ps rise | 129.63 | 137.77 | +6.27 | 275.61 | +112.61 | 114.39 | -11.76 | 138.67 | +6.97 | 10.00% | - |
| xnor_fanout_two | R | parity | 6 | 5 ps fall | 76.28 | 81.77 | +7.21 | 161.02 | +111.09 | 78.82 | +3.34 | 82.14 | +7.68 | 10.00% | - |
| xnor_follow | R | parity | 5 | 20 ps rise | 214.80 | 214.20 | -0.28 | 275.19 | +28.11 | 190.75 | -11.20 | 214.88 | +0.04 | 10.00% | - |
| xnor_follow_slow | R | parity | 4 | 160 ps fall | 122.03 | 121.67 | -0.30 | 223.59 | +83.22 | 89.42 | -26.73 | 122.04 | +0.01 | 10.00% | - |
| xnor_slow_edge | R | parity | 4 | 160 ps fall | 115.73 | 111.67 | -3.50 | 197.12 | +70.33 | 74.28 | -35.82 | 112.15 | -3.09 | 10.00% | - |

Blocked paths were simulated. A path through a cell that is not written cannot be timed on the project's libraries or by the effort model. A path through an arc whose model was left out is timed and gated on the project's Liberty, and only the linear library and the effort model wait for its row in the list of unmet figures to be closed.

The stage table, the histograms and the list of unmet figures are in the full report, `build/report/correlation.md`.
