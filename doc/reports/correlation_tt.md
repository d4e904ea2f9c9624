# Path correlation

Generated on 2026-12-22 by `python -m zupathcheck report` (make report) at TT from 97 of the 100 cases in tests/cases (3 refused for a design rule) at commit 0cdfc86, with ngspice-45 : Circuit level simulation program and OpenSTA 3.1.0. Each path was simulated in ngspice at transistor level and timed by OpenSTA on three libraries. The effort model predicted it stage by stage from the case's input slew. Errors are against ngspice, and a stage's delay is the difference of the arrivals at its input and output.

## Gates

| figure | bound | worst path | error | verdict |
|---|---|---|---|---|
| OpenSTA, project Liberty | 10% | fo5_side_one_pin_sl | -9.38% | pass |
| effort model, paths with buffering stages | 10% (largest class bound) | light_xnor_maj_slow | +4.56% | pass |
| effort model, paths with inverting stages | 15% (largest class bound) | light_oai_aoi_slow | +9.67% | pass |
| effort model, paths with parity stages | 10% (largest class bound) | xnor_fanout_two | +8.07% | pass |
| OpenSTA, shipped Liberty | reported | fo4_eight_5_rise | +126.69% | - |
| OpenSTA, linear library | reported | light_inverters_fast | +119.48% | - |

## Flavours

The worst path of each figure among the paths of one flavour, and among the paths that mix flavours along their chain.

| flavour | paths | OpenSTA, project Liberty | OpenSTA, shipped Liberty | OpenSTA, linear library | effort model |
|---|---|---|---|---|---|
| R | 54 | -12.06%, fo5_side_one_pin | +126.69%, fo4_eight_5_rise | +119.48%, light_inverters_fast | -12.01%, fo5_side_one_pin |
| L | 18 | -10.64%, fo5_side_one_pin_l | +117.20%, fo4_inverters_l | -28.38%, gen_l_02 | -10.36%, fo5_side_one_pin_l |
| SL | 18 | -9.38%, fo5_side_one_pin_sl | +112.60%, fo4_inverters_sl | -23.06%, gen_sl_14 | -9.55%, fo5_side_one_pin_sl |
| mixed | 7 | +2.80%, gen_mix_03 | +111.34%, fo4_mixed_inverters | -23.53%, gen_mix_04 | +3.08%, gen_mix_01 |

## Stage errors

A path's error is the sum of its stage errors, so a path can pass its gate while single stages stray further. The spread of the stage errors per arc class shows it, and the paths below passed with at least one stage past 10%.

| class | figure | stages | largest | where | median | past 10% |
|---|---|---|---|---|---|---|
| buffering | OpenSTA, project Liberty | 116 | +19.87% | light_xnor_maj_slow stage 2 | +0.98% | 1 (1%) |
| buffering | OpenSTA, shipped Liberty | 116 | +96.24% | light_xnor_maj_slow stage 2 | +25.68% | 95 (82%) |
| buffering | OpenSTA, linear library | 98 | -60.73% | buffer_chain stage 5 | -15.68% | 62 (63%) |
| buffering | effort model | 98 | +18.21% | light_xnor_maj_slow stage 2 | +1.18% | 2 (2%) |
| inverting | OpenSTA, project Liberty | 373 | +27.52% | light_oai_aoi_slow stage 3 | +0.75% | 45 (12%) |
| inverting | OpenSTA, shipped Liberty | 373 | +147.93% | light_inverters_slow stage 5 | +42.53% | 307 (82%) |
| inverting | OpenSTA, linear library | 347 | +137.21% | light_inverters_fast stage 2 | -10.67% | 244 (70%) |
| inverting | effort model | 347 | +26.87% | light_oai_aoi_slow stage 3 | +1.26% | 54 (16%) |
| parity | OpenSTA, project Liberty | 104 | +17.99% | xnor_fanout_four stage 1 | +1.08% | 8 (8%) |
| parity | OpenSTA, shipped Liberty | 104 | +175.89% | fa_sum_slow_edge stage 1 | +51.09% | 92 (88%) |
| parity | OpenSTA, linear library | 83 | -72.77% | light_xnor_maj_slow stage 1 | -9.46% | 47 (57%) |
| parity | effort model | 83 | +17.35% | xnor_fanout_four stage 1 | +1.34% | 8 (10%) |

| case | figure | path error | largest stage error | stage |
|---|---|---|---|---|
| fa_carry_fanout_sn_loaded | OpenSTA, project Liberty | +4.50% | +10.57% | 2 (FAx1_ASAP7_75t_R fall) |
| fa_ripple_carry | OpenSTA, project Liberty | +7.92% | +17.57% | 4 (INVx1_ASAP7_75t_R rise) |
| fo4_edge_160 | OpenSTA, project Liberty | +2.21% | +11.06% | 3 (INVx1_ASAP7_75t_R rise) |
| fo4_edge_80 | OpenSTA, project Liberty | +4.01% | +14.21% | 2 (INVx1_ASAP7_75t_R rise) |
| fo4_slow_edge | OpenSTA, project Liberty | +2.53% | +12.22% | 3 (INVx1_ASAP7_75t_R fall) |
| fo5_side_one_pin_sl | OpenSTA, project Liberty | -9.38% | -12.28% | 2 (INVx1_ASAP7_75t_SL fall) |
| gen_08 | OpenSTA, project Liberty | +2.87% | +11.13% | 5 (XNOR2xp5_ASAP7_75t_R fall) |
| gen_09 | OpenSTA, project Liberty | +3.31% | +12.92% | 7 (AOI22xp5_ASAP7_75t_R fall) |
| gen_11 | OpenSTA, project Liberty | +1.89% | +12.33% | 2 (AOI22xp5_ASAP7_75t_R rise) |
| gen_16 | OpenSTA, project Liberty | +2.44% | +14.68% | 4 (OAI21xp5_ASAP7_75t_R rise) |
| gen_19 | OpenSTA, project Liberty | +3.03% | +11.41% | 2 (AOI22xp5_ASAP7_75t_R rise) |
| gen_l_02 | OpenSTA, project Liberty | +1.81% | +14.74% | 4 (XNOR2xp5_ASAP7_75t_L rise) |
| gen_l_03 | OpenSTA, project Liberty | +2.96% | +11.09% | 5 (AOI22xp5_ASAP7_75t_L rise) |
| gen_l_04 | OpenSTA, project Liberty | +2.55% | +11.27% | 6 (AOI22xp5_ASAP7_75t_L fall) |
| gen_l_12 | OpenSTA, project Liberty | +2.04% | +18.20% | 4 (AOI22xp5_ASAP7_75t_L rise) |
| gen_mix_04 | OpenSTA, project Liberty | +2.67% | +22.94% | 7 (AOI22xp5_ASAP7_75t_L rise) |
| gen_sl_01 | OpenSTA, project Liberty | +2.78% | +11.33% | 4 (AOI22xp5_ASAP7_75t_SL rise) |
| gen_sl_02 | OpenSTA, project Liberty | +1.95% | +10.25% | 4 (OAI21xp5_ASAP7_75t_SL rise) |
| gen_sl_03 | OpenSTA, project Liberty | +2.31% | +19.23% | 4 (AOI22xp5_ASAP7_75t_SL rise) |
| gen_sl_05 | OpenSTA, project Liberty | +2.36% | +11.06% | 7 (AOI22xp5_ASAP7_75t_SL rise) |
| gen_sl_06 | OpenSTA, project Liberty | +3.50% | +17.74% | 7 (OAI21xp5_ASAP7_75t_SL rise) |
| light_oai_aoi_slow | OpenSTA, project Liberty | +8.76% | +27.52% | 3 (OAI21xp5_ASAP7_75t_R fall) |
| light_xnor_maj_slow | OpenSTA, project Liberty | +4.20% | +19.87% | 2 (MAJx2_ASAP7_75t_R rise) |
| waveform_inverting | OpenSTA, project Liberty | +5.74% | +15.73% | 2 (OAI21xp5_ASAP7_75t_R rise) |
| xnor_fanout_four | OpenSTA, project Liberty | +6.27% | +17.99% | 1 (XNOR2xp5_ASAP7_75t_R fall) |
| xnor_fanout_two | OpenSTA, project Liberty | +7.00% | +13.58% | 6 (XNOR2xp5_ASAP7_75t_R fall) |
| aoi22_states | effort model | +3.41% | +10.52% | 5 (INVx1_ASAP7_75t_R fall) |
| fa_carry_fanout_sn_loaded | effort model | +5.10% | +10.21% | 3 (INVx1_ASAP7_75t_R rise) |
| fa_ripple_carry | effort model | +7.29% | +17.67% | 4 (INVx1_ASAP7_75t_R rise) |
| fo4_edge_80 | effort model | +4.55% | +14.09% | 2 (INVx1_ASAP7_75t_R rise) |
| fo4_slow_edge | effort model | +2.77% | +13.07% | 2 (INVx1_ASAP7_75t_R rise) |
| fo5_side_one_pin_sl | effort model | -9.55% | -12.97% | 2 (INVx1_ASAP7_75t_SL fall) |
| gen_01 | effort model | +3.81% | +11.31% | 5 (AOI22xp5_ASAP7_75t_R fall) |
| gen_03 | effort model | +2.67% | +10.04% | 7 (AOI22xp5_ASAP7_75t_R rise) |
| gen_09 | effort model | +3.48% | +11.67% | 7 (AOI22xp5_ASAP7_75t_R fall) |
| gen_11 | effort model | +2.68% | +12.17% | 2 (AOI22xp5_ASAP7_75t_R rise) |
| gen_16 | effort model | +3.19% | +15.04% | 4 (OAI21xp5_ASAP7_75t_R rise) |
| gen_18 | effort model | +2.21% | +12.10% | 5 (OAI21xp5_ASAP7_75t_R fall) |
| gen_19 | effort model | +3.61% | +11.59% | 2 (AOI22xp5_ASAP7_75t_R rise) |
| gen_l_02 | effort model | +2.17% | +15.72% | 4 (XNOR2xp5_ASAP7_75t_L rise) |
| gen_l_03 | effort model | +3.48% | +12.34% | 5 (AOI22xp5_ASAP7_75t_L rise) |
| gen_l_04 | effort model | +2.90% | +11.06% | 6 (AOI22xp5_ASAP7_75t_L fall) |
| gen_l_11 | effort model | +2.11% | +10.78% | 3 (MAJx2_ASAP7_75t_L fall) |
| gen_l_12 | effort model | +2.62% | +18.98% | 4 (AOI22xp5_ASAP7_75t_L rise) |
| gen_l_13 | effort model | +3.45% | +10.05% | 5 (AOI22xp5_ASAP7_75t_L rise) |
| gen_mix_04 | effort model | +2.81% | +23.18% | 7 (AOI22xp5_ASAP7_75t_L rise) |
| gen_sl_01 | effort model | +3.24% | +12.40% | 4 (AOI22xp5_ASAP7_75t_SL rise) |
| gen_sl_02 | effort model | +2.30% | +10.29% | 4 (OAI21xp5_ASAP7_75t_SL rise) |
| gen_sl_03 | effort model | +2.77% | +18.74% | 4 (AOI22xp5_ASAP7_75t_SL rise) |
| gen_sl_06 | effort model | +4.11% | +16.34% | 7 (OAI21xp5_ASAP7_75t_SL rise) |
| light_inverters_fast | effort model | -6.49% | -12.60% | 5 (INVx1_ASAP7_75t_R fall) |
| light_inverters_slow | effort model | -1.33% | -12.99% | 6 (INVx1_ASAP7_75t_R fall) |
| light_oai_aoi_slow | effort model | +9.67% | +26.87% | 3 (OAI21xp5_ASAP7_75t_R fall) |
| light_xnor_maj_slow | effort model | +4.56% | +18.21% | 2 (MAJx2_ASAP7_75t_R rise) |
| waveform_inverting | effort model | +5.20% | +15.35% | 3 (INVx1_ASAP7_75t_R fall) |
| xnor_fanout_four | effort model | +7.06% | +17.35% | 1 (XNOR2xp5_ASAP7_75t_R fall) |
| xnor_fanout_two | effort model | +8.07% | +15.59% | 6 (XNOR2xp5_ASAP7_75t_R fall) |

## Class bounds

A class's path bound is committed in `zupathcheck/paths.py` and must be at least its measurement on every run. The measurement is the worst relative delay error of the class's models at the unseen playback points, plus the worst whole-path error of the effort model on the class's calibration cases. These hold only stages of the class, at the conditions the model leaves out: INVx1 at fanout four with no wire, from edges of 10, 80, 160 and 320 ps, a slow edge through large and small loads, a BUFx8 chain up to the largest load that keeps max_transition, a MAJx2 chain entered at every input, and XNOR2xp5 chains in both senses and at fanout four from a 160 ps edge. There the stage outputs drive real gates, whose late Miller charge stretches the edge, and each stage sees the real output of the stage before it instead of the kit's driver edge.

| class | path bound | measured | worst played-back delay error | where | worst calibration path | case | calibration cases | blocked calibration cases | not in this build |
|---|---|---|---|---|---|---|---|---|---|
| buffering | 4% | 3.57% | 1.52% | MAJx2_ASAP7_75t_R B fall at 28.28 ps, 0.9103 fF | +2.05% | buffer_chain | 4 | - | - |
| inverting | 15% | 8.19% | 2.99% | INVx1_ASAP7_75t_SL A fall at 3.162 ps, 1.018 fF | +5.20% | waveform_inverting | 7 | - | - |
| parity | 10% | 9.86% | 1.79% | FAx1_ASAP7_75t_SL B fall at 15.5 ps, 0.4327 fF | +8.07% | xnor_fanout_two | 6 | xnor_chain_l, xnor_chain_sl | - |

The waveform effect is the change in a stage's delay when the stage is run alone from the kit's driver edge (PreDriver20.5) at the slew that reached it in the path deck.

| class | worst waveform effect | where | stages run alone |
|---|---|---|---|
| buffering | +8.34% | waveform_buffering stage 4 | 4 |
| inverting | +22.87% | fo4_slow_edge stage 3 | 18 |

## Second simulation

| case | ngspice path ps | sum of stages run alone ps | difference | limit |
|---|---|---|---|---|
| fo4_inverters | 49.95 | 54.52 | +9.14% | reported |
| fo4_slow_edge | 88.40 | 96.78 | +9.48% | reported |
| waveform_buffering | 275.18 | 284.71 | +3.46% | reported |
| waveform_inverting | 497.39 | 526.43 | +5.84% | 3%, past, a listed miss |

## Paths

| case | flavours | classes | stages | input | ngspice ps | project ps | % | shipped ps | % | linear ps | % | effort ps | % | effort bound | blocked by |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| aoi22_states | R | inverting | 5 | 20 ps rise | 102.08 | 104.81 | +2.67 | 128.60 | +25.98 | 85.14 | -16.60 | 105.56 | +3.41 | 15.00% | - |
| buffer_chain | R | buffering | 5 | 40 ps rise | 406.28 | 413.03 | +1.66 | 475.01 | +16.92 | 321.92 | -20.76 | 414.60 | +2.05 | 4.00% | - |
| buffer_chain_l | L | buffering | 5 | 40 ps rise | 310.79 | 314.19 | +1.09 | 364.31 | +17.22 | 266.35 | -14.30 | 315.05 | +1.37 | 4.00% | - |
| buffer_chain_sl | SL | buffering | 5 | 40 ps rise | 260.06 | 262.38 | +0.89 | 305.84 | +17.60 | 231.98 | -10.80 | 262.76 | +1.04 | 4.00% | - |
| fa_carry_fanout_sn_loaded | R | inverting | 5 | 80 ps fall | 117.82 | 123.12 | +4.50 | 177.15 | +50.36 | 83.16 | -29.42 | 123.82 | +5.10 | 15.00% | - |
| fa_carry_fanout_sn_open | R | inverting | 5 | 20 ps rise | 96.48 | 97.06 | +0.60 | 158.02 | +63.78 | 79.09 | -18.02 | 97.62 | +1.18 | 15.00% | - |
| fa_ripple_carry | R | inverting | 6 | 40 ps rise | 81.49 | 87.95 | +7.92 | 133.54 | +63.87 | 71.21 | -12.61 | 87.44 | +7.29 | 15.00% | - |
| fa_sum_chain | R | parity | 5 | 20 ps rise | 162.01 | 164.25 | +1.39 | 327.43 | +102.11 | 138.28 | -14.65 | 165.32 | +2.04 | 10.00% | - |
| fa_sum_con_loaded | R | inverting parity | 4 | 20 ps rise | 67.92 | 70.53 | +3.85 | 101.88 | +50.01 | 62.66 | -7.73 | 70.76 | +4.19 | 15.00% | - |
| fa_sum_slow_edge | R | inverting parity | 4 | 320 ps fall | 452.02 | 471.92 | +4.40 | 758.32 | +67.76 | 300.17 | -33.59 | 471.99 | +4.42 | 15.00% | - |
| fo4_edge_160 | R | inverting | 4 | 160 ps fall | 62.43 | 63.81 | +2.21 | 117.23 | +87.79 | 37.49 | -39.94 | 64.27 | +2.95 | 15.00% | - |
| fo4_edge_80 | R | inverting | 4 | 80 ps rise | 48.42 | 50.37 | +4.01 | 95.09 | +96.38 | 37.49 | -22.57 | 50.62 | +4.55 | 15.00% | - |
| fo4_eight_10_fall | R | inverting | 8 | 10 ps fall | 67.79 | 66.33 | -2.16 | 150.94 | +122.67 | 74.98 | +10.61 | 66.59 | -1.77 | 15.00% | - |
| fo4_eight_10_rise | R | inverting | 8 | 10 ps rise | 66.93 | 65.59 | -2.01 | 149.52 | +123.39 | 74.98 | +12.03 | 65.86 | -1.60 | 15.00% | - |
| fo4_eight_5_fall | R | inverting | 8 | 5 ps fall | 65.90 | 64.02 | -2.85 | 149.09 | +126.24 | 74.98 | +13.78 | 64.21 | -2.56 | 15.00% | - |
| fo4_eight_5_rise | R | inverting | 8 | 5 ps rise | 65.10 | 63.31 | -2.75 | 147.58 | +126.69 | 74.98 | +15.18 | 63.60 | -2.31 | 15.00% | - |
| fo4_eight_5_wire | R | inverting | 8 | 5 ps rise | 103.85 | 101.38 | -2.37 | 184.27 | +77.44 | 96.61 | -6.97 | 102.16 | -1.63 | 15.00% | - |
| fo4_inverters | R | inverting | 6 | 10 ps rise | 49.95 | 49.17 | -1.58 | 110.44 | +121.08 | 56.24 | +12.58 | 49.39 | -1.14 | 15.00% | - |
| fo4_inverters_l | L | inverting | 6 | 10 ps rise | 41.40 | 41.01 | -0.94 | 89.92 | +117.20 | 48.29 | +16.64 | 41.51 | +0.28 | 15.00% | - |
| fo4_inverters_sl | SL | inverting | 6 | 10 ps rise | 36.39 | 36.28 | -0.30 | 77.37 | +112.60 | 42.74 | +17.46 | 36.56 | +0.46 | 15.00% | - |
| fo4_mixed_inverters | L R SL | inverting | 6 | 10 ps fall | 43.96 | 43.24 | -1.64 | 92.90 | +111.34 | 49.45 | +12.48 | 43.62 | -0.76 | 15.00% | - |
| fo4_side_one_pin | R | inverting | 8 | 2.2 ps fall | 69.92 | 62.91 | -10.02 | 148.05 | +111.76 | 74.98 | +7.25 | 62.75 | -10.25 | 15.00% | - |
| fo4_slow_edge | R | inverting | 6 | 320 ps rise | 88.40 | 90.63 | +2.53 | 169.87 | +92.16 | 56.24 | -36.38 | 90.85 | +2.77 | 15.00% | - |
| fo5_side_one_pin | R | inverting | 8 | 2.2 ps fall | 86.53 | 76.09 | -12.06 | 180.17 | +108.22 | 82.41 | -4.76 | 76.13 | -12.01 | 15.00% | - |
| fo5_side_one_pin_l | L | inverting | 8 | 2.1 ps fall | 71.33 | 63.74 | -10.64 | 144.45 | +102.50 | 71.05 | -0.40 | 63.95 | -10.36 | 15.00% | - |
| fo5_side_one_pin_sl | SL | inverting | 8 | 2 ps fall | 62.57 | 56.70 | -9.38 | 123.27 | +97.01 | 63.35 | +1.26 | 56.59 | -9.55 | 15.00% | - |
| gen_01 | R | inverting parity | 8 | 5 ps rise | 786.49 | 812.53 | +3.31 | 860.51 | +9.41 | 546.55 | -30.51 | 816.49 | +3.81 | 15.00% | - |
| gen_02 | R | buffering inverting | 6 | 320 ps fall | 614.85 | 629.30 | +2.35 | 699.99 | +13.85 | 433.05 | -29.57 | 630.64 | +2.57 | 15.00% | - |
| gen_03 | R | buffering inverting | 8 | 22.2 ps rise | 380.39 | 387.08 | +1.76 | 451.58 | +18.71 | 297.27 | -21.85 | 390.54 | +2.67 | 15.00% | - |
| gen_04 | R | buffering inverting | 4 | 12.6 ps fall | 170.76 | 174.70 | +2.30 | 213.29 | +24.91 | 145.70 | -14.68 | 176.35 | +3.27 | 15.00% | - |
| gen_05 | R | buffering inverting parity | 4 | 69.8 ps rise | 286.50 | 289.08 | +0.90 | 328.76 | +14.75 | 208.05 | -27.38 | 290.20 | +1.29 | 15.00% | - |
| gen_06 | R | buffering inverting | 5 | 39.3 ps fall | 367.27 | 375.08 | +2.13 | 413.93 | +12.70 | 282.92 | -22.97 | 376.94 | +2.63 | 15.00% | - |
| gen_07 | R | buffering inverting parity | 8 | 55.5 ps rise | 384.40 | 389.17 | +1.24 | 482.33 | +25.48 | 282.75 | -26.44 | 394.04 | +2.51 | 15.00% | - |
| gen_08 | R | buffering inverting parity | 6 | 52.8 ps fall | 373.84 | 384.58 | +2.87 | 456.62 | +22.14 | 271.19 | -27.46 | 386.41 | +3.36 | 15.00% | - |
| gen_09 | R | buffering inverting parity | 7 | 67.6 ps rise | 360.78 | 372.72 | +3.31 | 460.91 | +27.75 | 281.14 | -22.07 | 373.35 | +3.48 | 15.00% | - |
| gen_10 | R | buffering inverting parity | 7 | 66.2 ps fall | 463.70 | 466.02 | +0.50 | 568.55 | +22.61 | 395.92 | -14.62 | 467.32 | +0.78 | 15.00% | - |
| gen_11 | R | buffering inverting parity | 8 | 64.3 ps rise | 214.34 | 218.40 | +1.89 | 297.47 | +38.78 | 172.58 | -19.49 | 220.09 | +2.68 | 15.00% | - |
| gen_12 | R | buffering inverting parity | 4 | 22.1 ps fall | 163.91 | 164.89 | +0.60 | 192.73 | +17.59 | 148.87 | -9.17 | 166.36 | +1.50 | 15.00% | - |
| gen_13 | R | buffering inverting parity | 7 | 18.7 ps rise | 251.48 | 258.42 | +2.76 | 336.22 | +33.69 | 218.30 | -13.19 | 259.59 | +3.22 | 15.00% | - |
| gen_14 | R | buffering inverting parity | 5 | 42.7 ps fall | 298.79 | 304.63 | +1.95 | 358.28 | +19.91 | 233.48 | -21.86 | 306.98 | +2.74 | 15.00% | - |
| gen_15 | R | buffering inverting parity | 5 | 7 ps rise | 313.91 | 314.53 | +0.20 | 359.29 | +14.46 | 235.15 | -25.09 | 317.86 | +1.26 | 15.00% | - |
| gen_16 | R | inverting parity | 8 | 38.5 ps fall | 513.12 | 525.66 | +2.44 | 602.43 | +17.41 | 393.79 | -23.26 | 529.51 | +3.19 | 15.00% | - |
| gen_17 | R | inverting parity | 4 | 25.5 ps rise | 218.59 | 224.97 | +2.92 | 265.82 | +21.60 | 176.07 | -19.45 | 226.33 | +3.54 | 15.00% | - |
| gen_18 | R | buffering inverting parity | 8 | 241.5 ps fall | 521.16 | 530.35 | +1.76 | 603.54 | +15.81 | 345.76 | -33.65 | 532.66 | +2.21 | 15.00% | - |
| gen_19 | R | inverting | 6 | 256.5 ps rise | 263.84 | 271.84 | +3.03 | 343.48 | +30.19 | 165.68 | -37.20 | 273.36 | +3.61 | 15.00% | - |
| gen_20 | R | buffering inverting parity | 6 | 311.7 ps fall | 368.00 | 374.43 | +1.75 | 481.44 | +30.83 | 275.56 | -25.12 | 375.16 | +1.95 | 15.00% | - |
| gen_l_01 | L | inverting parity | 4 | 5 ps rise | 371.13 | 375.79 | +1.26 | 387.81 | +4.50 | 314.56 | -15.24 | 375.38 | +1.14 | 15.00% | - |
| gen_l_02 | L | buffering inverting parity | 8 | 320 ps fall | 425.43 | 433.15 | +1.81 | 496.78 | +16.77 | 304.70 | -28.38 | 434.66 | +2.17 | 15.00% | - |
| gen_l_03 | L | buffering inverting | 6 | 31 ps rise | 399.77 | 411.61 | +2.96 | 445.01 | +11.32 | 312.52 | -21.82 | 413.67 | +3.48 | 15.00% | - |
| gen_l_04 | L | buffering inverting | 6 | 99.5 ps fall | 364.62 | 373.91 | +2.55 | 420.80 | +15.41 | 278.94 | -23.50 | 375.19 | +2.90 | 15.00% | - |
| gen_l_05 | L | buffering inverting | 6 | 53.4 ps rise | 400.87 | 402.26 | +0.35 | 445.19 | +11.05 | 332.80 | -16.98 | 405.06 | +1.04 | 15.00% | - |
| gen_l_06 | L | buffering inverting | 4 | 250 ps fall | 209.31 | 212.07 | +1.32 | 239.93 | +14.63 | 160.78 | -23.19 | 213.43 | +1.97 | 15.00% | - |
| gen_l_07 | L | buffering inverting parity | 8 | 66.1 ps rise | 318.69 | 321.08 | +0.75 | 389.86 | +22.33 | blocked | blocked | blocked | blocked | blocked | plan:models:XNOR2xp5_ASAP7_75t_L/A/B |
| gen_l_08 | L | buffering inverting parity | 8 | 72 ps fall | 416.79 | 420.19 | +0.82 | 508.33 | +21.96 | 323.12 | -22.47 | 424.54 | +1.86 | 15.00% | - |
| gen_l_09 | L | buffering inverting parity | 6 | 10.5 ps rise | 205.91 | 209.32 | +1.66 | 269.21 | +30.74 | blocked | blocked | blocked | blocked | blocked | plan:models:XNOR2xp5_ASAP7_75t_L/A/B |
| gen_l_10 | L | buffering inverting | 8 | 95.3 ps fall | 349.31 | 357.39 | +2.31 | 417.29 | +19.46 | 300.57 | -13.95 | 359.94 | +3.04 | 15.00% | - |
| gen_l_11 | L | buffering inverting | 8 | 275.5 ps rise | 535.69 | 545.32 | +1.80 | 610.98 | +14.05 | 442.94 | -17.32 | 547.00 | +2.11 | 15.00% | - |
| gen_l_12 | L | buffering inverting parity | 8 | 11.6 ps fall | 251.57 | 256.70 | +2.04 | 316.20 | +25.69 | 216.24 | -14.04 | 258.17 | +2.62 | 15.00% | - |
| gen_l_13 | L | buffering inverting | 6 | 105 ps rise | 560.00 | 575.22 | +2.72 | 607.77 | +8.53 | 427.41 | -23.68 | 579.31 | +3.45 | 15.00% | - |
| gen_l_14 | L | buffering inverting | 5 | 204.5 ps fall | 346.77 | 346.77 | +0.00 | 393.09 | +13.36 | 263.44 | -24.03 | 349.78 | +0.87 | 15.00% | - |
| gen_mix_01 | L R SL | buffering inverting parity | 8 | 5 ps rise | 722.04 | 740.17 | +2.51 | 790.14 | +9.43 | 595.58 | -17.51 | 744.25 | +3.08 | 15.00% | - |
| gen_mix_02 | L R SL | buffering inverting parity | 4 | 320 ps fall | 363.28 | 366.67 | +0.93 | 411.32 | +13.23 | blocked | blocked | blocked | blocked | blocked | plan:models:XNOR2xp5_ASAP7_75t_SL/B/!A |
| gen_mix_03 | L R SL | buffering inverting parity | 8 | 16.2 ps rise | 631.06 | 648.73 | +2.80 | 688.80 | +9.15 | 507.24 | -19.62 | 650.44 | +3.07 | 15.00% | - |
| gen_mix_04 | L R SL | buffering inverting | 8 | 68.1 ps fall | 655.45 | 672.93 | +2.67 | 751.66 | +14.68 | 501.23 | -23.53 | 673.84 | +2.81 | 15.00% | - |
| gen_mix_05 | L R SL | buffering inverting | 5 | 91.2 ps rise | 477.62 | 481.07 | +0.72 | 529.04 | +10.77 | 373.03 | -21.90 | 483.39 | +1.21 | 15.00% | - |
| gen_mix_06 | L R SL | inverting | 4 | 11.5 ps fall | 212.06 | 213.25 | +0.56 | 254.89 | +20.20 | 164.74 | -22.31 | 214.53 | +1.16 | 15.00% | - |
| gen_sl_01 | SL | inverting parity | 7 | 5 ps rise | 389.44 | 400.28 | +2.78 | 445.50 | +14.40 | 327.72 | -15.85 | 402.05 | +3.24 | 15.00% | - |
| gen_sl_02 | SL | buffering inverting | 6 | 320 ps fall | 492.11 | 501.69 | +1.95 | 530.77 | +7.86 | 388.24 | -21.11 | 503.43 | +2.30 | 15.00% | - |
| gen_sl_03 | SL | buffering inverting parity | 4 | 10 ps rise | 193.87 | 198.35 | +2.31 | 225.51 | +16.32 | 170.47 | -12.07 | 199.24 | +2.77 | 15.00% | - |
| gen_sl_04 | SL | buffering inverting parity | 4 | 11 ps fall | 177.88 | 179.72 | +1.04 | 203.99 | +14.68 | 155.33 | -12.67 | 179.79 | +1.07 | 15.00% | - |
| gen_sl_05 | SL | buffering inverting parity | 7 | 204.6 ps rise | 234.13 | 239.64 | +2.36 | 282.34 | +20.59 | blocked | blocked | blocked | blocked | blocked | plan:models:XNOR2xp5_ASAP7_75t_SL/B/!A |
| gen_sl_06 | SL | buffering inverting parity | 7 | 142.1 ps fall | 350.72 | 363.00 | +3.50 | 410.71 | +17.10 | 271.85 | -22.49 | 365.15 | +4.11 | 15.00% | - |
| gen_sl_07 | SL | buffering inverting parity | 7 | 276.6 ps rise | 495.22 | 503.33 | +1.64 | 568.03 | +14.70 | blocked | blocked | blocked | blocked | blocked | plan:models:XNOR2xp5_ASAP7_75t_SL/B/!A |
| gen_sl_08 | SL | buffering inverting parity | 8 | 18.2 ps fall | 283.11 | 283.27 | +0.06 | 346.13 | +22.26 | blocked | blocked | blocked | blocked | blocked | plan:models:MAJx2_ASAP7_75t_SL/B/A*!C |
| gen_sl_09 | SL | buffering inverting | 8 | 20.8 ps rise | 291.32 | 295.40 | +1.40 | 344.15 | +18.13 | blocked | blocked | blocked | blocked | blocked | plan:models:MAJx2_ASAP7_75t_SL/B/A*!C |
| gen_sl_10 | SL | buffering inverting parity | 5 | 49.4 ps fall | 199.43 | 200.82 | +0.70 | 243.99 | +22.34 | blocked | blocked | blocked | blocked | blocked | plan:models:MAJx2_ASAP7_75t_SL/B/A*!C |
| gen_sl_11 | SL | buffering inverting parity | 4 | 12.3 ps rise | 160.81 | 161.81 | +0.62 | 192.88 | +19.94 | 154.67 | -3.82 | 162.31 | +0.93 | 15.00% | - |
| gen_sl_12 | SL | buffering inverting | 5 | 42 ps fall | 270.16 | 270.43 | +0.10 | 305.27 | +13.00 | 253.52 | -6.16 | 271.24 | +0.40 | 15.00% | - |
| gen_sl_13 | SL | buffering inverting | 7 | 156 ps rise | 249.55 | 252.05 | +1.00 | 292.18 | +17.08 | 213.97 | -14.26 | 254.62 | +2.03 | 15.00% | - |
| gen_sl_14 | SL | inverting parity | 8 | 155.2 ps fall | 483.05 | 491.82 | +1.82 | 545.07 | +12.84 | 371.65 | -23.06 | 493.08 | +2.07 | 15.00% | - |
| light_inverters_fast | R | inverting | 6 | 5 ps rise | 18.01 | 17.89 | -0.71 | 40.41 | +124.34 | 39.54 | +119.48 | 16.84 | -6.49 | 15.00% | - |
| light_inverters_slow | R | inverting | 6 | 320 ps fall | 41.37 | 41.20 | -0.43 | 81.77 | +97.62 | 39.54 | -4.44 | 40.82 | -1.33 | 15.00% | - |
| light_oai_aoi_fast | R | inverting | 6 | 5 ps fall | 39.89 | 40.17 | +0.71 | 62.46 | +56.58 | 52.04 | +30.48 | 40.09 | +0.50 | 15.00% | - |
| light_oai_aoi_slow | R | inverting | 6 | 320 ps rise | 73.15 | 79.55 | +8.76 | 125.60 | +71.70 | 57.08 | -21.97 | 80.22 | +9.67 | 15.00% | - |
| light_xnor_maj_fast | R | buffering parity | 6 | 5 ps rise | 59.90 | 59.78 | -0.21 | 118.72 | +98.20 | 80.82 | +34.94 | 59.69 | -0.35 | 10.00% | - |
| light_xnor_maj_slow | R | buffering parity | 6 | 320 ps fall | 93.14 | 97.06 | +4.20 | 167.88 | +80.24 | 78.57 | -15.64 | 97.39 | +4.56 | 10.00% | - |
| maj_chain | R | buffering | 6 | 40 ps rise | 409.34 | 413.19 | +0.94 | 486.71 | +18.90 | 352.15 | -13.97 | 413.77 | +1.08 | 4.00% | - |
| waveform_buffering | R | buffering inverting | 5 | 80 ps fall | 275.18 | 283.81 | +3.13 | 332.67 | +20.89 | 210.79 | -23.40 | 285.60 | +3.79 | 15.00% | - |
| waveform_inverting | R | inverting | 5 | 320 ps rise | 497.39 | 525.95 | +5.74 | 529.47 | +6.45 | 274.40 | -44.83 | 523.24 | +5.20 | 15.00% | - |
| xnor_chain | R | parity | 6 | 20 ps rise | 153.14 | 155.54 | +1.57 | 228.88 | +49.46 | 136.06 | -11.15 | 156.35 | +2.10 | 10.00% | - |
| xnor_chain_l | L | parity | 6 | 20 ps rise | 118.27 | 120.29 | +1.71 | 175.16 | +48.11 | blocked | blocked | blocked | blocked | blocked | plan:models:XNOR2xp5_ASAP7_75t_L/A/B |
| xnor_chain_sl | SL | parity | 6 | 20 ps rise | 98.67 | 101.14 | +2.50 | 144.95 | +46.90 | blocked | blocked | blocked | blocked | blocked | plan:models:XNOR2xp5_ASAP7_75t_SL/B/!A |
| xnor_fanout_four | R | parity | 6 | 5 ps rise | 129.61 | 137.73 | +6.27 | 275.61 | +112.66 | 114.76 | -11.46 | 138.75 | +7.06 | 10.00% | - |
| xnor_fanout_two | R | parity | 6 | 5 ps fall | 76.26 | 81.60 | +7.00 | 161.02 | +111.14 | 78.94 | +3.51 | 82.42 | +8.07 | 10.00% | - |
| xnor_follow | R | parity | 5 | 20 ps rise | 201.27 | 200.77 | -0.25 | 261.93 | +30.14 | 178.64 | -11.24 | 201.45 | +0.09 | 10.00% | - |
| xnor_follow_slow | R | parity | 4 | 160 ps fall | 121.99 | 121.81 | -0.14 | 223.59 | +83.29 | 89.45 | -26.67 | 122.30 | +0.26 | 10.00% | - |
| xnor_slow_edge | R | parity | 4 | 160 ps fall | 115.72 | 111.91 | -3.29 | 197.12 | +70.35 | 74.64 | -35.50 | 112.78 | -2.54 | 10.00% | - |

## Refused cases

These cases break a design rule (`max_transition`, `max_capacitance`, or a load that the timed output's tables do not hold) and were not timed or gated. Each is marked refused in its file, and the run stops on a refused case that is not.

| case | marked | refused for |
|---|---|---|
| refused_load_past_max_capacitance | stage 2 carries 46.08 fF of wire and one INVx1 pin, past INVx1's 46.08 fF max_capacitance | stage 2: load 46.33 fF on Y is past the max_capacitance 46.08 fF of INVx1_ASAP7_75t_R Y |
| refused_slew_past_max_transition | stage 1's output edge is past the 320 ps max_transition of the pins it drives | stage 1: output slew 393.3 ps in ngspice is past the max_transition 320 ps of the pins on Y<br>OpenSTA: s1/Y at 393.66 is past its max_transition 320<br>OpenSTA: s2/A at 393.66 is past its max_transition 320 |
| refused_sum_with_loaded_carry | SN follows CON inside the cell on this arc, and the SN tables hold CON open, so a load on CON is not timed | stage 2: CON switches on A->SN[B=1,CI=0] and carries 0.686 fF, but CON drives SN's stage inside FAx1_ASAP7_75t_R and the SN tables hold it open |

## Cases written as failing

These cases are written as failing. They are simulated, timed and reported, and left out of the gates above while each misses a gate and its row stands in the list of unmet figures.

| case | marked | OpenSTA, project Liberty | effort model | row |
|---|---|---|---|---|
| fo4_side_one_pin | the project's Liberty reads it more than 10% fast, because each side inverter's Miller charge lengthens its driver's edge beyond the one that a capacitor of the written value gives | -10.02% | -10.25% | plan:paths:fo4_side_one_pin |
| fo5_side_one_pin | the project's Liberty reads it more than 10% fast, because each side inverter's Miller charge lengthens its driver's edge beyond the one that a capacitor of the written value gives | -12.06% | -12.01% | plan:paths:fo5_side_one_pin |
| fo5_side_one_pin_l | the project's Liberty reads it more than 10% fast, because each side inverter's Miller charge lengthens its driver's edge beyond the one that a capacitor of the written value gives | -10.64% | -10.36% | plan:paths:fo5_side_one_pin_l |

Blocked paths were simulated. A path through a cell that is not written cannot be timed on the project's libraries or by the effort model. A path through an arc whose model was left out is timed and gated on the project's Liberty, and only the linear library and the effort model wait for its row in the list of unmet figures to be closed.

The stage table, the histograms and the list of unmet figures are in the full report, `build/report/correlation.md`.
