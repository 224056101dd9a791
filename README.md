# ixcor

ixcor characterises the sky130A SRAM macro `sky130_sram_1kbyte_1rw1r_32x256_8` (256 words of 32 bits, one read-write and one read port) at supply and temperature corners that its shipped Liberty, TT 1.8 V 25 C only, does not cover. Every figure in its Liberty comes from its own ngspice runs on decks cut from the kit's netlist of the macro, read by OpenSTA and Yosys.

## Design

The kit netlist is flattened into 143,910 devices. A read deck keeps in full the path of one read through one port, here port 0: the clock buffers and control logic with the replica column's active cells and the delay chain, the address registers, the predecoders, the accessed row's decoder and word-line driver, the two bit cells of one data bit on the accessed row (one holding 1, its partner on the other column-mux input holding 0), the dummy cells of their columns, their precharge and column mux and the sense amplifier. Every other device on a net of that path is a stub whose other terminals are tied to the net's static level, and identical stubs are merged. A stub that could conduct from the path into a node without a stated level is refused. A port 0 deck holds 674 devices and 58 merged stubs, a port 1 deck 638 and 57; port 1's deck is the mirror, with port 0 idle.

Each deck reads the 0, the 1 and the 0 again through one port, the other port idle, with a clock ramp whose 10 to 90 percent time is the table's slew, into a capacitor equal to the table's load. The clock edge of each `dout` transition, the access, the reset and the transitions are taken from the binary raw file with the shipped header's thresholds, after a check that every read returned the right data and that both cells kept it. The far and near cells of each port are found from the placement of its decoder and data block in the macro's layout (port 0: row 127 column 63 and row 0 column 0; port 1 the mirror). The bus value of each table is the slowest bit for the rise (it feeds setup checks downstream) and the fastest for the reset fall (it feeds hold checks). Input capacitance is the charge drawn over an edge divided by the swing.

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

On a fresh machine of the project's kind (ngspice, OpenSTA, Yosys and `signoff` on the path, the sky130A kit in `$PDK_ROOT`), from the repository's root. The main job on the default corner, TT 1.2 V -40 C:

    python3 -m pip install -e . && ixcor corner TT_1p2V_n40C

The tests:

    python3 -m pip install -e ".[test]" && python3 -m pytest -q

## Corners

| corner | outcome | run |
| --- | --- | --- |
| TT 1.8 V 100 C | written, `libs/sky130_sram_1kbyte_1rw1r_32x256_8_TT_1p8V_100C.lib`, with the access arcs of `dout0` and `dout1`, within 1.6 % of fresh read decks between grid points (`reports/offgrid_TT_1p8V_100C.txt`, run `TT_1p8V_100C-offgrid-session3`); the reset arcs are left out while they miss the read bench of the macro model (8.5 to 16.2 %) | `TT_1p8V_100C-session3` |
| TT 1.8 V 25 C | left out: kit median 3948.5 % against the shipped tables (`reports/kit_median_TT_1p8V_25C.txt`) | `TT_1p8V_25C-session3` |
| TT 1.2 V -40 C | void: the read of 1 leaves `dout0` and `dout1` at 0 V at every grid point | `TT_1p2V_n40C-session3` |

A corner is written only when every read of the grid passes its function check and, at the shipped corner, the kit median is within the specification's bound. A corner that is left out stands in `signoff/pending` as `corner:CORNER/present`, and a table left out of a written corner as `arc:CORNER/PIN/reset`, each with its measured error. `ixcor check` fails when the corners and tables that a run leaves out differ from those that `signoff/ixcor.toml`, `corners.toml` and the pending list leave out.

The macro reads correctly down to these supplies, from `ixcor span` (run `span-session3`, far cells of both ports at the largest slew and load, `reports/function_TT.txt`):

| temperature | -40 C | 25 C | 100 C | 125 C |
| --- | --- | --- | --- | --- |
| lowest working supply on a 0.1 V grid | 1.8 V | 1.6 V | 1.2 V | 1.2 V |

Below these, a read of 1 after a read of 0 leaves `dout` at 0 V, or a read of 0 after a read of 1 leaves it high, because the sense amplifier's latch is not reset through the NMOS column mux (`doc/dout_edges.rst`). A chip that must work from -40 C therefore runs the macro at 1.8 V.

## Sign-off

The project needs the `signoff` command, run from the root as `signoff run signoff/ixcor.toml`. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands in `signoff/pending`. `signoff/ixcor.limits.toml` is the specification's part of the configuration and is kept equal to the locked copy.

signoff reads the written Liberty with OpenSTA and Yosys and checks its pins and conditions against the Verilog model, which `python3 -m ixcor.verilog` writes from the kit's model (the kit's file declares its memory after using it, which iverilog rejects) with specify delays from the Liberty. Its own logic and arcs runs of the macro model (`python3 -m ixcor.macro`, 6,958 devices with every column's data path and rows 0 and 127 in full) do not finish in 30 minutes, so a read bench of the same netlist stands in (`ixcor/signoff_bench.py`): both ports read 0, 1 and 0 on every bit, and the far bits' access and transitions are compared with the Liberty within the specification's arc error. The corner's Liberty is also rebuilt by CI and compared with the committed file, and compared with fresh read decks between its grid points (`ixcor offgrid`).

## Benchmark

`ixcor bench` prints, from the results of characterised corners, the deck sizes, run counts, core-seconds and peak memory. From the runs named in the corner table above, on 8 cores:

| corner | deck devices (full + stubs) | read runs | core-seconds a read (mean, largest) | corner core-seconds | peak MB |
| --- | --- | --- | --- | --- | --- |
| TT_1p8V_25C | port 0: 674 + 58, port 1: 638 + 57 | 36 | 57, 64 | 2066 | 448 |
| TT_1p8V_100C | port 0: 674 + 58, port 1: 638 + 57 | 36 | 56, 58 | 2033 | 448 |
| TT_1p2V_n40C | port 0: 674 + 58, port 1: 638 + 57 | 36 (all fail the function check) | 60 | 2195 | 448 |

These are the runs named in the corner table, on 8 cores; corner core-seconds include the two pin-capacitance runs. The read bench of the macro model took 14 minutes and 2.8 GB on one core (run `bench-session3`). The CI sample (`corners.toml`) is the far cell of port 0 of TT 1.8 V 25 C on the whole grid, both ports of TT 1.8 V 100 C on the whole grid and the far cell of port 0 of TT 1.2 V -40 C at the largest slew and load, about 2,600 core-seconds of reads with the four runs of `ixcor offgrid`, or 22 minutes on 2 cores, before the read bench.
