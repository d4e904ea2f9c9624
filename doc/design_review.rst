Design review
=============

The plan was reviewed before any design work, and a second review of the plan followed. This table keeps each finding with its failing case, its fix and the test or run that covers it. A finding whose covering test belongs to a part that is not built yet is marked open, with the part that will cover it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 20 8 24 24 20

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covering test or run
   * - 1
     - A default arc built from the pointwise worst over side states pairs one state's delay with another state's slew.
     - high
     - XNOR2xp5_R A to Y at 40 ps and 2.88 fF: the slowest fall delay is state B, the worst fall slew is state !B, so the written slew is 7.7% off the state that signoff simulates.
     - One timing group per side state with its ``when``, and no default arc for a cell with more than one input (``zupathcheck/logic.py``, ``find_arcs``).
     - Covered for OAI21xp5, whose B input has three states: signoff ``arcs`` in CI (61 items passed) and ``tests/test_build.py`` (every arc of a multi-input cell has ``when``). Open for XNOR2xp5 and FAx1, which are not built yet (``signoff/pending``).
   * - 2
     - The effort model has no slew term, so path predictions miss the 20% bound.
     - high
     - Four INVx1_R at fanout four with a 320 ps input edge: 130.5 ps against a slew-blind 78.4 ps (-40%).
     - A fitted input-slew term and an output-slew line that carries slews from stage to stage.
     - Open: the effort model and the path cases are not built yet (``plan:models:effort``, ``plan:paths:runner``).
   * - 3
     - FAx1's CON would carry a pin capacitance that OpenSTA adds on top of its own tables.
     - high
     - CON drives the sum stage inside the cell, so a CON capacitance would be counted twice.
     - No capacitance on any output pin. The Liberty writer writes none, and the read-back refuses one.
     - ``tests/test_build.py`` (no output pin has a capacitance) on the built library. The path case with FAx1 CON driving fanout is open with the path runner and FAx1.
   * - 4
     - Charge over the whole swing counts Miller charge that does not slow the driver.
     - high
     - INVx1_R driving four INVx1_R: a 4 x 0.326 fF load is 14% to 15% slow against ngspice.
     - Charge integrated up to the input's delay threshold; the whole-swing value and its ratio are reported per pin.
     - ``build/report/fanout.csv`` and ``tests/test_build.py``: INVx1 driving four real INVx1 against four times the written 0.2482 fF gives -0.14% (rise) and -0.02% (fall) in the build of 2026-12-19. Every pin above a whole-swing ratio of 1.35 (three OAI21xp5 pin edges) is backed the same way within 0.5%.
   * - 5
     - The CI characterisation budget does not fit on two cores.
     - high
     - 59 sample arcs at up to 2.55 s a run is 55 minutes on two cores before refinement.
     - Per-section cache keys, stop time from the measured transition, reference slew on the slew axis, and a sample chosen from cost.
     - CI prints the minutes of each step. The sample of this issue (7 arcs) is far below the budget. Open for the full sample of the plan, which needs the other cells.
   * - 6
     - One configuration cannot judge both the CI sample and the full library.
     - high
     - A list of 21 cells fails in CI on absent cells, and their pending rows must go in the full build.
     - ``signoff/sample.toml`` for CI and ``signoff/zupathcheck.toml`` for the full library; rows for absent cells name the full configuration only.
     - ``signoff run signoff/sample.toml`` in CI (SIGNOFF PASS) and ``make signoff`` (SIGNOFF OPEN, with only the absent cells and corners failing) on 2026-12-19.
   * - 7
     - A model left out of the library would make its paths and its fault fail CI for good.
     - high
     - A left-out XNOR2xp5_R makes every path through it impossible to link in OpenSTA.
     - Paths through a left-out cell are simulated and reported as blocked; a fault whose target is left out stands on the list with it.
     - A cell that misses refinement is left out and named with its error by ``characterise``. The blocked-path unit test is open with the path runner. The XNOR2xp5 and MAJx2 faults stand on the list with their cells.
   * - 8
     - Shipped header fields already differ between files of one flavour and corner.
     - medium
     - SIMPLE's ``default_max_transition`` is 4000 at TT; at FF the R flavour's SIMPLE file names its operating conditions ``FF_0.77_0`` and its name is a link to another file.
     - Compare only the values that measurements use, take names from INVBUF, resolve links.
     - ``tests/test_kit.py`` on the real TT headers of R, L and SL and the FF R set, with a missing threshold, a differing threshold and a garbled header that must fail.
   * - 9
     - The fault builds re-simulate more than they need.
     - medium
     - With the plain cache design the fault runs would take about 26 minutes on two cores.
     - Each fault's build is narrowed to what its catch needs.
     - The OAI21xp5 fault rewrites one cell from the cache and the standard-load fault reruns only ``make stdload``. Both faults together took 49 s in the signoff run of 2026-12-19 on eight cores. Open for the MAJx2 fault.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 20 8 24 24 20

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covering test or run
   * - 1
     - FAx1's SN tables would include the delay of a CON load that the user may not have, because one run loaded both outputs equally.
     - high
     - FAx1_R A rising with B=1 and CI=0 at a 20 ps ramp (a probe with the arc deck, 2026-12-19): SN rises in 382.7 ps at 46.08 fF with CON open, but in 855.3 ps with CON also at 46.08 fF. At 0.72 fF on SN the delay is 21.2 ps with CON open and 346.5 ps with CON at 46.08 fF.
     - Each output is swept on its own with the other outputs unloaded (``decks.arc_section``). A path case must state the load on every output of a cell.
     - ``tests/test_decks.py`` (the other output's load is zero in an FAx1 section). FAx1 itself is not built yet, and its rows in ``signoff/pending`` carry the rule. The path-case rule is open with the path runner.
