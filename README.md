# ixcor

ixcor characterises the sky130A SRAM macro `sky130_sram_1kbyte_1rw1r_32x256_8` (256 words of 32 bits, one read-write and one read port) at supply and temperature corners that its shipped Liberty, TT 1.8 V 25 C only, does not cover. Every figure in its Liberty comes from its own ngspice runs on decks cut from the kit's netlist of the macro, read by OpenSTA and Yosys.

## Design

The kit netlist is flattened into 143,910 devices. A read deck keeps in full the path of one read of port 0: the clock buffers and control logic with the replica column's active cells and the delay chain, the address registers, the predecoders, the accessed row's decoder and word-line driver, the two bit cells of one data bit on the accessed row (one holding 1, its partner on the other column-mux input holding 0), the dummy cells of their columns, their precharge and column mux and the sense amplifier. Every other device on a net of that path is a stub whose other terminals are tied to the net's static level, and identical stubs are merged. A stub that could conduct from the path into a node without a stated level is refused. A deck holds 674 devices and 58 merged stubs.

Each deck reads the 1 and then the 0 through one port, the other port idle, with a clock ramp whose 10 to 90 percent time is the table's slew, into a capacitor equal to the table's load. The clock edge of each `dout0` transition, the access, the reset and the transitions are taken from the binary raw file with the shipped header's thresholds, after a check that both reads returned the right data and that both cells kept it. The far and near cells of each port are found from the placement of its decoder and data block in the macro's layout (port 0: row 127 column 63 and row 0 column 0; port 1 the mirror). The bus value of each table is the slowest bit for the rise (it feeds setup checks downstream) and the fastest for the reset fall (it feeds hold checks). Input capacitance is the charge drawn over an edge divided by the swing.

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
| corner listing check | `ixcor/listing.py` |
| macro model for signoff | `ixcor/macro.py` |
| benchmark | `ixcor/bench.py` |

The clock edges of `dout0` are described in `doc/dout_edges.rst`, the review findings in `doc/design_review.rst`.

## Set-up

On a fresh machine of the project's kind (ngspice, OpenSTA, Yosys and `signoff` on the path, the sky130A kit in `$PDK_ROOT`), from the repository's root. The main job on the default corner, TT 1.2 V -40 C:

    python3 -m pip install -e . && ixcor corner TT_1p2V_n40C

The tests:

    python3 -m pip install -e ".[test]" && python3 -m pytest -q

## Corners

| corner | outcome | run |
| --- | --- | --- |
| TT 1.8 V 100 C | written, `libs/sky130_sram_1kbyte_1rw1r_32x256_8_TT_1p8V_100C.lib`; between grid points within 1.7 % of the read decks (`reports/offgrid_TT_1p8V_100C.txt`, run `TT_1p8V_100C-offgrid-session2`) | `TT_1p8V_100C-session2` |
| TT 1.8 V 25 C | left out: kit median 4249.1 % against the shipped tables (`reports/kit_median_TT_1p8V_25C.txt`) | `TT_1p8V_25C-session2` |
| TT 1.2 V -40 C | void: the read of 1 leaves `dout0` and `dout1` at 0 V at every grid point | `TT_1p2V_n40C-session2` |

A corner is written only when every read of the grid passes its function check and, at the shipped corner, the kit median is within the specification's bound. A corner that is left out stands in `signoff/pending` as `ixcor:liberty:CORNER/present` with its reason. `ixcor check` fails when the corners that a run leaves out differ from those that `signoff/ixcor.toml` leaves out and the pending list names.

## Sign-off

The project needs the `signoff` command, run from the root as `signoff run signoff/ixcor.toml`. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands in `signoff/pending`. `signoff/ixcor.limits.toml` is the specification's part of the configuration and is kept equal to the locked copy.

## Benchmark

`ixcor bench` prints, from the results of characterised corners, the deck sizes, run counts, core-seconds and peak memory. From the runs named in the corner table above, on 8 cores:

| corner | deck devices (full + stubs) | read runs | core-seconds a read (mean, largest) | corner core-seconds | peak MB |
| --- | --- | --- | --- | --- | --- |
| TT_1p8V_25C | port 0: 674 + 58, port 1: 638 + 57 | 36 | 39, 45 | 1407 | 448 |
| TT_1p8V_100C | port 0: 674 + 58, port 1: 638 + 57 | 36 | 42, 48 | 1517 | 448 |
| TT_1p2V_n40C | port 0: 674 + 58, port 1: 638 + 57 | 36 (all fail the function check) | 46 | 1657 | 448 |

Corner core-seconds include the two pin-capacitance runs. The CI sample is every grid point of TT 1.8 V 25 C and TT 1.8 V 100 C, the largest slew and load of TT 1.2 V -40 C (`corners.toml`) and the four runs of `ixcor offgrid`, about 3,300 core-seconds, or 28 minutes on 2 cores.
