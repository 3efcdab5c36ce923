Design review
=============

1. Findings of the plan's review
--------------------------------

The plan was reviewed before any cell was drawn, and fifteen failing cases (F1 to F15) were found. Table 1 keeps each case with its severity, the fix taken into the plan and the test or run that covers it. A case whose part is not built yet is covered by nothing so far, and its part stands in ``signoff/pending``.

.. list-table:: Table 1. Findings F1 to F15
   :header-rows: 1
   :widths: 6 40 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - The simulated slowest and fastest changes of the lab's AOI21 are not the lab's four cases, so picking by simulation alone misses them.
     - high
     - The case pass picks by the conducting network's resistance, deeper series worse at a tie, and prints the simulated extremes beside the picks.
     - not built yet (characteriser)
   * - F2
     - A halved internal-power table passes a comparison of two records made before the Liberty writer runs, and passes ``arcs``, which bounds rise plus fall only to a factor of 1.35.
     - high
     - The energy check reads each table back from the written Liberty and compares it with a separate transient within 5 %.
     - not built yet (Liberty writer, energy check)
   * - F3
     - FA_1's carry-bar cut in the topology floats a gate in schematic and layout alike; ``lvs`` passes and ngspice stops on a singular matrix.
     - high
     - The cut is planted in the layout stage, and a product test requires every gate net to reach a port, drain or source.
     - not built yet (FA_1)
   * - F4
     - A 7 by 7 grid over every single-input change takes about 22 min on two cores.
     - high
     - The grid is split by slew across the cores, and its size is fixed from a two-core measurement.
     - not built yet (characteriser)
   * - F5
     - A fault build through Make re-characterises the library, and the new Liberty then matches the faulty cell.
     - high
     - A fault's build remakes only its cell, up to ``signoff extract``; the committed Liberty is judged against it.
     - not built yet (faults)
   * - F6
     - At the 0.42/0.63 unit pair FA_1's margin on the kit's fa_1 (1.5 %) is under the 5 % agreement of the energy runs.
     - high
     - The default unit pair is 0.42/0.42; the report prints the margin beside the runs' agreement.
     - not built yet (energy report)
   * - F7
     - No net of the reduction tree calls for FA_2 or FA_4, so ``routed`` misses them.
     - high
     - The block generator places FA_2, FA_4, BUF_2 and INV_4 by name, marked dont_touch.
     - not built yet (block)
   * - F8
     - The first block has no filler and no TIE; narrow gaps split the nwell (nwell.2a) and the constants have no source.
     - high
     - TAP fills the rows, and each constant one is folded into its column.
     - not built yet (block)
   * - F9
     - CMPR42_1 with CIN on the fastest input slows the cell to make the CIN and X4 swap visible.
     - medium
     - S1 takes the fastest input, CIN the middle of the stack, X4 the rail position; the swap is planted in the layout stage.
     - not built yet (CMPR42_1)
   * - F10
     - A wall-clock fallback from lclayout lets a slow machine draw a cell by the other route, so its LEF differs from the committed one.
     - medium
     - Each cell's route is recorded in ``cells.toml``; the build draws by that route only, and a time-out fails the build naming the cell.
     - ``rebuilt`` on ``lef/*.lef`` in CI's ``signoff run``; ``tests/test_cli.py`` (guard time-out names the cell); ``doc/layout_routes.md``
   * - F11
     - A cell over 59 sites can't lie within 14 um of a tap with taps 28 um apart.
     - medium
     - The template caps a cell at 48 sites, and ``sizing`` refuses a wider one naming it.
     - ``tests/test_sizing.py`` (48 sites taken, 49 refused); ``drc``, which places each row cell between TAP cells
   * - F12
     - Schematics written straight into ``cells/`` leave ``rebuilt`` nothing to compare.
     - medium
     - Schematics are built in ``build/spice/`` and copied by ``make views``, with a ``[[rebuilt]]`` entry.
     - ``rebuilt`` on ``cells/*.spice`` in CI's ``signoff run``
   * - F13
     - The budget lines left 2 minutes for steps that need about 8.
     - medium
     - Every step has its budget line and a 10 minute reserve, measured on two cores.
     - ``doc/budgets.rst`` (this release's stages only)
   * - F14
     - 152 internal-power check decks reload the models 152 times.
     - medium
     - All check decks of a corner run in one ngspice session.
     - not built yet (energy check)
   * - F15
     - The installed models have no bin for ``nfet_01v8`` or ``pfet_01v8_hvt`` under 0.42 um at L = 0.15 um.
     - medium
     - The least width is 0.42 um for both kinds.
     - ``tests/test_sizing.py`` (no width under 0.42 um sized or written)
