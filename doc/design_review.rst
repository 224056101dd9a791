Design review findings
======================

Findings R1 to R11 are those of the design review of the architecture, made
before design work began, R12 to R16 those of its review of the cycle timing and R17 to R26 those of
its review of the full-netlist reference. Cases S1 to S4 come from a second pass over the
architecture and the specification.
The runs of the first corners added the findings F1 to F6, the repairs
after the first landing F7 to F9, the cycle timing F10 and F11, and the bound
device models, the array model and the full netlist F12 to F17, its integration F18, the rise
transition's two regimes F19, the bench's start under signoff F20, the hardest start on the column slices F21,
the history before the first read F22, the full netlist's step at the rise transition F23 and the other bits' data at a reset F24. Each row gives the failing case, its severity, the fix or the reason there is none, and what
covers it. A row that names a key of ``signoff/pending`` is open until that
key is removed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The shipped TT 1.8 V 25 C tables (access 0.339 to 0.484 ns, transitions
       2 to 16 ps) are far from the macro's real figures, so the kit median
       cannot pass at the shipped corner.
     - high
     - No bound is eased. The shipped corner is characterised and compared on
       every CI run, left out of the library while it misses, and listed with
       its measured median. Run ``TT_1p8V_25C-20261221`` gave 1966.3 %. CI
       recomputes the median on port 0's far cell into ``build/reports`` and
       ``ixcor check`` fails unless it misses; the committed report is that of
       the whole corner.
     - ``reports/kit_median_TT_1p8V_25C.txt``,
       ``test_shipped_corner_just_over_the_limit_is_not_written`` in
       ``tests/test_characterise.py``, pending
       ``corner:TT_1p8V_25C/present``
   * - R2
     - The thesis rule taken from the word line gives a low phase shorter
       than the read needs, so the run at ``minimum_period`` fails.
     - high
     - Time1 to Time3 start at ``clk0`` falling through 90 percent of the
       supply, and the functional run at the committed period must give the
       right data.
     - ``tests/test_cycle_decks.py`` (a run 30 % short of
       ``min_pulse_width`` fails), ``reports/clock_TT_1p8V_100C.txt``
   * - R3
     - A netlist with one sense amplifier leaves 31 of 32 ``dout`` bits
       floating in signoff's simulation.
     - high
     - signoff simulates a separate macro model with every column's data path
       and the whole of rows 0 and 127 (``ixcor/macro.py``). signoff's own
       logic run of it passes but takes 4,381 s (F7), so in CI a read bench of
       the same netlist, in which both ports read 0, 1 and 0 on every bit,
       stands in for logic and arcs.
     - ``tests/test_macro.py``, ``reports/signoff_logic_TT_1p8V_100C.txt``,
       the read bench's binding rows in ``signoff/ixcor.toml``, pending
       ``tool:macro_simulation``
   * - R4
     - Setup and hold on the read deck need about 35 times one corner's
       budget.
     - high
     - A register deck for constraints, complete corners built outside CI, a
       CI sample chosen by run count.
     - ``ixcor bench`` (figures in the README), pending ``plan:constraints``
   * - R5
     - The read deck with the far column and replica column in full cannot
       run in 20 s.
     - high
     - Only the two read cells are kept in full, the other cells of their
       columns are merged stubs, and the replica column keeps its active
       cells. A port 0 read deck held 674 devices, 171 merged stubs and the
       wire sections of its kept lines (F13), and holds 773 devices and 208
       stubs with the column slices (R22). On bound cards (F12) a read
       cost 80.2 core-seconds at TT 1.8 V 100 C, on a machine running more
       simulations than cores (``reports/bound_read.txt``), over the budget
       of 60. The reset arcs of
       this reduction miss the macro model (F5).
     - ``ixcor bench`` (``reports/benchmark.txt``); the stubs' effect on delay
       waits for the reference, pending ``plan:reference``,
       ``plan:step_rule``
   * - R6
     - A full-netlist transient takes hours and gives one point a port.
     - high
     - The gates compare the far bit only, read several slews in one
       transient, and are held to 30 transients outside CI.
     - pending ``plan:reference``
   * - R7
     - A cache key that holds the product's written values misses on every
       change.
     - high
     - The key holds the full deck and its stimulus parameters only; the
       planted fault patches the reduced-deck writer.
     - pending ``plan:reference``, ``plan:fault:dout_pulldown``
   * - R8
     - A failed search drops a Liberty entry silently.
     - high
     - Brackets widen by doubling at most 6 times. A search that measures a
       wrong read voids the corner, and a run that fails stops the command. No
       search is built yet; a read deck whose function check fails already
       voids its corner.
     - ``test_dout_low_after_the_read_of_one_fails``, pending
       ``plan:max_capacitance``, ``plan:constraints``
   * - R9
     - A single full-netlist trial at the written setup records a 250 ps
       disagreement as within 20 ps.
     - medium
     - The written value is compared with the full netlist's own bisection.
     - pending ``plan:reference``
   * - R10
     - A corner that moves across a bound fails CI both when listed and when
       written.
     - medium
     - ``ixcor check`` compares the corners that CI finds left out with the
       configuration and the pending list, in both directions.
     - ``tests/test_listing.py``
   * - R11
     - Raw files with every vector and wrapped devices exhaust memory.
     - medium
     - Decks save only the measured nets, raw files are mapped by column and
       deleted after measurement, and workers are limited by free memory.
     - ``ixcor bench`` peak-memory column (at most 208 MB a read on bound
       cards, ``reports/benchmark.txt``)
   * - R12
     - The clock scan (nine phases to 256 ns and a bisection) and Time1 to
       Time3 do not fit CI. The clock measurements of TT 1.8 V 100 C and
       25 C took 3,413 and 3,443 core-seconds on a loaded machine (runs
       ``TT_1p8V_100C-20261221`` and ``TT_1p8V_25C-20261221``,
       ``reports/benchmark.txt``), 114 core-minutes together, on top of the
       sample.
     - high
     - The scan and the bisection run outside CI (``ixcor corner``) with a
       coarse step limit of 0.05 ns, and every phase next to a change of
       verdict is run again at a quarter of it. CI runs ``ixcor clock`` at
       TT 1.8 V 100 C: the read at the committed Time4 plus and minus 1 %,
       Time1 to Time3 afresh, the functional run and the read after a long
       high phase, and fails when a fresh ``(1 + FMAX_MARGIN)`` times the
       longest time exceeds the committed phase.
     - ``ixcor clock`` in ``.ci/run``, ``reports/clock_TT_1p8V_100C.txt``
       and ``reports/clock_TT_1p8V_25C.txt`` (costs of the measurement),
       ``tests/test_cycle.py``, ``tests/test_cycle_decks.py``
   * - R13
     - The load limit cannot bracket at 25 C and below, because the rise
       transition of ``dout`` exceeds 0.5 ns at the smallest load.
     - high
     - ``max_capacitance`` is left out and listed for such a corner, and its
       tables are still written. Not built yet.
     - pending ``plan:max_capacitance``
   * - R14
     - A clock taken from the reduced deck at each run would put a product
       result into the reference deck and its cache key.
     - high
     - Each corner's clock is committed in ``corners.toml`` (high and low
       phase, Time4 and its port, and the run that measured it) and every
       deck of the corner, the macro model's bench and, later, the reference
       take it. A missing or garbled clock fails. CI fails when a fresh clock
       exceeds the committed one.
     - ``tests/test_clock.py``, ``ixcor clock`` in ``.ci/run``, pending
       ``plan:reference`` for the cache key
   * - R15
     - At a supply where one temperature extreme is void, the constant clock
       and the worst cycle time would be taken over the temperatures that
       remain.
     - medium
     - A supply with any void temperature reports "none, void at T" for the
       worst cycle time, the constant clock and the interior check.
     - ``tests/test_span.py`` (a void at -40 C and at 125 C, each in both
       orders of the temperature list); the run ``span-session5`` stopped
       before its cycle times (pending ``plan:span``, ``review:scan_step``)
   * - R16
     - Tables taken at ``minimum_period`` with 50 % duty are not the slowest
       that a legal clock gives, because a gated clock can hold ``clk0`` low
       after a read and release it with a high phase of ``min_pulse_width``.
     - medium
     - The tables and Time1 to Time3 are taken after a long low phase (8 ns
       or the committed low phase, whichever is longer), in which a bit line
       of the first read must run down to 10 % of the supply (the read decks
       check the partner's column, the write deck the written cell's), then
       a high phase and
       a measured low phase of the committed clock. CI compares one entry
       with the same read after a long high phase, which must not be slower,
       and runs the functional run at the committed period with 50 % duty.
     - ``tests/test_hardest_start.py``, ``ixcor clock`` in ``.ci/run``,
       ``reports/clock_check_TT_1p8V_100C.txt`` (run
       ``TT_1p8V_100C-clockcheck-20261221``)
   * - R17
     - A committed clock that moves by one step of the bisection changes the
       full deck's text and empties the cache of full runs.
     - high
     - TT 1.8 V 100 C has a reference clock in ``corners.toml`` (5 ns high
       and low), in whole ns and at least the committed phases. Full runs
       take it, and the cache key holds it with the deck's text less its
       start voltages. A committed phase that outgrows it stops every
       command that reads ``corners.toml``.
     - ``tests/test_reference.py``
       (``test_full_runs_take_the_reference_clock_whatever_the_committed_clock``),
       ``tests/test_corners.py``, ``tests/test_cache.py``
   * - R18
     - The rise transition is a race between the bit line and the sense
       enable, so a small error in either path uses the whole 5 % bound.
     - high
     - The full run and the reduced deck on its clock give the 50 % times of
       ``br`` and ``s_en`` after the falling edge, and the comparison report
       prints them against the 1 % bound. The full runs of both far cells at
       TT 1.8 V 100 C finished (run ``TT_1p8V_100C-reset28-20261221``), and
       with the full netlist's start the reduced deck's ``br`` and ``s_en``
       cross 50 % within 0.23 % of the full netlist's on both ports (run
       ``TT_1p8V_100C-fullnodeset-20261221``).
     - ``tests/test_full_measure.py``, ``tests/test_full_report.py``,
       ``reports/full_netlist.txt``
   * - R20
     - The full netlist's operating point does not start from the reduced
       decks' state.
     - medium
     - The read deck has two starts. ``idle`` is the full netlist's: the
       cells held at their stated data with ``.ic``, the lines and latches
       given as ``.nodeset``, so that each line settles to its leakage
       balance; every deck compared with a full run takes it. ``held``
       holds every stated level and is the tables' start (F22). The
       comparison report prints ``bl``, ``br``, ``dint`` and ``dint_bar`` of
       both at the measured read's falling edge against the 20 mV bound: on
       the full netlist's settings the reduced deck stands within 0.4 mV on
       every line and 25.9 mV (port 0) and 0.2 mV (port 1) on the latch, on
       its own settings within 1.1 mV and 17.5 and 22.4 mV. The power-up
       state of the address registers still differs (the reduced deck
       selects the far column before the first rising edge), which moves no
       compared figure beyond 3.8 ps.
     - ``tests/test_read_deck.py``
       (``test_the_idle_start_holds_the_cells_and_gives_the_lines_as_hints``),
       ``reports/full_netlist.txt`` (run ``TT_1p8V_100C-fullnodeset-20261221``)
   * - R21
     - Dividing the tolerances by four does not make the step four times
       shorter.
     - medium
     - Each deck family's step policy is kept in one place, and the step
       rule's finer run lowers the tolerances until every measured window
       holds four times the policy run's time points. The read and write
       decks hold the rule at TT 1.8 V 100 C, and the bench does not
       (5.437 ps).
     - ``tests/test_step.py``, ``tests/test_step_policy.py``,
       ``reports/step_policy.txt`` (run ``TT_1p8V_100C-step-20261221b``),
       pending ``plan:step_policy``, ``plan:step_rule``
   * - R22, R23, R24
     - The read and write decks keep the other columns of the accessed row
       as static stubs, their sense amplifiers too, and the write deck keeps
       one of the 32 enabled write drivers.
     - high
     - The other 31 data bits of the row are column slices (cells on the
       row, bit lines with their sections, dummy cells, precharge, column mux
       and sense amplifier), merged into classes by the select lines and
       enables they reach, their data after a swap of ``bl`` and ``br`` and
       one band of the word line, with ``m``, R/m and C*m and the cells at
       the class's centroid. At TT 1.8 V 100 C every figure of both ports'
       far cells lies within 0.18 ps of the deck of every column in full,
       which costs five to six times as much (run
       ``TT_1p8V_100C-slices-20261221``). Against the macro model's bench
       the resets come within 4.1 and 0.6 %, the select lines follow it
       within 17 mV, and the far bit's latch does not; the full netlist
       shows that the latch follows the history before the first read
       (F22), not the other columns. On the full netlist's start and
       settings the merged deck gives every figure of both far cells within
       3.8 ps of the full netlist (run ``TT_1p8V_100C-fullnodeset-20261221``). The write deck
       sets every mask bit and keeps every data register and write driver
       with its cells, merged by byte. TT 1.8 V 100 C was taken again on the
       merged decks (run ``TT_1p8V_100C-merged-20261221``: Time4 1.023 ns,
       phases 4.9 ns). Time1 and Time2 of the write deck agree with the macro
       model writing all 32 bits of the address within 0.26 % (6.3 and
       5.9 ps) on a 5 ns clock (run ``TT_1p8V_100C-benchwrite-20261221``).
     - ``tests/test_slices.py``, ``tests/test_write.py``
       (``test_write_deck_keeps_every_enabled_write_driver``),
       ``tests/test_column_slices.py``, ``reports/column_slices.txt``,
       ``reports/bench_write_TT_1p8V_100C.txt``, pending ``plan:column_slices``
   * - R26
     - The cause-finding nets left out the column selects and precharge
       enables.
     - low
     - Every full run saves the word line and its far end, the replica bit
       line and word line, ``s_en``, both ports' precharge enables and
       column selects, ``bl``, ``br``, ``bl_out``, ``br_out``, ``dint``,
       ``dint_bar`` and ``dout``, and the read deck saves those of them that
       are its nodes when it is compared with a full run.
     - ``tests/test_reference.py``
       (``test_the_deck_saves_the_far_bits_read_path``),
       ``tests/test_read_deck.py``
   * - S1
     - A port 1 read of the other word of the row runs during a port 0 access
       and loads the cells; every deck holds port 1 idle.
     - medium
     - Run C of ``doc/review_cases.txt`` (run ``review-session4``) showed the
       access 140.8 ps (7.49 %) slower at TT 1.8 V 25 C with the data kept. In
       the macro model a port 1 read left open with ``clk1`` held low blocked
       port 0's writes to that row (F7). Not fixed yet.
     - pending ``review:both_ports_row``
   * - S2
     - The slew axes stop at the shipped 0.04 ns, so OpenSTA extrapolates for
       slow clock and data edges.
     - medium
     - At 0.3 ns extrapolation overstated access by 26.1 ps and the reset fall
       by 22.2 ps at TT 1.8 V 25 C (run ``review-session4``). The axes are not
       extended yet.
     - pending ``review:slew_axes``
   * - S3
     - Routes other than word and bit lines carry no R and C in the decks.
     - medium
     - 20 fF on ``dout0`` added 611.8 ps of access at TT 1.8 V 25 C (run
       ``review-session4``). No extraction of the routes yet.
     - pending ``review:route_rc``
   * - S4
     - The full-netlist setup and hold searches need about 120 transients
       against 30.
     - medium
     - To be redesigned with the reference (several trials a transient).
     - pending ``review:reference_budget``
   * - F1
     - A stub whose gate is on a driven net and whose other side is tied by
       the default rule conducts into a rail: the dummy row's access devices
       on ``rbl_wl0`` pulled both bit lines of the read column to 0 V.
     - high
     - ``ixcor.netlist.reduce`` refuses such a stub unless a level is stated
       for its node, and the read deck keeps the dummy cells of its columns
       in full.
     - ``test_stub_that_can_conduct_into_an_unstated_node_fails`` in
       ``tests/test_netlist.py``
   * - F2
     - The registers' power-up state opened row 0 on bit lines that were not
       precharged and flipped the near cell.
     - high
     - The decks start with the read columns and the replica bit line
       precharged and the sense amplifier as after a read of 0.
     - the function check of every read (``measure_read``)
   * - F3
     - After a read the sense amplifier's ``dint_bar`` is recharged only
       through the NMOS column mux; at TT 1.2 V -40 C the latch keeps its
       state, so reads fail.
     - high
     - None in ixcor: it is the macro's circuit. The cycle timing measures
       the high phase that the reset needs (Time4). At TT 1.2 V -40 C the
       read fails at every high phase from 1 to 256 ns, so the corner is void
       and listed.
     - pending ``corner:TT_1p2V_n40C/present``,
       ``reports/clock_TT_1p2V_n40C.txt``, ``reports/span_TT.txt``
   * - F4
     - The fall transition search started at the ``dout`` rise and took the
       dip at the sense enable for the start of the fall.
     - medium
     - The search starts at the clock edge that launches the fall.
     - ``test_dip_above_the_delay_threshold_does_not_start_the_fall_transition``
   * - F5
     - The read deck keeps only the read column's precharge, mux and sense
       amplifier, and ties the other columns' bit lines at the supply. At
       TT 1.8 V 100 C on the committed clock of 5 ns, the read decks' reset
       (``cell_fall``) lies 18.6 % (port 0) and 18.3 % (port 1) from that of
       the read bench of the macro model, where every column reads, and their
       fall transitions 51.1 % and 88.2 %, and the bench is the faster in
       each.
       The access arcs agree within 4.5 % and 4.9 %
       (``reports/read_bench_TT_1p8V_100C.txt``, run ``bench-session6``).
     - high
     - The reset tables of TT 1.8 V 100 C were left out of its Liberty until
       the read decks kept the other columns as slices (R22) and agreed with
       the full netlist. Port 1's reset, 0.30 and 1.03 % from the full
       netlist and 0.6 and 4.2 % from the bench (F22), is left out again for
       its miss in a run of reads (F24). Port 0's transition still misses the
       bench by 10.3 %.
     - the read bench's rows in ``signoff/ixcor.toml`` (rebuilt on every CI
       run), pending ``arc:TT_1p8V_100C/dout0/reset`` and
       ``arc:TT_1p8V_100C/dout1/reset``
   * - F6
     - A bench that starts from 0 V on every node and measures the first read
       finds the replica bit line not yet precharged, and reads fast.
     - medium
     - The read decks and the bench read 0, 1 and 0, and measure the second
       read, after a whole read and precharge.
     - the read bench's access rows, within 4.5 % and 4.9 % of the read
       decks (run ``bench-session6``)
   * - F7
     - signoff's own logic run of the macro model failed every ``dout`` bit
       at 2 compared steps. Port 1's last read of row 0 was left open with
       ``clk1`` held low, which kept port 1's word line up, and port 0's
       writes to that row did not flip its cells.
     - high
     - The vectors raise ``clk1`` with the first write of each round, so port
       1 takes its deselect before port 0 writes. The logic run then passes
       64 of 64 items in 4,381 s; its arcs run ends in an error after
       6,379 s.
     - ``reports/signoff_logic_TT_1p8V_100C.txt`` (run
       ``signoff-logic-session4``), pending ``tool:macro_simulation``,
       ``review:both_ports_row``
   * - F8
     - A read that ngspice could not run, or whose raw file could not be
       measured, voided its corner like a wrong read, and ``ixcor check``
       accepted the void as the listed miss.
     - high
     - Only a read that measured wrong data voids a corner. Any other failure
       of a deck stops ``ixcor corner``, ``span``, ``offgrid`` and ``check``
       with the deck's run folder.
     - ``tests/test_commands.py``
   * - F9
     - With gear integration and a 10 ps step a four times smaller step moved
       the far cell's access by 6.1 ps and its reset by 3.7 ps at TT 1.8 V
       25 C, against the rule of 0.2 ps. ngspice's default charge tolerance
       never shortened a step, so the error built up stage by stage.
     - high
     - The read decks integrate with the trapezoidal method, reltol 5e-5,
       chgtol 1e-16 and a 5 ps step, and move by 0.121 ps at most. A read
       then costs 84.4 core-seconds against 30.4 before, over the budget.
     - ``reports/step_rule.txt`` (run ``step-rule-session4``),
       ``reports/read_step.txt`` (run ``read-step-session6``, on the
       committed clock), pending ``plan:step_rule``
   * - F10
     - The clock scan's 0.05 ns step limit does not hold at short high
       phases. At 1.8 V -40 C the read with a 2 ns high phase passed at
       0.05 ns and failed at 0.0125 ns.
     - high
     - Not fixed yet; a step limit scaled to the high phase would mend it.
       The span stops before its cycle times when its check moves a verdict.
       The committed clocks at 1.8 V are set by Time3, far above Time4.
     - ``reports/span_TT.txt`` (run ``span-session5``),
       ``tests/test_cycle_decks.py``, pending ``review:scan_step``
   * - F11
     - OpenSTA 3.1.0 reads the clocks' ``min_pulse_width`` and
       ``minimum_period`` groups without a warning but applies them only to a
       cell with a setup or hold arc on that clock.
     - medium
     - The groups are written in the shipped form; they take effect once the
       constraints are built.
     - ``tests/test_liberty.py`` (OpenSTA reads the groups), pending
       ``plan:constraints``
   * - F12
     - The read deck on the kit's device wrappers evaluates every model card
       again for each instance: 138.1 core-seconds and 448 MB a read at TT
       1.8 V 100 C, on a machine running more simulations than cores.
     - medium
     - Every distinct device of the macro (5 kinds in 21 sizes) is bound to
       one top-level card of the corner's process section, read from the
       kit's library at run time with the bin that its size selects and every
       expression evaluated, and the instance lines carry the wrapper's
       ``nrd``, ``nrs`` and ``delvto``. The same read on bound cards took
       80.2 core-seconds and 193 MB against 138.1 and 448 MB, run side by
       side, with every figure within 0.024 ps of the wrappers'. The macro
       model that signoff simulates keeps the kit's device names.
     - ``reports/bound_read.txt`` (run ``bound-read-session6``),
       ``tests/test_binding.py`` (drain current of every distinct device
       within a relative 1e-6 at four bias points at -40 C and 125 C, the
       bit cell's read, the sense amplifier's output inverter and a
       flip-flop within 0.5 % or 0.2 ps)
   * - F13
     - The decks held no wire, so the far and near cells differed only by
       leakage. With the array model's pi sections on the kept word and bit
       lines, the far cell's access at TT 1.8 V 25 C grew by 43 % (3.606 ns
       against 2.517 ns without wire).
     - high
     - Per-cell R and C of the six lines come from a Magic extraction of the
       bit-cell array (``reports/array_model.txt``). The read and write decks
       carry sections of 8 cells on the kept word and bit lines and on the
       replica column's bit lines, whose timing sets the sense enable and the
       end of the precharge. Sections of 8 cells moved the access by 0.029 % against
       one section a cell; the macro model carries sections of 64 cells
       (0.198 %) to stay under 8,000 devices. The clocks and tables of TT
       1.8 V 25 C and 100 C were taken again on these decks; the -40 C scans
       and the span's map were not. The wire's coupling to the opposite
       bit line is grounded and its resistance has no temperature
       coefficient.
     - ``reports/ladder_read.txt`` (run ``ladder-read-session6``),
       ``tests/test_ladder.py``, ``tests/test_array_model.py``, pending
       ``review:array_wire``, ``review:precharge``
   * - F14
     - With the wire, the first read's bit line of port 1 needs 5.38 ns to
       run down to 10 % of the supply at TT 1.8 V 25 C (port 0's 3.91 ns),
       so the 5 ns long low phase of the hardest legal start stopped the
       corner's clock rounds.
     - medium
     - The long low phase is 8 ns; the read and write decks check the
       run-down.
     - ``tests/test_hardest_start.py``, ``reports/run_down.txt`` (run
       ``TT_1p8V_25C-rundown-20261221``)
   * - F15
     - ngspice finds no operating point of the full netlist with its 6,792
       wire sections unaided, and a start with ``uic`` from 0 V leaves the
       periphery unsettled.
     - medium
     - The operating point of the macro without the wire sections gives
       every node's voltage; the deck with the sections then finds its own
       operating point with ``.nodeset`` on those voltages, on every
       section node at its line's level and on every cell at its stated
       level, and the transient starts from it. A start forced with ``.ic``
       and ``uic`` stays as ``--start uic`` for comparison. Each run writes
       its progress, and an unfinished one is reported at its last
       simulated time and cost.
     - ``tests/test_reference.py``, ``tests/test_full_measure.py``,
       ``tests/test_run.py``, ``reports/full_netlist.txt``
   * - F16
     - Before the latch fires, dout drifts up and can pass a level and dip
       back below it when the latch fires, so a first passage is not the
       edge. At the 90 % level the rise transition at TT 1.8 V 25 C was
       1277.9 ps to the last passage against 1048.3 ps to the first (run
       ``review-session4``), and with the wire the same drift can pass the
       50 % level, where a first passage would be taken for the access.
     - high
     - The access, the rise transition and Time3 are taken at dout's last
       passage of each level before the next rising clock edge, in the read
       decks and in the macro model's read bench; a rise that comes only
       after that edge is a function failure.
     - ``tests/test_measure.py``, ``tests/test_characterise.py``
       (``test_dout_drift_past_half_the_supply_is_not_the_access``)
   * - F17
     - A bench whose section nodes start at 0 V begins its reads on
       discharged lines, and one whose replica columns carry no wire times
       the sense enable without it. With the section nodes at their lines'
       levels and the replica columns' wire, the read bench of the macro
       model and the read decks agree on the access within 4.5 % (port 0)
       and 4.9 % (port 1) at TT 1.8 V 100 C, but the rise transitions lie
       39.8 % and 54.6 % apart and the reset arcs 18.3 to 88.2 %.
     - high
     - The bench starts every section node at its line's level. The rise
       tables join the reset tables outside the written Liberty
       (``leave_out_rise`` in ``corners.toml``), because an access written
       without its transition would give a timer no output slew, so the
       written corner holds no ``dout`` table. They stand listed with their
       errors; the full netlist is to tell which model is right.
     - ``reports/read_bench_TT_1p8V_100C.txt`` (run ``bench-session6``),
       pending ``arc:TT_1p8V_100C/dout0/rise``,
       ``arc:TT_1p8V_100C/dout1/rise``, ``plan:reference``
   * - F18
     - Of six integration settings tried for the full netlist on the read
       deck at TT 1.8 V 100 C, on the reference clock, only gear at ngspice's
       default tolerances with a 10 ps step limit keeps every figure within
       a tenth of the arc bound of the read deck's own settings at a 1.25 ps
       limit. A 20 ps limit moved the access 23.5 ps against 15.9 ps, and
       gear at ``reltol`` 1e-4 with 20 to 100 ps limits and trap at
       ``reltol`` 1e-4 with 50 ps moved the rise transition 4.1 to 16.9 ps
       against 4.1 ps.
     - medium
     - The full runs integrate with gear at the default tolerances and a
       10 ps step limit (3,571 time points on the read deck against 1,093 to
       2,109 for the settings that break the rule).
     - ``reports/full_settings.txt`` (run ``full-settings-20261221``),
       ``tests/test_full_settings.py``
   * - F19
     - At TT 1.8 V 25 C the rise transition of port 0's far cell jumps from
       0.072 ns at 2.5 fF to 0.748 ns at 3.5 fF (slew 0.005 ns), while the
       access moves 5 ps, because the last 10 % passage of ``dout`` moves
       from just after the sense enable's rise to the drift before it. A
       timer interpolating between the grid's 1.72 and 6.89 fF gets neither.
     - medium
     - None yet. The corner is left out for its kit median; grid points at
       the jump, or the table left out with its error between them, are to
       come.
     - ``reports/rise_regime_TT_1p8V_25C.txt`` (run
       ``TT_1p8V_25C-rise-20261221``), ``tests/test_rise_regime.py``,
       pending ``review:rise_regime``
   * - F20
     - Under signoff the read bench is handed a file that only includes the
       macro model, and the bench looked for the wire sections in that file
       alone, so every section node still started at 0 V in CI and F17's
       figures were taken from discharged lines. With every section at its
       line's level, on the same 5 ns clock, the bench gives port 0 an
       access of 3.0706 ns and a rise transition of 0.8404 ns and port 1
       3.2239 ns and 0.5756 ns, against the read decks' 3.1778, 0.8152,
       3.3010 and 0.9010 ns. Port 0's rise transition now agrees within
       3.0 %, port 1's still lies 56.5 % apart, and the resets (1.4834 and
       1.4359 ns) did not move.
     - high
     - The bench follows ``.include`` lines to the wire sections, as it
       already did for the macro's ports, and fails on a netlist with no
       section.
     - ``tests/test_signoff_bench.py``
       (``test_section_nodes_follow_an_include``),
       ``reports/bench_reference_TT_1p8V_100C.txt`` (run
       ``TT_1p8V_100C-benchref-20261221``)
   * - F21
     - On the column slices the table's start is no longer the hardest legal
       start. At TT 1.8 V 100 C on the committed 4.9 ns clock the read of
       port 0's far cell at the grid's largest slew and load is 0.520 ps
       slower after a long high phase (9.8 ns) than after the table's start,
       where the decks with static stubs read about 8 ps faster after it
       (3.658 against 3.666 ns, run ``TT_1p8V_100C-clockcheck-20261221``).
     - low
     - None yet. CI's clock check still measures it and fails unless the
       pending list names it, and every ``dout`` table of the corner is left
       out. Taking each table entry after the slower of the two starts, or
       a start that is hardest on the slices, is to come.
     - ``reports/long_high_TT_1p8V_100C.txt`` (run
       ``TT_1p8V_100C-longhigh-20261221``), ``tests/test_clock_check.py``,
       ``tests/test_listing.py``, pending ``start:TT_1p8V_100C``
   * - F22
     - The read decks and the full netlist did not start from the same
       history. The read decks held every stated level in their operating
       point, the lines at 1.8 V; the full netlist's operating point leaves
       each line at its leakage balance (1.57 V on port 0's far column at
       TT 1.8 V 100 C), as after a long spell deselected. With the lower
       lines the far bit's latch follows the far column during the
       precharge before the read of 1, and the read is faster: against the
       full netlist the read deck gave port 0's and port 1's far cells an
       access 5.4 and 6.0 % longer and a rise transition 28 and 43 %
       longer, while on the full netlist's start it agrees within 0.05 and
       0.13 % on the access. With one read before the first cycle, as in a
       run of reads, the deck's access lies within 0.6 % of the held
       start's and its rise transition within 1.2 %.
     - high
     - The read deck has two starts: ``idle``, the full netlist's, which
       every deck compared with a full run takes, and ``held``, which the
       tables and the clock keep because a run of reads is as slow. Full
       runs with a read before the first cycle (``--pre-read``, run
       ``TT_1p8V_100C-preread-20261221``) were started to check the tables'
       history and had not finished when this was written; the rise tables
       of both ports stay out until they do. The resets differ by at most
       1.0 % between the histories, and port 1's is written.
     - ``reports/full_netlist.txt`` (run
       ``TT_1p8V_100C-fullnodeset-20261221``),
       ``reports/start_history_TT_1p8V_100C.txt`` (run
       ``TT_1p8V_100C-starts-20261221``), ``tests/test_read_deck.py``,
       ``tests/test_start_history.py``, pending ``plan:reference``,
       ``arc:TT_1p8V_100C/dout0/rise``, ``arc:TT_1p8V_100C/dout1/rise``
   * - F23
     - The full netlist's settings (gear at the default tolerances, 10 ps)
       do not hold the architecture's rule at port 0's rise transition at
       TT 1.8 V 100 C: after its first passage of 90 % ``dout`` dips back
       below that level before the latch fires, and a 10 ps gear step
       passes over the dip. On the full netlist's start the reduced deck
       gives 0.5695 ns with those settings, as the full netlist does
       (0.5704 ns), and 0.8376 ns with gear at 2.5 ps, 0.8372 ns on its own
       settings and 0.8375 ns on them at 1.25 ps.
     - medium
     - Not fixed: a full run at a 2.5 ps step would cost about four times a
       run. Port 0's rise transition is not compared with the full netlist
       where the reduced deck shows such a dip, and its table stays out
       (F22 keeps it out as well).
     - ``reports/start_history_TT_1p8V_100C.txt`` (run
       ``TT_1p8V_100C-starts-20261221``), pending
       ``arc:TT_1p8V_100C/dout0/rise``
   * - F24
     - ``dout1``'s reset depends on the other bits' data; on the four-row
       netlist no deck meets the earliest history.
     - medium
     - Left out; reset decks, the other bits switching 0 to 1, kept.
     - ``reports/read_run_four_rows_TT_1p8V_100C.txt``, pending
       ``arc:TT_1p8V_100C/dout1/reset``
