# ixcor

ixcor characterises the sky130A SRAM macro `sky130_sram_1kbyte_1rw1r_32x256_8` (256 words of 32 bits, one read-write and one read port) at supply and temperature corners that its shipped Liberty, TT 1.8 V 25 C only, does not cover. Every figure in its Liberty comes from its own ngspice runs on decks cut from the kit's netlist of the macro, read by OpenSTA and Yosys.

## Design

The kit netlist is flattened into 143,910 devices. A read deck keeps in full the path of one read through one port, here port 0: the clock buffers and control logic with the replica column's active cells and the delay chain, the address registers, the predecoders, the accessed row's decoder and word-line driver, the two bit cells of one data bit on the accessed row (one holding 1, its partner on the other column-mux input holding 0), the dummy cells of their columns, their precharge and column mux and the sense amplifier. Every other device on a net of that path is a stub whose other terminals are tied to the net's static level, and identical stubs are merged. A stub that could conduct from the path into a node without a stated level is refused. A port 0 deck holds 674 devices and 58 merged stubs, a port 1 deck 638 and 57; port 1's deck is the mirror, with port 0 idle.

Each deck reads the 0, the 1 and the 0 again through one port, the other port idle, with a clock ramp whose 10 to 90 percent time is the table's slew, into a capacitor equal to the table's load. The clock edge of each `dout` transition, the access, the reset and the transitions are taken from the binary raw file with the shipped header's thresholds, after a check that every read returned the right data and that both cells kept it. The far and near cells of each port are found from the placement of its decoder and data block in the macro's layout (port 0: row 127 column 63 and row 0 column 0; port 1 the mirror). The bus value of each table is the slowest bit for the rise (it feeds setup checks downstream) and the fastest for the reset fall (it feeds hold checks). Input capacitance is the charge drawn over an edge divided by the swing.

Each read deck integrates with the trapezoidal method (`reltol` 5e-5, `chgtol` 1e-16) and a 5 ps maximum step, at which a run with a four times smaller step moves no crossing by more than 0.2 ps (0.121 ps at most, `reports/step_rule.txt`, run `step-rule-session4`).

A read that returns wrong data voids its corner, and its reads are listed in `reports/function_CORNER.txt`. A deck that ngspice cannot run, or whose raw file cannot be measured, stops `ixcor corner`, `span`, `offgrid` and `check` with the deck's run folder and never voids a corner.

| stage | module |
| --- | --- |
| netlist reader, flattening, reduction | `ixcor/netlist.py` |
| far and near cells from the layout | `ixcor/layout.py` |
| read deck, stimulus (`decks/read.sp`) | `ixcor/decks.py` |
| ngspice runs, workers limited by cores and free memory | `ixcor/run.py` |
| raw reader, crossings, interpolation | `ixcor/raw.py`, `ixcor/measure.py` |
| shipped header (thresholds, units, grids) | `ixcor/header.py` |
| corner characterisation, worst bit | `ixcor/characterise.py` |
| pin capacitance (`decks/pin.sp`) | `ixcor/pins.py` |
| Liberty writer | `ixcor/liberty.py` |
| kit median | `ixcor/median.py` |
| Liberty between grid points | `ixcor/offgrid.py` |
| read function over supply and temperature | `ixcor/span.py` |
| Verilog model for signoff | `ixcor/verilog.py` |
| read bench of the macro model for signoff | `ixcor/signoff_bench.py` |
| corner listing check | `ixcor/listing.py` |
| macro model for signoff | `ixcor/macro.py` |
| benchmark | `ixcor/bench.py` |

The clock edges of `dout0` and `dout1` are described in `doc/dout_edges.rst`, the review findings in `doc/design_review.rst` and the runs behind the second pass over the architecture in `doc/review_cases.txt`.

## Set-up

On a fresh machine of the project's kind (ngspice, OpenSTA, Yosys and `signoff` on the path, the sky130A kit in `$PDK_ROOT`), from the repository's root. The main job, on TT 1.8 V 100 C:

    python3 -m pip install -e . && ixcor corner TT_1p8V_100C

Its last line gives the outcome and, for a written corner, the Liberty's path. TT 1.2 V -40 C is not the default yet, because the macro does not read there on the decks' clock and the cycle timing that would measure a clock for it is not built.

The tests:

    python3 -m pip install -e ".[test]" && python3 -m pytest -q

## Corners

| corner | outcome | run |
| --- | --- | --- |
| TT 1.8 V 100 C | written, `libs/sky130_sram_1kbyte_1rw1r_32x256_8_TT_1p8V_100C.lib`, with the access arcs of `dout0` and `dout1`, within 1.51 % of fresh read decks between grid points (`reports/offgrid_TT_1p8V_100C.txt`, run `TT_1p8V_100C-offgrid-session4`); the reset arcs are left out while they miss the read bench of the macro model (8.3 to 16.1 %, `reports/read_bench_TT_1p8V_100C.txt`, run `bench-session4`) | `TT_1p8V_100C-session4` |
| TT 1.8 V 25 C | left out: kit median 3941.7 % against the shipped tables (`reports/kit_median_TT_1p8V_25C.txt`) | `TT_1p8V_25C-session4` |
| TT 1.2 V -40 C | void: the read of 1 leaves `dout0` and `dout1` at 0 V in all 36 reads, on a clock of 15 ns high and 20 ns low (`reports/function_TT_1p2V_n40C.txt`) | `TT_1p2V_n40C-session4` |

A corner is written only when every read of the grid passes its function check and, at the shipped corner, the kit median is within the specification's bound. A corner that is left out keeps its `[[corner]]` in `signoff/ixcor.toml` without `lib` and stands in `signoff/pending` as `corner:CORNER/present`, and a table left out of a written corner stands there as `arc:CORNER/PIN/reset`, each with its measured error. `ixcor check` fails when the corners and tables that a run leaves out differ from those that `signoff/ixcor.toml`, `corners.toml` and the pending list leave out.

`ixcor span` reads the far cells of both ports at the largest slew and load over supply and temperature (run `span-session4`, `reports/function_TT.txt`). Each point runs on the decks' clock for its corner, whose high phase grows from 3 ns at 1.8 V and 25 C to 15 ns at 1.2 V and -40 C, and each verdict holds for that clock only:

| temperature | -40 C | 25 C | 100 C | 125 C |
| --- | --- | --- | --- | --- |
| lowest working supply on a 0.1 V grid | 1.8 V | 1.6 V | 1.2 V | 1.2 V |
| high phase there | 4.5 ns | 4.5 ns | 10.5 ns | 10.5 ns |

Below these supplies, a read of 1 after a read of 0 leaves `dout` at 0 V, or a read of 0 after a read of 1 leaves it high, because the sense amplifier's latch is not reset through the NMOS column mux within the high phase (`doc/dout_edges.rst`). No other phases were run, so these verdicts are no supply limit for a chip.

## Sign-off

The project needs the `signoff` command, run from the root as `signoff run signoff/ixcor.toml`. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands in `signoff/pending`. `signoff/ixcor.limits.toml` is the specification's part of the configuration and is kept equal to the locked copy.

signoff reads the written Liberty with OpenSTA and Yosys and checks its pins and conditions against the Verilog model, which `python3 -m ixcor.verilog` writes from the kit's model (the kit's file declares its memory after using it, which iverilog rejects) with specify delays from the Liberty. signoff's own logic run of the macro model (`python3 -m ixcor.macro`, 6,958 devices with every column's data path and rows 0 and 127 in full) passes all 64 items at TT 1.8 V 100 C, but it takes 4,381 s, and its arcs run then ends in an error after 6,379 s because no input sequence of the vectors shows it a delay (`reports/signoff_logic_TT_1p8V_100C.txt`, run `signoff-logic-session4`). Neither fits CI's 60 minutes, so a read bench of the same netlist stands in (`ixcor/signoff_bench.py`): both ports read 0, 1 and 0 on every bit, and the far bits' access and transitions are compared with the Liberty within the specification's arc error. The bench keeps a 10 ps step to fit CI. The corner's Liberty is also rebuilt by CI and compared with the committed file, and compared with fresh read decks between its grid points (`ixcor offgrid`).

Port 1 must take its deselect at a rising edge of `clk1` before port 0 writes a row that port 1 read last. A port 1 read left open with `clk1` held low keeps its word line up, and in the macro model port 0's writes to that row then did not flip its cells (`reports/signoff_logic_TT_1p8V_100C.txt`). The kit's Verilog model does not show this, and the vectors in `signoff/ixcor.toml` raise `clk1` with the first write of each round.

## Benchmark

`ixcor bench` prints, from the results of characterised corners, the deck sizes, run counts, core-seconds and peak memory. From the runs named in the corner table, with 6 workers on 8 cores (`reports/benchmark.txt`):

| corner | deck devices (full + stubs) | read runs | core-seconds a read (mean, largest) | corner core-seconds | peak MB |
| --- | --- | --- | --- | --- | --- |
| TT_1p8V_25C | port 0: 674 + 58, port 1: 638 + 57 | 36 | 70, 92 | 2547 | 448 |
| TT_1p8V_100C | port 0: 674 + 58, port 1: 638 + 57 | 36 | 71, 91 | 2554 | 448 |
| TT_1p2V_n40C | port 0: 674 + 58, port 1: 638 + 57 | 36 (all fail the function check) | 97 | 3494 | 448 |

Corner core-seconds include the two pin-capacitance runs. The step rule costs 84.4 core-seconds a read at TT 1.8 V 25 C against 30.4 with the earlier setting, over the architecture's budget of 60 (`reports/step_rule.txt`, listed as `plan:step_rule`). The read bench of the macro model took 412 core-seconds and 2,771 MB on one core (`reports/read_bench_TT_1p8V_100C.txt`, run `bench-session4`).

The CI sample (`corners.toml`) is the far cell of port 0 of TT 1.8 V 25 C on the whole grid, both ports of TT 1.8 V 100 C on the whole grid and the far cell of port 0 of TT 1.2 V -40 C at the largest slew and load, with the four runs of `ixcor offgrid`. A rehearsal of `.ci/run` on a clean clone, pinned to 2 cores with an empty HOME, ended with exit 0 and SIGNOFF PASS after 2,396 s, 40 minutes (rehearsal `ci-session4`, the bench in it being run `bench-session4`).
