# ixcor

ixcor characterises the sky130A SRAM macro `sky130_sram_1kbyte_1rw1r_32x256_8` (256 words of 32 bits, one read-write and one read port) at supply and temperature corners that its shipped Liberty, TT 1.8 V 25 C only, does not cover. Every figure in its Liberty comes from its own ngspice runs on decks cut from the kit's netlist of the macro, read by OpenSTA and Yosys.

## Design

The kit netlist is flattened into 143,910 devices. A read deck keeps in full the path of one read through one port, here port 0: the clock buffers and control logic with the replica column's active cells and the delay chain, the address registers, the predecoders, the accessed row's decoder and word-line driver, the two bit cells of one data bit on the accessed row (one holding 1, its partner on the other column-mux input holding 0), the dummy cells of their columns, their precharge and column mux and the sense amplifier. Every other device on a net of that path is a stub whose other terminals are tied to the net's static level, and identical stubs are merged. A stub that could conduct from the path into a node without a stated level is refused. Port 1's deck is the mirror, with port 0 idle.

A read opens every cell of the accessed row, so every column discharges one of its bit lines and the precharge restores it, and these lines couple through the column mux into the select lines and through the precharge into its enable. The other 31 data bits of the row are therefore kept switching as column slices: the data bit's two cells on the row, their bit lines on their wire sections with the other rows' access devices as stubs, the dummy cells, the precharge and column mux of both columns and the sense amplifier, with the write driver's output devices as stubs. Slices that reach the same select lines and enables, hold the same data on the row (after a swap of `bl` and `br`, under which only the cell's drain-only devices and the sense amplifier's output inverter change sides, and these then stay apart) and lie in the same band of the word line form one class. A class is its first slice with `m` equal to the class size on every device, R divided and C multiplied by the class size on its bit lines, and its cells on the word-line section nearest the class's centroid, which keeps the far cell's word-line delay. The cells keep the data that the reduction states, 1 in every column but the two read ones, and the other port's lines stay tied. One band is used: at TT 1.8 V 100 C every figure of both ports' far cells lies within 0.18 ps of the same deck with each of the 62 columns in full, and within 0.06 ps with 8 bands (`reports/column_slices.txt`, run `TT_1p8V_100C-slices-20261221`).

Against the macro model's read bench at that point the slices bring the far cells' reset from 20.5 and 18.1 % to 4.1 and 0.6 % of the bench, and its transition from 51.5 and 84.9 % to 10.3 and 3.5 %, while the access moves from 3.5 and 2.4 % to 4.9 and 3.7 % and the rise transition from -3.5 and 55.2 % to -13.2 and 41.2 % (ports 0 and 1). The select line of the far column stands at 1.675 and 1.825 V 1 and 2 ns after the rising edge before the read of 1, above the supply as in the bench (1.659 and 1.819 V), but the far bit's latch does not follow the far column in that high phase as it does in the bench (`dint` 1.205 V and `dint_bar` 1.417 V 2 ns after the edge, against 1.371 and 1.221 V). The full netlist later showed that the latch follows the history before the first read, not the other columns: on the full netlist's start the decks' latch follows the far column as the full netlist's does (see Full netlist). Run `bench-session6` ran the bench as signoff hands it a file that only includes the macro model, and the bench then found no wire section and started every section node at 0 V. With every section at its line's level the bench gives the far bits an access of 3.071 and 3.224 ns and rise transitions of 0.840 and 0.576 ns (ports 0 and 1), against 3.041, 3.147, 0.583 and 0.583 ns, while its resets agree within 3.4 ps (`reports/bench_reference_TT_1p8V_100C.txt`, run `TT_1p8V_100C-benchref-20261221`). The bench now follows the include.

Every transistor of a deck is a plain MOSFET on a top-level model card. Each distinct device of the macro (5 kinds in 21 sizes) is bound once per process section: the card of the bin that its W and L select in the kit's own library, read at run time from `$PDK_ROOT`, with every expression of the kit's wrapper evaluated, and the instance parameters that the wrapper sets (`nrd` and `nrs` of 0.14/W, `delvto`) on each instance line. The kit's `scale` option comes with the cards. The binding is checked against the wrappers in every test run: the drain current of each of the 47 device variants of the macro (kind, size and multiplier) at (Vgs, Vds) of (1.8, 1.8), (0.9, 1.8), (1.8, 0.1) and (0.6, 0.6) V at -40 C and 125 C must agree within a relative 1e-6 (the largest difference is 3.1e-10), and the bit cell's read, the sense amplifier's output inverter and a flip-flop within 0.5 % or 0.2 ps. The netlist that signoff simulates keeps the kit's device names.

Word and bit lines carry the array model's wire: per cell, R and C of `wl0 wl1 bl0 br0 bl1 br1` from a Magic extraction of the bit-cell array (`python3 -m ixcor.array_model`, `reports/array_model.txt`, which names the layout's hash and is refused once the kit's layout changes). The read and write decks put one pi section (C/2, R, C/2) on every 8 cells of each kept word and bit line, the replica column's bit lines among them, with the periphery at the line's own end and each section's cells at its far end, so the far cell sees the whole line. The replica column carries the same wire as the array, because its bit line times the sense enable and the end of the precharge. Even so the precharge ends before the bit lines are restored: at TT 1.8 V 100 C the bit lines of port 0's two read columns stand at 1.469 to 1.588 V 2 ns after the rising edge and still at only 1.647 to 1.687 V at the end of the 5 ns high phase (`reports/precharge.txt`, run `precharge-session6`, listed as `review:precharge`). A port 0 read deck holds 773 devices in full, 208 merged stubs and 369 wire elements (674, 171 and 229 with the other columns as static stubs). With one section a cell the far cell's access at TT 1.8 V 25 C moved by 0.029 % against these sections, and without any wire it was 30.2 % shorter (`reports/ladder_read.txt`, run `ladder-read-session6`).

Each deck reads the 0, the 1 and the 0 again through one port, the other port idle, with a clock ramp whose 10 to 90 percent time is the table's slew, into a capacitor equal to the table's load. The clock edge of each `dout` transition, the access, the reset and the transitions are taken from the binary raw file with the shipped header's thresholds, after a check that every read returned the right data and that both cells kept it. Before the sense amplifier latches, `dout` drifts up and can pass a level and dip back, so the access, the rise transition and Time3 are taken at the last passage of each level before the next rising edge. The far and near cells of each port are found from the placement of its decoder and data block in the macro's layout (port 0: row 127 column 63 and row 0 column 0; port 1 the mirror). The bus value of each table is the slowest bit for the rise (it feeds setup checks downstream) and the fastest for the reset fall (it feeds hold checks). The reset after a read of 1 depends on the data of the other bits, because the select line of the partner column drives the column mux of every data bit (see `doc/dout_edges.rst`), and on the deck's first low phase. A written reset therefore comes from reset decks: the read decks with the other bits' cells on the accessed row holding 0 on the read cell's mux input and 1 on its partner's, so that the other bits switch from 0 to 1 where the read's bit resets, the history that gives the earliest reset of those run below. They are checked against the four-row netlist (`tests/cases/read_run.py`): the macro's netlist with the periphery and every column in full, rows 0, 1, 126 and 127 live and the others frozen as their access devices storing 0, and the read decks' wire. In a run of seven reads on port 1 at TT 1.8 V 100 C on the committed clock, alternating between the two mux inputs of row 0, with every `dout1` bit at the load and a clock slew of 0.005 ns, the fastest bit's `fall_transition` after the third read of address 0 is 0.4973 ns at 27.56 fF and 0.3240 ns at 15 fF, between grid points, with the other bits switching from 0 to 1, 0.5631 and 0.3576 ns with every bit switching from 1 to 0, and 0.6609 and 0.4127 ns with the other bits reading 0 again. There the reset decks give 0.4370 and 0.2911 ns, 12.1 and 10.1 % short of the earliest history, and the read decks, whose other bits read 1 again, 0.5574 and 0.3562 ns: within 1.0 % of every bit switching from the run's second reset on, though 6.6 and 4.9 % short of its first, one cycle after the start, 12.1 and 9.9 % long against the earliest history and 15.7 and 13.7 % short of the other bits reading 0 again. The `cell_fall` of both lies within 2.8 % of the earliest history (`reports/read_run_four_rows_TT_1p8V_100C.txt`, run `TT_1p8V_100C-fourrows-20261222`). The tables' long first low phase shortens the decks' reset: after a first low phase as long as the clock's, the reset decks give 0.4649 and 0.3059 ns, still 6.5 and 5.6 % short, and 10.9 % short at 27.56 fF of the run's first reset, which follows the same reads as the decks. No deck meets the specification's arc error on the earliest history, so `dout1`'s reset is left out at TT 1.8 V 100 C (`arc:TT_1p8V_100C/dout1/reset`). On port 1 of the macro model (rows 0 and 127 live, 64-cell sections), in a run of nine reads with every bit switching, the read decks lay within 0.6 % of the fastest bit's `cell_fall` and 1.2 % of its `fall_transition` from the second read of 1 on, and up to 7.0 % below the first one's `fall_transition`; with half or all of the other bits reading 1 again their `fall_transition` lay 3.6 to 6.4 % and 11.6 % below that of the bits that switch, and the bits that read 1 again reset 26 to 28 % later (`reports/read_run_TT_1p8V_100C.txt`, run `TT_1p8V_100C-readrun-20261222`). Input capacitance is the charge drawn over an edge divided by the swing.

The write deck of port 0 (`decks/write.sp`) is the read deck's reduction with the write path of every data bit in full, because a write with every mask bit set drives one bit line of each selected column: every write-mask register and AND gate, and each data bit's register and write driver, merged with its slice. A write driver is not symmetric in `bl` and `br`, so the write deck merges only slices of equal data, and since each byte has its own driver enable its classes are the four bytes: 1,372 devices, 392 stubs and 789 wire elements. It reads the far cell while it holds 0, then every data bit writes 1 and then 0. It checks that the far cell flips both ways, that each class's cell on the far cell's select line holds its 1 and takes the 0, and that the partner, the replica cell on the row and each class's other cell keep their data. Against the macro model writing all 32 bits of the address, Time1 and Time2 agree within 0.26 % at TT 1.8 V 100 C on a 5 ns clock (`reports/bench_write_TT_1p8V_100C.txt`, run `TT_1p8V_100C-benchwrite-20261221`, `tests/cases/bench_write.py`).

### Cycle timing

The clock of every deck is measured per corner from four times of the far cells, at the grid's largest slew and load.

| time | deck | from | to |
| --- | --- | --- | --- |
| Time1 | write, port 0 | `clk0` falling through 90 % of the supply | storage node rising through 90 % |
| Time2 | write, port 0 | `clk0` falling through 90 % | storage node falling through 10 % |
| Time3 | read, each port | clock falling through 90 % | `dout` rising through 90 % for the last time before the next rising edge, in the read of 1 |
| Time4 | read, each port | shortest clock high phase after which the read of the opposite level through the same sense amplifier gives the right data | |

Time4 comes from a scan of high phases of 1, 2, 4 and so on to 256 ns, each between low phases of 64 ns, with a 0.05 ns step limit (gear), and every phase next to a change of verdict is run again at a quarter of that limit, which must give the same verdict. A bisection between the longest failing and the shortest passing phase then gives Time4 to 1 % or within 12 trials. A read that fails at 256 ns, or that passes and then fails at a longer phase, makes the corner void. With `FMAX_MARGIN` = 0.2,

    minimum_period = 2 * (1 + FMAX_MARGIN) * max(Time1, Time2, Time3, Time4)
    min_pulse_width = minimum_period / 2 (high and low)

and the reports also give the figure from Time1 to Time3 alone, as the thesis defines it, and name the time that limits. Time1 to Time3 are taken with the hardest legal start: a long low phase (8 ns, or the low phase if longer) in which a bit line of the first read must run down to 10 % of the supply (at TT 1.8 V 25 C port 1's takes 5.38 ns with the wire, `reports/run_down.txt`, run `TT_1p8V_25C-rundown-20261221`), a high phase and then the measured low phase of the clock under test. They are taken again at the phase that the rule gives until the rule gives that phase back. A functional run at that period with 50 % duty, reads of both levels on both ports and writes of both levels, must then give the right data.

`ixcor corner` measures the clock, writes it into `corners.toml` (high and low phase, each `min_pulse_width` rounded up to 0.1 ns, the longer Time4 and its port, and the run) and its report into `reports/clock_CORNER.txt`, then takes the tables on that clock with the hardest legal start. Every deck of the corner and the macro model's read bench use the committed clock. The Liberty carries `min_pulse_width` and `minimum_period` on `clk0` and `clk1` as scalar groups, as the shipped cell does. OpenSTA 3.1.0 reads them without a warning, but it applies them only to a cell that has a setup or hold arc on that clock, which the written cell does not have yet.

Each deck family takes its integration from its step policy (`ixcor/step.py`): the read and write decks the trapezoidal method with `reltol` 5e-5, `chgtol` 1e-16 and a 5 ps step limit, and the macro model's read bench gear at the default tolerances with a 10 ps limit. The step rule compares a policy run with a finer run at a quarter of the step limit, whose `reltol` and `chgtol` are divided by 4 once for each lowering, from one lowering up to three, until every measured window holds at least four times the policy run's time points. A read's windows run from the falling clock edge to the end of `dout`'s rise and from the next rising edge to the end of its fall, and a write's are those of Time1 and Time2. The rule holds when no figure moves by more than 0.2 ps and no verdict changes. At TT 1.8 V 100 C on the committed clock (far cells at slew 0.005 ns and load 6.89 fF, the tables' start) the read decks hold it with two lowerings (largest move 0.196 ps, Time3 of port 0, and 0.062 ps on port 1), and so does the write deck (0.093 ps). The bench does not: its finer run moves port 0's access by 5.437 ps and the reset delays of both ports by 3.2 ps, with no verdict changed (`reports/step_policy.txt`, run `TT_1p8V_100C-step-20261221b`). Its step and tolerances stay until the corner is taken again on a finer policy. A finer run costs 6.3 to 8.0 times its policy run, so the rule is checked outside CI.

A read that returns wrong data voids its corner, and its reads are listed in `reports/function_CORNER.txt`. A deck that ngspice cannot run, or whose raw file cannot be measured, stops `ixcor corner`, `span`, `offgrid` and `check` with the deck's run folder and never voids a corner.

| stage | module |
| --- | --- |
| netlist reader, flattening, reduction | `ixcor/netlist.py` |
| bound model cards from the kit's library | `ixcor/binding.py` |
| the binding against the kit's wrappers | `ixcor/fidelity.py` |
| per-cell R and C of word and bit lines (Magic) | `ixcor/array_model.py` |
| pi sections on word and bit lines | `ixcor/ladder.py` |
| column slices of the accessed row and their classes | `ixcor/slices.py` |
| flat full netlist and its runs (`decks/full.sp`) | `ixcor/reference.py` |
| full-netlist cache in `reference/` | `ixcor/cache.py` |
| kit root, the macro's name, bit cells | `ixcor/kit.py` |
| far and near cells from the layout | `ixcor/layout.py` |
| read and reset decks, stimulus (`decks/read.sp`) | `ixcor/decks.py` |
| write deck (`decks/write.sp`), Time1 and Time2 | `ixcor/write.py` |
| cycle timing: Time3, Time4 scan and bisection, the rule, the clock check | `ixcor/cycle.py` |
| corner names and the corner plan `corners.toml` | `ixcor/corners.py` |
| committed clock in `corners.toml`, the hardest legal start | `ixcor/clock.py` |
| ngspice runs, workers limited by cores and free memory, progress of long runs | `ixcor/run.py` |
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

### Full netlist

`ixcor reference CORNER` runs one read of a port's far cell on the whole macro, flat on bound cards with the read decks' wire sections on every word and bit line and on the replica columns' bit lines (143,910 devices, 6,792 sections), both clocks running and the other port deselected. A read runs on the corner's reference clock in `corners.toml` (`reference = { high = 5, low = 5 }` for TT 1.8 V 100 C), whose phases are whole ns and at least the committed ones, with the hardest legal start and a 10 ps step limit, so that a committed clock that moves within it leaves the cached runs valid; a committed phase that outgrows it stops every command that reads `corners.toml`. `--clock HIGH LOW` sets other phases, `--through-reset` ends the deck 3 ns after the rising edge that ends the read of 1, once its reset has fallen, `--deck FILE` writes the deck and runs nothing and `--phase` takes a high phase of the span's map and judges the levels only. ngspice finds no operating point of the macro with its wire sections unaided, so each run takes two steps. The operating point of the macro without the sections gives every node's voltage. The deck with the sections then finds its own operating point with `.nodeset` on those voltages, on every section node at its line's level and on every storage node at the level that the read deck's reduction states (the far cell 1, its partner 0, the far column's other cells against the read), and the transient starts from it. `--start uic` instead forces the same levels with `.ic` and starts with `uic`. The clock rises 2 ns after the start. The full netlist integrates with gear at the default tolerances and KLU.

A full run takes hours, so `ixcor reference` writes `progress.json` in its run folder every minute (state, simulated time, core-seconds and peak memory, with every earlier entry), and a run that does not finish is reported at its last simulated time and cost. A finished run's figures are measured again from its folder, and its entry in `reference/` is keyed by the SHA-256 of the deck's text without its start voltages and of the stimulus (corner, slew, load, port, pin, edge and clock). A missing entry fails with the command that fills it. `tests/cases/full_report.py` writes `reports/full_netlist.txt` from the runs' records and the reduced decks on the same clock.

The reads of the far cells of both ports at TT 1.8 V 100 C through the reset of the read of 1, on the reference clock at the bench's point (slew 0.005 ns, load 6.89 fF), finished as `TT_1p8V_100C-reset28-20261221`, each on a core of its own: 2,862 points in 17,883 and 17,867 core-seconds at a peak of 670 MB, over the architecture's four core-hours on a machine shared with other runs (`plan:reference`). Both stand in `reference/`. `tests/cases/full_report.py` sets beside each the reduced deck on the full netlist's start, on its own settings and on the full netlist's (gear, 10 ps), and the macro model's bench (`reports/full_netlist.txt`, run `TT_1p8V_100C-fullnodeset-20261221`). On the full netlist's start and settings the reduced deck gives every figure of both far cells within 3.8 ps and its lines within 0.4 mV at the measured read's falling edge, so the reduction holds at this point. On its own settings it misses only port 0's rise transition, 0.8372 against 0.5704 ns, and that miss is the full netlist's: at a 10 ps step gear passes over the dip of `dout` below 90 % after its first passage, and the reduced deck gives 0.5695 ns at 10 ps but 0.8376 ns at 2.5 ps (F23 of `doc/design_review.rst`).

The read decks had started from an operating point in which every stated level was held, the lines at the precharged 1.8 V. The full netlist's operating point leaves every line to its leakage balance (1.57 V at this corner), as after a long spell deselected, and with that history the far bit's latch follows the far column during the precharge before the read of 1, so the read is faster: the access is 5.4 and 6.0 % shorter and the rise transition 28 and 43 % shorter (ports 0 and 1). The read deck therefore has two starts (`decks.start_cards`): `idle`, the full netlist's, which every deck compared with a full run takes, and `held`, the tables' and the clock's. With one read of the first address before the first cycle, whose precharge leaves the lines where a run of reads leaves them, the deck reads within 0.6 % of the held start's access and 1.2 % of its rise transition (`reports/start_history_TT_1p8V_100C.txt`, run `TT_1p8V_100C-starts-20261221`), so the held start stays the tables' and a run of reads is the history that a full run must check. Those full runs (`ixcor reference --pre-read`, run `TT_1p8V_100C-preread-20261221`) were started and had not finished when this was written, so they have delivered nothing, and the rise tables of both ports stay out until they do (`arc:TT_1p8V_100C/dout0/rise`, `arc:TT_1p8V_100C/dout1/rise`). The resets do not follow the operating point: on the full netlist's start the tables' deck gives them within 1.0 % of the full netlist on both ports. Both stay out of the Liberty: port 1's for its miss in a run of reads (see Design), and port 0's because its transition lies 10.3 % from the macro model's bench, which itself lies 9.45 % from the full netlist (`arc:TT_1p8V_100C/dout0/reset`).

An earlier pair of runs, `TT_1p8V_100C-reset-20261221`, stopped unfinished at 23.4 and 20.1 ns of 30.0 ns after 14,166 and 12,586 core-seconds and delivered nothing. Run side by side over the first 5 ns, the `.nodeset` start took 3,847 core-seconds, 1,312 of them before its transient's first progress entry, and the `uic` start 2,834 (`reports/full_netlist.txt`, runs `TT_1p8V_100C_p0_r127_c63_reset-20261221` and `TT_1p8V_100C_p0_r127_c63_uic-20261221`).

## Set-up

On a fresh machine of the project's kind (ngspice, OpenSTA, Yosys and `signoff` on the path, the sky130A kit in `$PDK_ROOT`), from the repository's root. The main job, on TT 1.8 V 100 C:

    python3 -m pip install -e . && ixcor corner TT_1p8V_100C

It measures the corner's clock, commits it to `corners.toml`, takes the tables on it and writes the Liberty; its last line gives the outcome and, for a written corner, the Liberty's path. `ixcor corner TT_1p8V_100C --committed-clock` takes the committed clock instead, as CI does. No corner at -40 C is written yet. The lowest supply that reads there in the span's map, 1.5 V, passes only from a high phase of 256 ns on the decks without wire, and its clock and tables have not been characterised on today's decks.

The tests:

    python3 -m pip install -e ".[test]" && python3 -m pytest -q

## Corners

| corner | clock (high and low phase) and what limits it | outcome | run |
| --- | --- | --- | --- |
| TT 1.8 V 100 C | 4.9 ns; Time3 of port 1, 4.082 ns, gives `minimum_period` 9.798 ns (`reports/clock_TT_1p8V_100C.txt`) | written, `libs/sky130_sram_1kbyte_1rw1r_32x256_8_TT_1p8V_100C.lib`, with the pins, their capacitances and the clocks' `min_pulse_width` and `minimum_period`; every `dout` table is left out and listed. `dout1`'s reset transition depends on the data of the other bits, and no deck meets a run of reads on the four-row netlist: with the other bits switching from 0 to 1, the earliest history run, the reset decks give a `fall_transition` 12.1 % short and the read decks one 12.1 % long at 27.56 fF, and with every bit switching the read decks lie 6.6 % short of the run's first reset, though within 1.0 % of the later ones (see Design). `dout0`'s reset misses the macro model's bench by 10.3 %, and the rise tables of both ports wait for the full runs on a run of reads (see Full netlist) | clock `TT_1p8V_100C-merged-20261221`, reads `TT_1p8V_100C-held-20261221`, and on the same decks `TT_1p8V_100C-resetout-20261222`, which wrote the Liberty |
| TT 1.8 V 25 C | 4.8 ns; Time3 of port 1, 3.998 ns (`reports/clock_TT_1p8V_25C.txt`) | left out: kit median 1966.3 % against the shipped tables (`reports/kit_median_TT_1p8V_25C.txt`) | `TT_1p8V_25C-20261221` |
| TT 1.5 V -40 C | not measured on today's decks; in the span's map, on the decks without wire, the read fails from 1 to 128 ns and passes at 256 ns on both ports (`reports/span_TT.txt`) | not characterised (listed as `corner:TT_1p5V_n40C/present`) | none |
| TT 1.2 V -40 C | none: on the decks without wire the read fails at every high phase from 1 to 256 ns on both ports (`reports/clock_TT_1p2V_n40C.txt`); CI reads port 0 again at 256 ns on today's decks and fails unless that read fails too | void | `TT_1p2V_n40C-session5` |

A corner is written only when its clock holds (a Time4 scan that passes from some phase on, and a functional run at the committed period), every read of the grid passes its function check and, at the shipped corner, the kit median is within the specification's bound. A corner that is left out keeps its `[[corner]]` in `signoff/ixcor.toml` without `lib` and stands in `signoff/pending` as `corner:CORNER/present`, and a table left out of a written corner stands there as `arc:CORNER/PIN/reset` or `arc:CORNER/PIN/rise`, each with its measured error. `ixcor check` fails when the corners and tables that a run leaves out differ from those that `signoff/ixcor.toml`, `corners.toml` and the pending list leave out. A corner whose `sample` is `"none"` in `corners.toml` is characterised outside CI only, and `ixcor check` takes its committed Liberty as its outcome.

The clocks and tables of TT 1.8 V 100 C and 25 C were taken on bound cards with the array's wire, the read decks' held start, a long first low phase of 8 ns and each rise at its last passage, those of TT 1.8 V 100 C on the column slices (clock run `TT_1p8V_100C-merged-20261221`, tables run `TT_1p8V_100C-held-20261221`, whose decks are those of the clock run, and run `TT_1p8V_100C-resetout-20261222` on the same decks, which wrote the Liberty with every `dout` table left out) and those of TT 1.8 V 25 C on the decks with the other columns as static stubs (run `TT_1p8V_25C-20261221`), which CI's sample of that corner no longer uses. The clock report of TT 1.2 V -40 C and the span's map were taken earlier, on the kit's wrappers without wire, and were not run again.

Runs are named by the corner and the date (`--run-id`, for example `TT_1p8V_100C-20261221`). A committed report keeps the name of the run that wrote it until it is taken again.

### Span

`ixcor span` scans the read of port 0's far cell at the largest slew and load over supplies of 1.2 to 1.8 V and -40, 25 and 125 C, at high phases of 1 to 256 ns between low phases of 64 ns, runs every phase next to a change of verdict again at a quarter of the 0.05 ns step limit, and scans port 1 at each temperature's lowest supply (`reports/span_TT.txt`, run `span-session5`, 244 runs, 22,009 core-seconds). The lowest supply at which every longer phase passes, and the phases that pass there:

| temperature | -40 C | 25 C | 125 C |
| --- | --- | --- | --- |
| lowest supply | 1.5 V | 1.2 V | 1.2 V |
| shortest passing high phase there (port 0 and port 1) | 256 ns | 128 ns | 2 ns |

At -40 C the read fails at every phase up to 256 ns at 1.2 to 1.4 V, so these supplies have no clock. The quarter step moved one verdict (1.8 V -40 C, 2 ns: a pass at 0.05 ns and a fail at 0.0125 ns), so the map does not hold at its step limit for short phases and the run measured no cycle time; the worst cycle time, the constant clock and the interior check stay open (`plan:span`, `review:scan_step`).

## Sign-off

The project needs the `signoff` command, run from the root as `signoff run signoff/ixcor.toml`. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands in `signoff/pending`. `signoff/ixcor.limits.toml` is the specification's part of the configuration and is kept equal to the locked copy.

signoff reads the written Liberty with OpenSTA and Yosys and checks its pins and conditions against the Verilog model, which `python3 -m ixcor.verilog` writes from the kit's model (the kit's file declares its memory after using it, which iverilog rejects) with specify delays from the Liberty. signoff's own logic run of the macro model (`python3 -m ixcor.macro`, then 6,958 devices with every column's data path and rows 0 and 127 in full, without wire) passed all 64 items at TT 1.8 V 100 C, but it took 4,381 s, and its arcs run then ends in an error after 6,379 s because no input sequence of the vectors shows it a delay (`reports/signoff_logic_TT_1p8V_100C.txt`, run `signoff-logic-session4`). Neither fits CI's 60 minutes, so a read bench of the same netlist stands in (`ixcor/signoff_bench.py`). The macro model carries the array model's wire on every bit line, the replica columns' bit lines and the kept rows' word lines, in sections of 64 cells (7,482 devices; 64-cell sections moved the read deck's access by 0.198 % against one section a cell, `reports/ladder_read.txt`), and the bench starts every section node at its line's level. In the bench both ports read 0, 1 and 0 on every bit, and the far bits' access and transitions are compared with the Liberty, or with the read decks where the Liberty leaves a table out, within the specification's arc error; a left-out table's row is a stretch row whose miss is printed. The bench keeps a 10 ps step to fit CI. The corner's Liberty is also rebuilt by CI and compared with the committed file. `ixcor offgrid` compares each written `dout` table with fresh decks of the far and near cells of its port at the middle of the grid's last interval in slew and in load, a rise table with the read decks and a reset table with the reset decks, and it fails on a table that misses or that the Liberty lacks without its being left out; at TT 1.8 V 100 C, whose Liberty holds no `dout` table, it runs no deck and reports N/A.

CI runs signoff alongside the clock check and the off-grid comparison, because signoff's read bench keeps one core busy for about 20 minutes, and fails when any of them fails. CI does not repeat the clock scan. `ixcor clock TT_1p8V_100C` runs the read at the committed Time4 plus and minus 1 % (it must pass above and fail below), takes Time1 to Time3 afresh at the committed clock, runs the functional run at the committed period, and reads one table entry again after a long high phase, which must not be slower than the table's start. It fails when a fresh `(1 + FMAX_MARGIN) * max(Time1, Time2, Time3, Time4)` exceeds the committed phase. Taken last on the reads of run `TT_1p8V_100C-20261221`, the check ran 7 decks in 770 core-seconds on a loaded machine and found no problem (`reports/clock_check_TT_1p8V_100C.txt`, run `TT_1p8V_100C-clockcheck-20261221`). On the merged column slices the same check found two: the read 1 % below the committed Time4 passed, and the read after a long high phase was not faster than the table's start (`reports/slice_sample_TT_1p8V_100C.txt`, run `TT_1p8V_100C-slicesample-20261221`, 9 decks in 1,547 core-seconds). The clock was then measured again on these decks (run `TT_1p8V_100C-merged-20261221`), and on its 4.9 ns phases the read after a long high phase is still slower (`reports/long_high_TT_1p8V_100C.txt`). A slower long high phase fails the check unless `signoff/pending` lists it as `start:CORNER`, and a listed corner whose long high phase is not slower fails it too. The `min_pulse_width` definition is declared to signoff under `[models] differs`.

Port 1 must take its deselect at a rising edge of `clk1` before port 0 writes a row that port 1 read last. A port 1 read left open with `clk1` held low keeps its word line up, and in the macro model port 0's writes to that row then did not flip its cells (`reports/signoff_logic_TT_1p8V_100C.txt`). The kit's Verilog model does not show this, and the vectors in `signoff/ixcor.toml` raise `clk1` with the first write of each round.

## Benchmark

`ixcor bench` prints, from the results of characterised corners and their clock measurements and checks, the deck sizes, run counts, core-seconds and peak memory. From the runs named in its rows (`reports/benchmark.txt`), which shared the machine's 8 cores with other simulations at a load average of 7 to 9, so the core-seconds are high:

| corner | deck devices (full + stubs) | read runs | core-seconds a read (mean, largest) | corner core-seconds | peak MB |
| --- | --- | --- | --- | --- | --- |
| TT_1p8V_100C (column slices) | port 0: 773 + 208, port 1: 737 + 362 | 36 | 154, 173 | 5539 | 212 |
| TT_1p8V_25C (static stubs) | port 0: 674 + 171, port 1: 638 + 261 | 36 | 130, 147 | 4683 | 208 |

| corner | clock | runs | core-seconds | of which the Time4 scan and bisection |
| --- | --- | --- | --- | --- |
| TT_1p8V_100C (column slices) | measurement | 44 | 4359 | 35 runs, 2733 |
| TT_1p8V_25C | measurement | 43 | 3443 | 34 runs, 2119 |
| TT_1p8V_100C (static stubs) | check of the committed clock (run `TT_1p8V_100C-clockcheck-20261221`) | 7 | 770 | none |

Corner core-seconds include the two pin-capacitance runs, and the deck devices leave out the wire elements. On the kit's wrappers a read of port 0's far cell at TT 1.8 V 100 C cost 138.1 core-seconds and 448 MB against 80.2 and 193 MB on bound cards, run side by side (`reports/bound_read.txt`, run `bound-read-session6`); the binding's check against the wrappers takes 16 small runs and 65 core-seconds (`reports/binding.txt`). The reads of this loaded machine are over the architecture's budget of 60 core-seconds a read (`plan:step_rule`). The read bench of the macro model took 833 core-seconds and 2,774 MB on one core (`reports/read_bench_TT_1p8V_100C.txt`, run `bench-session6`). The tables and clocks above were taken on the decks with static stubs. On the merged column slices 20 reads of CI's sample of TT 1.8 V 100 C (the far and near cells of both ports at the grid's four corners and at the bench's point) cost 144 core-seconds on average and 180 at most, against 124 and 153 on the decks with static stubs in the same run, at the same peak of 213 MB, and the deck of every column in full cost five to six times a merged read (`reports/slice_sample_TT_1p8V_100C.txt`, run `TT_1p8V_100C-slicesample-20261221`; `reports/column_slices.txt`).

The CI sample (`corners.toml`) is the far cell of port 0 of TT 1.8 V 25 C on the whole grid, both ports of TT 1.8 V 100 C on the whole grid and the read of port 0 of TT 1.2 V -40 C at the longest high phase, with the clock check of TT 1.8 V 100 C. `ixcor offgrid` runs no deck of TT 1.8 V 100 C while its Liberty holds no `dout` table. The whole run's time on 2 cores is given with each landing.
