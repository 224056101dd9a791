# ixcor

ixcor characterises the sky130A SRAM macro `sky130_sram_1kbyte_1rw1r_32x256_8` (256 words of 32 bits, one read-write and one read port) at supply and temperature corners that its shipped Liberty, TT 1.8 V 25 C only, does not cover. Every figure in its Liberty comes from its own ngspice runs on decks cut from the kit's netlist of the macro, read by OpenSTA and Yosys.

## Design

The kit netlist is flattened into 143,910 devices. A read deck keeps in full the path of one read through one port, here port 0: the clock buffers and control logic with the replica column's active cells and the delay chain, the address registers, the predecoders, the accessed row's decoder and word-line driver, the two bit cells of one data bit on the accessed row (one holding 1, its partner on the other column-mux input holding 0), the dummy cells of their columns, their precharge and column mux and the sense amplifier. Every other device on a net of that path is a stub whose other terminals are tied to the net's static level, and identical stubs are merged. A stub that could conduct from the path into a node without a stated level is refused. A port 0 deck holds 674 devices and 58 merged stubs, a port 1 deck 638 and 57; port 1's deck is the mirror, with port 0 idle.

Each deck reads the 0, the 1 and the 0 again through one port, the other port idle, with a clock ramp whose 10 to 90 percent time is the table's slew, into a capacitor equal to the table's load. The clock edge of each `dout` transition, the access, the reset and the transitions are taken from the binary raw file with the shipped header's thresholds, after a check that every read returned the right data and that both cells kept it. The far and near cells of each port are found from the placement of its decoder and data block in the macro's layout (port 0: row 127 column 63 and row 0 column 0; port 1 the mirror). The bus value of each table is the slowest bit for the rise (it feeds setup checks downstream) and the fastest for the reset fall (it feeds hold checks). Input capacitance is the charge drawn over an edge divided by the swing.

The write deck of port 0 (`decks/write.sp`) is the read deck's reduction with the write path of the far cell's data bit in full: its data register, the write-mask register and AND gate of its byte and its write driver, 740 devices and 58 stubs. It reads the far cell while it holds 0, writes 1 over it and then 0, and checks that the cell flips both ways while the partner and the replica cell on the row keep their data.

### Cycle timing

The clock of every deck is measured per corner from four times of the far cells, at the grid's largest slew and load.

| time | deck | from | to |
| --- | --- | --- | --- |
| Time1 | write, port 0 | `clk0` falling through 90 % of the supply | storage node rising through 90 % |
| Time2 | write, port 0 | `clk0` falling through 90 % | storage node falling through 10 % |
| Time3 | read, each port | clock falling through 90 % | `dout` rising through 90 % in the read of 1 |
| Time4 | read, each port | shortest clock high phase after which the read of the opposite level through the same sense amplifier gives the right data | |

Time4 comes from a scan of high phases of 1, 2, 4 and so on to 256 ns, each between low phases of 64 ns, with a 0.05 ns step limit (gear), and every phase next to a change of verdict is run again at a quarter of that limit, which must give the same verdict. A bisection between the longest failing and the shortest passing phase then gives Time4 to 1 % or within 12 trials. A read that fails at 256 ns, or that passes and then fails at a longer phase, makes the corner void. With `FMAX_MARGIN` = 0.2,

    minimum_period = 2 * (1 + FMAX_MARGIN) * max(Time1, Time2, Time3, Time4)
    min_pulse_width = minimum_period / 2 (high and low)

and the reports also give the figure from Time1 to Time3 alone, as the thesis defines it, and name the time that limits. Time1 to Time3 are taken with the hardest legal start: a long low phase (5 ns, or the low phase if longer) in which a bit line of the first read must run down to 10 % of the supply (at 1.8 V it does so within 1.5 ns of the clock edge), a high phase and then the measured low phase of the clock under test. They are taken again at the phase that the rule gives until the rule gives that phase back. A functional run at that period with 50 % duty, reads of both levels on both ports and writes of both levels, must then give the right data.

`ixcor corner` measures the clock, writes it into `corners.toml` (high and low phase, each `min_pulse_width` rounded up to 0.1 ns, the longer Time4 and its port, and the run) and its report into `reports/clock_CORNER.txt`, then takes the tables on that clock with the hardest legal start. Every deck of the corner and the macro model's read bench use the committed clock. The Liberty carries `min_pulse_width` and `minimum_period` on `clk0` and `clk1` as scalar groups, as the shipped cell does. OpenSTA 3.1.0 reads them without a warning, but it applies them only to a cell that has a setup or hold arc on that clock, which the written cell does not have yet.

Each read deck integrates with the trapezoidal method (`reltol` 5e-5, `chgtol` 1e-16) and a 5 ps maximum step, at which a run with a four times smaller step moves no crossing by more than 0.2 ps (0.121 ps at most on the earlier clock plan, `reports/step_rule.txt`, run `step-rule-session4`; 0.120 ps at most, Time3 0.017 ps, on the committed clock, `reports/read_step.txt`, run `read-step-session5`). These comparisons run outside CI, which cannot hold the quarter-step decks within its 60 minutes.

A read that returns wrong data voids its corner, and its reads are listed in `reports/function_CORNER.txt`. A deck that ngspice cannot run, or whose raw file cannot be measured, stops `ixcor corner`, `span`, `offgrid` and `check` with the deck's run folder and never voids a corner.

| stage | module |
| --- | --- |
| netlist reader, flattening, reduction | `ixcor/netlist.py` |
| far and near cells from the layout | `ixcor/layout.py` |
| read deck, stimulus (`decks/read.sp`) | `ixcor/decks.py` |
| write deck (`decks/write.sp`), Time1 and Time2 | `ixcor/write.py` |
| cycle timing: Time3, Time4 scan and bisection, the rule, the clock check | `ixcor/cycle.py` |
| committed clock in `corners.toml` | `ixcor/clock.py` |
| ngspice runs, workers limited by cores and free memory | `ixcor/run.py` |
| raw reader, crossings, interpolation | `ixcor/raw.py`, `ixcor/measure.py` |
| shipped header (thresholds, units, grids) | `ixcor/header.py` |
| corner characterisation, worst bit | `ixcor/characterise.py` |
| pin capacitance (`decks/pin.sp`) | `ixcor/pins.py` |
| Liberty writer | `ixcor/liberty.py` |
| kit median | `ixcor/median.py` |
| Liberty between grid points | `ixcor/offgrid.py` |
| pass and fail map and cycle time over supply and temperature | `ixcor/span.py` |
| Verilog model for signoff | `ixcor/verilog.py` |
| read bench of the macro model for signoff | `ixcor/signoff_bench.py` |
| corner listing check | `ixcor/listing.py` |
| macro model for signoff | `ixcor/macro.py` |
| benchmark | `ixcor/bench.py` |

The clock edges of `dout0` and `dout1` are described in `doc/dout_edges.rst`, the review findings in `doc/design_review.rst` and the runs behind the second pass over the architecture in `doc/review_cases.txt`.

## Set-up

On a fresh machine of the project's kind (ngspice, OpenSTA, Yosys and `signoff` on the path, the sky130A kit in `$PDK_ROOT`), from the repository's root. The main job, on TT 1.8 V 100 C:

    python3 -m pip install -e . && ixcor corner TT_1p8V_100C

It measures the corner's clock, commits it to `corners.toml`, takes the tables on it and writes the Liberty; its last line gives the outcome and, for a written corner, the Liberty's path. `ixcor corner TT_1p8V_100C --committed-clock` takes the committed clock instead, as CI does. No corner at -40 C is written yet, because the lowest supply that reads there, 1.5 V, has a Time4 of 178 ns, so its decks run phases of at least 213.6 ns and simulate 1.28 us each at the 5 ps step, and its clock rounds and tables did not finish in this session.

The tests:

    python3 -m pip install -e ".[test]" && python3 -m pytest -q

## Corners

| corner | clock (high and low phase) and what limits it | outcome | run |
| --- | --- | --- | --- |
| TT 1.8 V 100 C | 3.4 ns; Time3 of port 1, 2.766 ns, gives `minimum_period` 6.638 ns (`reports/clock_TT_1p8V_100C.txt`) | written, `libs/sky130_sram_1kbyte_1rw1r_32x256_8_TT_1p8V_100C.lib`, with the access arcs of `dout0` and `dout1` and the clocks' `min_pulse_width` and `minimum_period`, within 1.51 % of fresh read decks between grid points (`reports/offgrid_TT_1p8V_100C.txt`, run `TT_1p8V_100C-offgrid-session5b`); the reset arcs are left out while they miss the read bench of the macro model (`reports/read_bench_TT_1p8V_100C.txt`, run `bench-session5b`) | `TT_1p8V_100C-session5` (clock), `TT_1p8V_100C-session5b` (tables) |
| TT 1.8 V 25 C | 3.8 ns; Time3 of port 1, 3.104 ns (`reports/clock_TT_1p8V_25C.txt`) | left out: kit median 3947.7 % against the shipped tables (`reports/kit_median_TT_1p8V_25C.txt`) | `TT_1p8V_25C-session5` |
| TT 1.5 V -40 C | not committed: the scan fails from 1 to 128 ns and passes at 256 ns on both ports, and Time4 is 178 ns (port 0) and 141 ns (port 1), so the phase is at least 213.6 ns | not characterised, the clock's rounds did not finish (listed as `corner:TT_1p5V_n40C/present`) | `TT_1p5V_n40C-session5` |
| TT 1.2 V -40 C | none: the read fails at every high phase from 1 to 256 ns on both ports (`reports/clock_TT_1p2V_n40C.txt`) | void | `TT_1p2V_n40C-session5` |

A corner is written only when its clock holds (a Time4 scan that passes from some phase on, and a functional run at the committed period), every read of the grid passes its function check and, at the shipped corner, the kit median is within the specification's bound. A corner that is left out keeps its `[[corner]]` in `signoff/ixcor.toml` without `lib` and stands in `signoff/pending` as `corner:CORNER/present`, and a table left out of a written corner stands there as `arc:CORNER/PIN/reset`, each with its measured error. `ixcor check` fails when the corners and tables that a run leaves out differ from those that `signoff/ixcor.toml`, `corners.toml` and the pending list leave out. A corner whose `sample` is `"none"` in `corners.toml` is characterised outside CI only, and `ixcor check` takes its committed Liberty as its outcome.

The clocks of TT 1.8 V 100 C and 25 C, and the tables of TT 1.8 V 25 C behind its kit median, were taken with a long first low phase of 10 ns. To fit CI the long low phase was then cut to 5 ns and the tables of TT 1.8 V 100 C were taken again (run `TT_1p8V_100C-session5b`). At 1.8 V the bit line runs down within 1.5 ns either way, CI's clock check takes Time3 afresh from reads with 5 ns against the committed phase, and CI recomputes the miss of TT 1.8 V 25 C at four grid points with 5 ns. The write deck's Time1 and Time2 move by 0.038 ps at most with a four times smaller step (`reports/write_step.txt`, run `write-step-session5`).

### Span

`ixcor span` scans the read of port 0's far cell at the largest slew and load over supplies of 1.2 to 1.8 V and -40, 25 and 125 C, at high phases of 1 to 256 ns between low phases of 64 ns, runs every phase next to a change of verdict again at a quarter of the 0.05 ns step limit, and scans port 1 at each temperature's lowest supply (`reports/span_TT.txt`, run `span-session5`, 244 runs, 22,009 core-seconds). The lowest supply at which every longer phase passes, and the phases that pass there:

| temperature | -40 C | 25 C | 125 C |
| --- | --- | --- | --- |
| lowest supply | 1.5 V | 1.2 V | 1.2 V |
| shortest passing high phase there (port 0 and port 1) | 256 ns | 128 ns | 2 ns |

At -40 C the read fails at every phase up to 256 ns at 1.2 to 1.4 V, so these supplies have no clock. The quarter step moved one verdict (1.8 V -40 C, 2 ns: a pass at 0.05 ns and a fail at 0.0125 ns), so the map does not hold at its step limit for short phases and the run measured no cycle time; the worst cycle time, the constant clock and the interior check stay open (`plan:span`, `review:scan_step`). No deck of the map, the scans or the clock rounds of this session reported "Timestep too small".

## Sign-off

The project needs the `signoff` command, run from the root as `signoff run signoff/ixcor.toml`. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands in `signoff/pending`. `signoff/ixcor.limits.toml` is the specification's part of the configuration and is kept equal to the locked copy.

signoff reads the written Liberty with OpenSTA and Yosys and checks its pins and conditions against the Verilog model, which `python3 -m ixcor.verilog` writes from the kit's model (the kit's file declares its memory after using it, which iverilog rejects) with specify delays from the Liberty. signoff's own logic run of the macro model (`python3 -m ixcor.macro`, 6,958 devices with every column's data path and rows 0 and 127 in full) passes all 64 items at TT 1.8 V 100 C, but it takes 4,381 s, and its arcs run then ends in an error after 6,379 s because no input sequence of the vectors shows it a delay (`reports/signoff_logic_TT_1p8V_100C.txt`, run `signoff-logic-session4`). Neither fits CI's 60 minutes, so a read bench of the same netlist stands in (`ixcor/signoff_bench.py`): both ports read 0, 1 and 0 on every bit, and the far bits' access and transitions are compared with the Liberty within the specification's arc error. The bench keeps a 10 ps step to fit CI. The corner's Liberty is also rebuilt by CI and compared with the committed file, and compared with fresh read decks between its grid points (`ixcor offgrid`).

CI does not repeat the clock scan. `ixcor clock TT_1p8V_100C` runs the read at the committed Time4 plus and minus 1 % (it must pass above and fail below), takes Time1 to Time3 afresh at the committed clock, runs the functional run at the committed period, and reads one table entry again after a long high phase, which must not be slower than the table's start. It fails when a fresh `(1 + FMAX_MARGIN) * max(Time1, Time2, Time3, Time4)` exceeds the committed phase. The `min_pulse_width` definition is declared to signoff under `[models] differs`.

Port 1 must take its deselect at a rising edge of `clk1` before port 0 writes a row that port 1 read last. A port 1 read left open with `clk1` held low keeps its word line up, and in the macro model port 0's writes to that row then did not flip its cells (`reports/signoff_logic_TT_1p8V_100C.txt`). The kit's Verilog model does not show this, and the vectors in `signoff/ixcor.toml` raise `clk1` with the first write of each round.

## Benchmark

`ixcor bench` prints, from the results of characterised corners and their clock measurements, the deck sizes, run counts, core-seconds and peak memory. From the runs named in the corner table (`reports/benchmark.txt`), on a machine that ran up to 20 ngspice runs on 8 cores, so the core-seconds are high:

| corner | deck devices (full + stubs) | read runs | core-seconds a read (mean, largest) | corner core-seconds | peak MB |
| --- | --- | --- | --- | --- | --- |
| TT_1p8V_100C | port 0: 674 + 58, port 1: 638 + 57 | 36 | 102, 124 | 3692 | 448 |
| TT_1p8V_25C | port 0: 674 + 58, port 1: 638 + 57 | 36 | 120, 135 | 4343 | 448 |

| corner | clock | runs | core-seconds | of which the Time4 scan and bisection |
| --- | --- | --- | --- | --- |
| TT_1p8V_100C | measurement | 52 | 3014 | 34 runs, 1497 |
| TT_1p8V_25C | measurement | 49 | 2957 | 34 runs, 1540 |
| TT_1p2V_n40C | measurement (void scan) | 18 | 1374 | 18 runs, 1374 |
| TT_1p8V_100C | check of the committed clock | 9 | 940 | none |

Corner core-seconds include the two pin-capacitance runs. The clock measurements at 1.8 V spent three rounds on phases of 0.6 to 2.4 ns, doubled from Time4 alone, before the rule settled; the rounds now start at 10 ns or the phase that Time4 asks for. CI's clock check takes Time3 from the sample's own reads, so it runs 7 decks. The step rule costs 84.4 core-seconds a read at TT 1.8 V 25 C against 30.4 with the earlier setting, over the architecture's budget of 60 (`reports/step_rule.txt`, listed as `plan:step_rule`). The read bench of the macro model took 505 core-seconds and 2,771 MB on one core (`reports/read_bench_TT_1p8V_100C.txt`, run `bench-session5b`).

The CI sample (`corners.toml`) is the far cell of port 0 of TT 1.8 V 25 C on the whole grid, both ports of TT 1.8 V 100 C on the whole grid and the read of port 0 of TT 1.2 V -40 C at the longest high phase, with the clock check of TT 1.8 V 100 C and the four runs of `ixcor offgrid`. In a rehearsal of `.ci/run` pinned to 2 cores, the tests took 434 s (rehearsal `ci-session5`); the whole run's time on 2 cores is given with each landing.
