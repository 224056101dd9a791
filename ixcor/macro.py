import argparse
import sys
from pathlib import Path

from .array_model import ArrayError, current
from .decks import MACRO, DeckError, macro_netlist_path
from .ladder import LadderError, reduce_on_ladders
from .netlist import NetlistError, Reduction, device_lines, read_netlist, spice_name

ROWS_KEPT = (0, 127)
# cells in one pi section of a word or bit line; 64 keep the model under 8,000 devices and moved the
# read deck's access by 0.198 % against a section a cell (reports/ladder_read.txt)
SECTION_CELLS = 64
PORTS = (0, 1)
BITCELLS = "xbank0.xbitcell_array.xbitcell_array"
REPLICA = "xbank0.xbitcell_array.xreplica_col_"

# other rows' cells store 0, so their access devices hold q at the ground rail and q_bar at the supply
STORED = "0"
STORED_BAR = "vdd"


def _replica_cells(devices, wordlines):
    """Replica column cells whose access devices sit on one of `wordlines`."""
    found = set()
    for device in devices:
        if device.path.startswith(REPLICA) and device.nodes[1] in wordlines:
            found.add(device.path.rsplit(".", 1)[0] + ".*")
    return sorted(found)


def macro_reduction(devices, rows=ROWS_KEPT):
    keep = [
        "xcontrol0.*", "xcontrol1.*",
        "xrow_address0.*", "xrow_address1.*",
        "xcol_address0.*", "xcol_address1.*",
        "xdata_dff0.*", "xwmask_dff0.*",
        "xbank0.xcol_address_decoder0.*", "xbank0.xcol_address_decoder1.*",
        "xbank0.xport_data0.*", "xbank0.xport_data1.*",
    ]
    wordlines = {"xbank0.rbl_wl0", "xbank0.rbl_wl1"}
    for port in PORTS:
        address = f"xbank0.xport_address{port}"
        keep += [f"{address}.xrow_decoder.xpre*", f"{address}.xrbl_driver.*"]
        for row in rows:
            keep += [f"{address}.xrow_decoder.xdec_and_{row}.*",
                     f"{address}.xwordline_driver.xwl_driver_and{row}.*"]
            wordlines.add(f"xbank0.wl_{port}_{row}")
    for row in rows:
        keep.append(f"{BITCELLS}.xbit_r{row}_c*")
    # each dummy row opens its access devices with a replica word line; their inner nodes are free
    # and follow the bit line, so they are kept with the off devices that hold them
    keep += ["xbank0.xbitcell_array.xdummy_row_0.*.x[5-8]", "xbank0.xbitcell_array.xdummy_row_1.*.x[1-4]"]
    keep += _replica_cells(devices, wordlines)
    levels = [
        (r"xbank0\.xbitcell_array\.xbitcell_array\.xbit_r\d+_c\d+\.q", STORED),
        (r"xbank0\.xbitcell_array\.xbitcell_array\.xbit_r\d+_c\d+\.q_bar", STORED_BAR),
        (r"xbank0\.xbitcell_array\.xreplica_col_\d+\.xrbc_\d+\.q", "0"),
        (r"xbank0\.wl_\d+_\d+", "0"),
    ]
    return Reduction(keep=keep, levels=levels)


def _node_names(ports):
    """Deck names back to the macro's: rails to its supply ports, bus bits to their bracketed names."""
    names = {"vdd": "vccd1", "0": "vssd1"}
    for port in ports:
        names[spice_name(port)] = port
    return names


def build(source=None, rows=ROWS_KEPT, section_cells=SECTION_CELLS):
    """The reduced macro as subcircuit text, with its count of kept and stub devices: `rows` in full, the others
    frozen as their access devices, word and bit lines in pi sections of `section_cells` cells."""
    source = Path(source) if source else macro_netlist_path()
    netlist = read_netlist(source)
    if MACRO not in netlist.subckts:
        raise NetlistError(f"{source}: no subcircuit {MACRO}")
    ports = netlist.subckts[MACRO].ports
    for supply in ("vccd1", "vssd1"):
        if supply not in ports:
            raise NetlistError(f"{source}: {MACRO} has no port {supply}")
    devices = netlist.flatten(MACRO)
    full, stubs, wires = reduce_on_ladders(devices, macro_reduction(devices, rows), current(), section_cells,
                                           ground="vssd1")

    # a net named like a rail or a port would be joined to it by the renaming below
    names = _node_names(ports)
    inner = {n for d in devices for n in d.nodes if n not in ports}
    clashes = sorted(n for n in inner if spice_name(n) in names)
    if clashes:
        raise NetlistError(f"{source}: inner nets {clashes[:5]} clash with port names")
    for device in full + stubs:
        device.nodes = [names.get(n, n) for n in device.nodes]

    lines = [f"* {MACRO}, rows {' and '.join(str(r) for r in rows)} in full, other rows as merged stubs",
             f"* other rows' cells hold q at vssd1 and q_bar at vccd1",
             f"* word and bit lines in pi sections of {section_cells} cells from the array model",
             f".subckt {MACRO} {' '.join(ports)}"]
    lines += device_lines(full, "XF")
    lines += device_lines(stubs, "XS")
    lines += wires
    lines.append(f".ends {MACRO}")
    return "\n".join(lines) + "\n", len(full), len(stubs)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ixcor.macro",
                                     description="write the reduced macro netlist that signoff simulates")
    parser.add_argument("output", type=Path)
    parser.add_argument("--source", type=Path, help="kit netlist (default: the one under $PDK_ROOT)")
    args = parser.parse_args(argv)
    try:
        text, full, stubs = build(args.source)
    except (NetlistError, DeckError, ArrayError, LadderError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    print(f"{args.output}: {full} devices in full, {stubs} stubs, {full + stubs} in all")
    return 0


if __name__ == "__main__":
    sys.exit(main())
