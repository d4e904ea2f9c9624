# Path correlation

Generated on 2026-12-21 by `python -m zupathcheck report` (make report) at TT from 93 of the 96 cases in tests/cases (3 refused for a design rule) at commit 0509416, with ngspice-45 : Circuit level simulation program and OpenSTA 3.1.0. Each path was simulated in ngspice at transistor level and timed by OpenSTA on three libraries. The effort model predicted it stage by stage from the case's input slew. Errors are against ngspice, and a stage's delay is the difference of the arrivals at its input and output.

## Gates

| figure | bound | worst path | error | verdict |
|---|---|---|---|---|
| OpenSTA, project Liberty | 10% | light_oai_aoi_slow | +8.76% | pass |
| effort model, paths with buffering stages | 10% (largest class bound) | light_xnor_maj_slow | +4.56% | pass |
| effort model, paths with inverting stages | 15% (largest class bound) | light_oai_aoi_slow | +9.67% | pass |
| effort model, paths with parity stages | 10% (largest class bound) | xnor_fanout_two | +8.07% | pass |
| OpenSTA, shipped Liberty | reported | fo4_eight_5_rise | +126.69% | - |
| OpenSTA, linear library | reported | light_inverters_fast | +119.48% | - |

## Flavours

The worst path of each figure among the paths of one flavour, and among the paths that mix flavours along their chain.

| flavour | paths | OpenSTA, project Liberty | OpenSTA, shipped Liberty | OpenSTA, linear library | effort model |
|---|---|---|---|---|---|
| R | 52 | +8.76%, light_oai_aoi_slow | +126.69%, fo4_eight_5_rise | +119.48%, light_inverters_fast | +9.67%, light_oai_aoi_slow |
| L | 17 | +3.02%, gen_l_03 | +117.20%, fo4_inverters_l | -28.30%, gen_l_02 | +3.46%, gen_l_03 |
| SL | 17 | +3.49%, gen_sl_06 | +112.60%, fo4_inverters_sl | -22.80%, gen_sl_14 | +4.11%, gen_sl_06 |
| mixed | 7 | +2.86%, gen_mix_03 | +111.34%, fo4_mixed_inverters | -23.47%, gen_mix_04 | +3.10%, gen_mix_03 |

## Stage errors

A path's error is the sum of its stage errors, so a path can pass its gate while single stages stray further. The spread of the stage errors per arc class shows it, and the paths below passed with at least one stage past 10%.

| class | figure | stages | largest | where | median | past 10% |
|---|---|---|---|---|---|---|
| buffering | OpenSTA, project Liberty | 116 | +19.87% | light_xnor_maj_slow stage 2 | +0.97% | 1 (1%) |
| buffering | OpenSTA, shipped Liberty | 116 | +96.24% | light_xnor_maj_slow stage 2 | +25.53% | 94 (81%) |
| buffering | OpenSTA, linear library | 98 | -60.73% | buffer_chain stage 5 | -15.94% | 62 (63%) |
| buffering | effort model | 98 | +18.21% | light_xnor_maj_slow stage 2 | +1.18% | 2 (2%) |
| inverting | OpenSTA, project Liberty | 341 | +27.52% | light_oai_aoi_slow stage 3 | +1.34% | 25 (7%) |
| inverting | OpenSTA, shipped Liberty | 341 | +147.93% | light_inverters_slow stage 5 | +34.35% | 269 (79%) |
| inverting | OpenSTA, linear library | 315 | +137.21% | light_inverters_fast stage 2 | -14.35% | 235 (75%) |
| inverting | effort model | 315 | +26.87% | light_oai_aoi_slow stage 3 | +1.94% | 35 (11%) |
| parity | OpenSTA, project Liberty | 104 | +17.99% | xnor_fanout_four stage 1 | +1.09% | 8 (8%) |
| parity | OpenSTA, shipped Liberty | 104 | +175.89% | fa_sum_slow_edge stage 1 | +51.04% | 92 (88%) |
| parity | OpenSTA, linear library | 83 | -72.77% | light_xnor_maj_slow stage 1 | -9.46% | 47 (57%) |
| parity | effort model | 83 | +17.35% | xnor_fanout_four stage 1 | +1.34% | 8 (10%) |

| case | figure | path error | largest stage error | stage |
|---|---|---|---|---|
| fa_carry_fanout_sn_loaded | OpenSTA, project Liberty | +4.50% | +10.57% | 2 (FAx1_ASAP7_75t_R fall) |
| fa_ripple_carry | OpenSTA, project Liberty | +7.92% | +17.57% | 4 (INVx1_ASAP7_75t_R rise) |
| fo4_edge_160 | OpenSTA, project Liberty | +2.21% | +11.06% | 3 (INVx1_ASAP7_75t_R rise) |
| fo4_edge_80 | OpenSTA, project Liberty | +4.01% | +14.21% | 2 (INVx1_ASAP7_75t_R rise) |
| fo4_slow_edge | OpenSTA, project Liberty | +2.53% | +12.22% | 3 (INVx1_ASAP7_75t_R fall) |
| gen_08 | OpenSTA, project Liberty | +2.99% | +11.21% | 5 (XNOR2xp5_ASAP7_75t_R fall) |
| gen_09 | OpenSTA, project Liberty | +3.33% | +12.84% | 7 (AOI22xp5_ASAP7_75t_R fall) |
| gen_11 | OpenSTA, project Liberty | +1.91% | +12.22% | 2 (AOI22xp5_ASAP7_75t_R rise) |
| gen_16 | OpenSTA, project Liberty | +2.51% | +14.78% | 4 (OAI21xp5_ASAP7_75t_R rise) |
| gen_19 | OpenSTA, project Liberty | +3.04% | +11.46% | 2 (AOI22xp5_ASAP7_75t_R rise) |
| gen_l_02 | OpenSTA, project Liberty | +1.80% | +14.76% | 4 (XNOR2xp5_ASAP7_75t_L rise) |
| gen_l_03 | OpenSTA, project Liberty | +3.02% | +11.19% | 5 (AOI22xp5_ASAP7_75t_L rise) |
| gen_l_04 | OpenSTA, project Liberty | +2.55% | +11.35% | 6 (AOI22xp5_ASAP7_75t_L fall) |
| gen_l_12 | OpenSTA, project Liberty | +2.00% | +18.48% | 4 (AOI22xp5_ASAP7_75t_L rise) |
| gen_mix_04 | OpenSTA, project Liberty | +2.59% | +22.80% | 7 (AOI22xp5_ASAP7_75t_L rise) |
| gen_sl_01 | OpenSTA, project Liberty | +2.74% | +11.04% | 4 (AOI22xp5_ASAP7_75t_SL rise) |
| gen_sl_03 | OpenSTA, project Liberty | +2.32% | +19.21% | 4 (AOI22xp5_ASAP7_75t_SL rise) |
| gen_sl_05 | OpenSTA, project Liberty | +2.35% | +11.35% | 7 (AOI22xp5_ASAP7_75t_SL rise) |
| gen_sl_06 | OpenSTA, project Liberty | +3.49% | +17.76% | 7 (OAI21xp5_ASAP7_75t_SL rise) |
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
| gen_01 | effort model | +3.82% | +11.33% | 5 (AOI22xp5_ASAP7_75t_R fall) |
| gen_03 | effort model | +2.75% | +10.30% | 7 (AOI22xp5_ASAP7_75t_R rise) |
| gen_09 | effort model | +3.50% | +11.62% | 7 (AOI22xp5_ASAP7_75t_R fall) |
| gen_11 | effort model | +2.68% | +12.08% | 2 (AOI22xp5_ASAP7_75t_R rise) |
| gen_16 | effort model | +3.22% | +15.12% | 4 (OAI21xp5_ASAP7_75t_R rise) |
| gen_18 | effort model | +2.27% | +12.18% | 5 (OAI21xp5_ASAP7_75t_R fall) |
| gen_19 | effort model | +3.63% | +11.55% | 2 (AOI22xp5_ASAP7_75t_R rise) |
| gen_l_02 | effort model | +2.14% | +15.83% | 4 (XNOR2xp5_ASAP7_75t_L rise) |
| gen_l_03 | effort model | +3.46% | +12.20% | 5 (AOI22xp5_ASAP7_75t_L rise) |
| gen_l_04 | effort model | +2.92% | +11.10% | 6 (AOI22xp5_ASAP7_75t_L fall) |
| gen_l_11 | effort model | +2.11% | +10.75% | 3 (MAJx2_ASAP7_75t_L fall) |
| gen_l_12 | effort model | +2.64% | +19.80% | 4 (AOI22xp5_ASAP7_75t_L rise) |
| gen_mix_04 | effort model | +2.73% | +23.07% | 7 (AOI22xp5_ASAP7_75t_L rise) |
| gen_sl_01 | effort model | +3.22% | +12.48% | 4 (AOI22xp5_ASAP7_75t_SL rise) |
| gen_sl_03 | effort model | +2.77% | +18.68% | 4 (AOI22xp5_ASAP7_75t_SL rise) |
| gen_sl_06 | effort model | +4.11% | +16.30% | 7 (OAI21xp5_ASAP7_75t_SL rise) |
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
| buffer_chain_l | L | buffering | 5 | 40 ps rise | 310.79 | 314.19 | +1.09 | 364.31 | +17.22 | 266.36 | -14.29 | 315.09 | +1.38 | 4.00% | - |
| buffer_chain_sl | SL | buffering | 5 | 40 ps rise | 260.06 | 262.38 | +0.89 | 305.84 | +17.60 | 231.98 | -10.80 | 262.76 | +1.04 | 4.00% | - |
| fa_carry_fanout_sn_loaded | R | inverting | 5 | 80 ps fall | 117.82 | 123.12 | +4.50 | 177.15 | +50.36 | 83.16 | -29.42 | 123.82 | +5.10 | 15.00% | - |
| fa_carry_fanout_sn_open | R | inverting | 5 | 20 ps rise | 96.48 | 97.06 | +0.60 | 158.02 | +63.78 | 79.09 | -18.02 | 97.62 | +1.18 | 15.00% | - |
| fa_ripple_carry | R | inverting | 6 | 40 ps rise | 81.49 | 87.95 | +7.92 | 133.54 | +63.87 | 71.21 | -12.61 | 87.44 | +7.29 | 15.00% | - |
| fa_sum_chain | R | parity | 5 | 20 ps rise | 162.01 | 164.25 | +1.39 | 327.43 | +102.11 | 138.28 | -14.65 | 165.31 | +2.04 | 10.00% | - |
| fa_sum_con_loaded | R | inverting parity | 4 | 20 ps rise | 67.92 | 70.53 | +3.85 | 101.88 | +50.01 | 62.66 | -7.73 | 70.76 | +4.19 | 15.00% | - |
| fa_sum_slow_edge | R | inverting parity | 4 | 320 ps fall | 452.02 | 471.92 | +4.40 | 758.32 | +67.76 | 300.17 | -33.59 | 472.00 | +4.42 | 15.00% | - |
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
| fo4_mixed_inverters | L R SL | inverting | 6 | 10 ps fall | 43.96 | 43.24 | -1.64 | 92.90 | +111.34 | 49.45 | +12.49 | 43.62 | -0.76 | 15.00% | - |
| fo4_slow_edge | R | inverting | 6 | 320 ps rise | 88.40 | 90.63 | +2.53 | 169.87 | +92.16 | 56.24 | -36.38 | 90.85 | +2.77 | 15.00% | - |
| gen_01 | R | inverting parity | 8 | 5 ps rise | 824.17 | 852.13 | +3.39 | 897.77 | +8.93 | 571.17 | -30.70 | 855.62 | +3.82 | 15.00% | - |
| gen_02 | R | buffering inverting | 6 | 320 ps fall | 637.84 | 652.13 | +2.24 | 721.95 | +13.19 | 450.45 | -29.38 | 653.83 | +2.51 | 15.00% | - |
| gen_03 | R | buffering inverting | 8 | 22.2 ps rise | 403.44 | 410.92 | +1.86 | 474.08 | +17.51 | 314.01 | -22.17 | 414.53 | +2.75 | 15.00% | - |
| gen_04 | R | buffering inverting | 4 | 12.6 ps fall | 179.05 | 182.93 | +2.17 | 221.52 | +23.72 | 152.70 | -14.72 | 184.74 | +3.18 | 15.00% | - |
| gen_05 | R | buffering inverting parity | 4 | 69.8 ps rise | 304.51 | 306.63 | +0.70 | 345.96 | +13.61 | 222.04 | -27.08 | 308.17 | +1.20 | 15.00% | - |
| gen_06 | R | buffering inverting | 5 | 39.3 ps fall | 374.02 | 381.98 | +2.13 | 420.49 | +12.42 | 287.99 | -23.00 | 383.84 | +2.63 | 15.00% | - |
| gen_07 | R | buffering inverting parity | 8 | 55.5 ps rise | 398.99 | 403.73 | +1.19 | 497.06 | +24.58 | 293.23 | -26.51 | 408.88 | +2.48 | 15.00% | - |
| gen_08 | R | buffering inverting parity | 6 | 52.8 ps fall | 383.41 | 394.88 | +2.99 | 465.79 | +21.49 | 277.45 | -27.64 | 396.48 | +3.41 | 15.00% | - |
| gen_09 | R | buffering inverting parity | 7 | 67.6 ps rise | 365.87 | 378.04 | +3.33 | 466.00 | +27.37 | 284.97 | -22.11 | 378.67 | +3.50 | 15.00% | - |
| gen_10 | R | buffering inverting parity | 7 | 66.2 ps fall | 466.32 | 468.63 | +0.50 | 571.15 | +22.48 | 398.29 | -14.59 | 469.91 | +0.77 | 15.00% | - |
| gen_11 | R | buffering inverting parity | 8 | 64.3 ps rise | 216.93 | 221.06 | +1.91 | 300.10 | +38.34 | 174.45 | -19.58 | 222.75 | +2.68 | 15.00% | - |
| gen_12 | R | buffering inverting parity | 4 | 22.1 ps fall | 167.09 | 168.07 | +0.59 | 195.81 | +17.19 | 151.79 | -9.16 | 169.58 | +1.49 | 15.00% | - |
| gen_13 | R | buffering inverting parity | 7 | 18.7 ps rise | 259.20 | 266.23 | +2.71 | 343.65 | +32.58 | 223.94 | -13.60 | 267.60 | +3.24 | 15.00% | - |
| gen_14 | R | buffering inverting parity | 5 | 42.7 ps fall | 313.11 | 319.34 | +1.99 | 372.45 | +18.95 | 245.14 | -21.71 | 321.46 | +2.67 | 15.00% | - |
| gen_15 | R | buffering inverting parity | 5 | 7 ps rise | 330.35 | 331.21 | +0.26 | 375.48 | +13.66 | 245.66 | -25.63 | 334.49 | +1.25 | 15.00% | - |
| gen_16 | R | inverting parity | 8 | 38.5 ps fall | 530.52 | 543.82 | +2.51 | 620.08 | +16.88 | 407.33 | -23.22 | 547.62 | +3.22 | 15.00% | - |
| gen_17 | R | inverting parity | 4 | 25.5 ps rise | 227.09 | 233.71 | +2.91 | 274.36 | +20.82 | 183.00 | -19.42 | 235.14 | +3.55 | 15.00% | - |
| gen_18 | R | buffering inverting parity | 8 | 241.5 ps fall | 536.32 | 546.20 | +1.84 | 619.00 | +15.42 | 356.74 | -33.48 | 548.49 | +2.27 | 15.00% | - |
| gen_19 | R | inverting | 6 | 256.5 ps rise | 270.74 | 278.97 | +3.04 | 350.53 | +29.47 | 170.43 | -37.05 | 280.57 | +3.63 | 15.00% | - |
| gen_20 | R | buffering inverting parity | 6 | 311.7 ps fall | 378.75 | 385.37 | +1.75 | 492.26 | +29.97 | 284.10 | -24.99 | 386.06 | +1.93 | 15.00% | - |
| gen_l_01 | L | inverting parity | 4 | 5 ps rise | 385.16 | 389.67 | +1.17 | 401.22 | +4.17 | 326.76 | -15.16 | 389.44 | +1.11 | 15.00% | - |
| gen_l_02 | L | buffering inverting parity | 8 | 320 ps fall | 433.06 | 440.87 | +1.80 | 504.40 | +16.47 | 310.52 | -28.30 | 442.31 | +2.14 | 15.00% | - |
| gen_l_03 | L | buffering inverting | 6 | 31 ps rise | 411.95 | 424.37 | +3.02 | 457.22 | +10.99 | 321.52 | -21.95 | 426.21 | +3.46 | 15.00% | - |
| gen_l_04 | L | buffering inverting | 6 | 99.5 ps fall | 370.72 | 380.17 | +2.55 | 426.78 | +15.12 | 283.62 | -23.49 | 381.55 | +2.92 | 15.00% | - |
| gen_l_05 | L | buffering inverting | 6 | 53.4 ps rise | 413.36 | 415.03 | +0.40 | 457.29 | +10.63 | 343.80 | -16.83 | 417.69 | +1.05 | 15.00% | - |
| gen_l_06 | L | buffering inverting | 4 | 250 ps fall | 212.93 | 215.69 | +1.30 | 243.40 | +14.31 | 163.65 | -23.14 | 217.14 | +1.98 | 15.00% | - |
| gen_l_07 | L | buffering inverting parity | 8 | 66.1 ps rise | 328.35 | 330.97 | +0.80 | 399.74 | +21.74 | blocked | blocked | blocked | blocked | blocked | plan:models:XNOR2xp5_ASAP7_75t_L/A/B |
| gen_l_08 | L | buffering inverting parity | 8 | 72 ps fall | 449.60 | 453.79 | +0.93 | 541.00 | +20.33 | 349.20 | -22.33 | 458.11 | +1.89 | 15.00% | - |
| gen_l_09 | L | buffering inverting parity | 6 | 10.5 ps rise | 208.00 | 211.47 | +1.67 | 271.26 | +30.42 | blocked | blocked | blocked | blocked | blocked | plan:models:XNOR2xp5_ASAP7_75t_L/A/B |
| gen_l_10 | L | buffering inverting | 8 | 95.3 ps fall | 353.52 | 361.67 | +2.31 | 421.57 | +19.25 | 304.16 | -13.96 | 364.28 | +3.04 | 15.00% | - |
| gen_l_11 | L | buffering inverting | 8 | 275.5 ps rise | 543.53 | 553.41 | +1.82 | 618.65 | +13.82 | 449.42 | -17.31 | 555.02 | +2.11 | 15.00% | - |
| gen_l_12 | L | buffering inverting parity | 8 | 11.6 ps fall | 262.47 | 267.72 | +2.00 | 326.82 | +24.52 | 225.96 | -13.91 | 269.39 | +2.64 | 15.00% | - |
| gen_l_13 | L | buffering inverting | 6 | 105 ps rise | 581.39 | 596.89 | +2.67 | 628.14 | +8.04 | 445.08 | -23.44 | 601.22 | +3.41 | 15.00% | - |
| gen_l_14 | L | buffering inverting | 5 | 204.5 ps fall | 353.73 | 353.75 | +0.01 | 399.79 | +13.02 | 268.86 | -23.99 | 356.72 | +0.85 | 15.00% | - |
| gen_mix_01 | L R SL | buffering inverting parity | 8 | 5 ps rise | 747.48 | 766.00 | +2.48 | 815.34 | +9.08 | 616.09 | -17.58 | 770.33 | +3.06 | 15.00% | - |
| gen_mix_02 | L R SL | buffering inverting parity | 4 | 320 ps fall | 371.57 | 374.87 | +0.89 | 419.24 | +12.83 | blocked | blocked | blocked | blocked | blocked | plan:models:XNOR2xp5_ASAP7_75t_SL/B/!A |
| gen_mix_03 | L R SL | buffering inverting parity | 8 | 16.2 ps rise | 659.22 | 678.08 | +2.86 | 716.55 | +8.70 | 528.31 | -19.86 | 679.65 | +3.10 | 15.00% | - |
| gen_mix_04 | L R SL | buffering inverting | 8 | 68.1 ps fall | 668.51 | 685.80 | +2.59 | 763.78 | +14.25 | 511.60 | -23.47 | 686.76 | +2.73 | 15.00% | - |
| gen_mix_05 | L R SL | buffering inverting | 5 | 91.2 ps rise | 509.42 | 513.06 | +0.72 | 559.53 | +9.84 | 396.61 | -22.14 | 515.55 | +1.20 | 15.00% | - |
| gen_mix_06 | L R SL | inverting | 4 | 11.5 ps fall | 223.82 | 225.05 | +0.55 | 266.40 | +19.02 | 173.10 | -22.66 | 226.63 | +1.26 | 15.00% | - |
| gen_sl_01 | SL | inverting parity | 7 | 5 ps rise | 409.08 | 420.28 | +2.74 | 465.22 | +13.72 | 343.80 | -15.96 | 422.27 | +3.22 | 15.00% | - |
| gen_sl_02 | SL | buffering inverting | 6 | 320 ps fall | 505.81 | 515.49 | +1.92 | 544.21 | +7.59 | 400.37 | -20.84 | 517.36 | +2.28 | 15.00% | - |
| gen_sl_03 | SL | buffering inverting parity | 4 | 10 ps rise | 195.00 | 199.52 | +2.32 | 226.64 | +16.23 | 171.41 | -12.10 | 200.40 | +2.77 | 15.00% | - |
| gen_sl_04 | SL | buffering inverting parity | 4 | 11 ps fall | 182.00 | 183.86 | +1.02 | 208.11 | +14.34 | 158.83 | -12.73 | 183.99 | +1.09 | 15.00% | - |
| gen_sl_05 | SL | buffering inverting parity | 7 | 204.6 ps rise | 238.02 | 243.63 | +2.35 | 286.21 | +20.25 | blocked | blocked | blocked | blocked | blocked | plan:models:XNOR2xp5_ASAP7_75t_SL/B/!A |
| gen_sl_06 | SL | buffering inverting parity | 7 | 142.1 ps fall | 356.75 | 369.22 | +3.49 | 416.81 | +16.84 | 276.73 | -22.43 | 371.39 | +4.11 | 15.00% | - |
| gen_sl_07 | SL | buffering inverting parity | 7 | 276.6 ps rise | 505.07 | 513.72 | +1.71 | 577.88 | +14.42 | blocked | blocked | blocked | blocked | blocked | plan:models:XNOR2xp5_ASAP7_75t_SL/B/!A |
| gen_sl_08 | SL | buffering inverting parity | 8 | 18.2 ps fall | 295.37 | 295.45 | +0.03 | 358.04 | +21.21 | blocked | blocked | blocked | blocked | blocked | plan:models:MAJx2_ASAP7_75t_SL/B/A*!C |
| gen_sl_09 | SL | buffering inverting | 8 | 20.8 ps rise | 297.15 | 301.20 | +1.37 | 349.83 | +17.73 | blocked | blocked | blocked | blocked | blocked | plan:models:MAJx2_ASAP7_75t_SL/B/A*!C |
| gen_sl_10 | SL | buffering inverting parity | 5 | 49.4 ps fall | 204.50 | 205.98 | +0.72 | 249.03 | +21.78 | blocked | blocked | blocked | blocked | blocked | plan:models:MAJx2_ASAP7_75t_SL/B/A*!C |
| gen_sl_11 | SL | buffering inverting parity | 4 | 12.3 ps rise | 162.54 | 163.56 | +0.63 | 194.56 | +19.70 | 156.27 | -3.86 | 164.06 | +0.94 | 15.00% | - |
| gen_sl_12 | SL | buffering inverting | 5 | 42 ps fall | 271.21 | 271.49 | +0.10 | 306.32 | +12.95 | 254.50 | -6.16 | 272.27 | +0.39 | 15.00% | - |
| gen_sl_13 | SL | buffering inverting | 7 | 156 ps rise | 261.83 | 264.09 | +0.86 | 303.96 | +16.09 | 225.12 | -14.02 | 266.99 | +1.97 | 15.00% | - |
| gen_sl_14 | SL | inverting parity | 8 | 155.2 ps fall | 503.15 | 512.25 | +1.81 | 564.89 | +12.27 | 388.42 | -22.80 | 513.71 | +2.10 | 15.00% | - |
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

Blocked paths were simulated. A path through a cell that is not written cannot be timed on the project's libraries or by the effort model. A path through an arc whose model was left out is timed and gated on the project's Liberty, and only the linear library and the effort model wait for its row in the list of unmet figures to be closed.

The stage table, the histograms and the list of unmet figures are in the full report, `build/report/correlation.md`.
