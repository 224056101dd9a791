from pathlib import Path

import pytest

from ixcor.netlist import Device, NetlistError, Reduction, device_lines, parse_netlist, read_netlist, reduce, spice_name

CASES = Path(__file__).parent / "cases"
CHAIN = CASES / "inverter_chain.sp"
ARRAY = CASES / "cell_array.sp"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


def by_path(devices):
    return {device.path: device for device in devices}


def write(tmp_path, text, name="garbled.sp"):
    path = tmp_path / name
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def chain():
    return read_netlist(CHAIN)


@pytest.fixture(scope="module")
def array():
    return read_netlist(ARRAY).flatten("array")


# parsing

def test_subcircuits_and_ports(chain):
    assert sorted(chain.subckts) == ["buffer", "chain", "inv"]
    assert chain.subckts["inv"].ports == ["a", "z", "vdd", "gnd"]
    assert chain.subckts["buffer"].ports == ["in", "out", "vdd", "gnd"]
    assert chain.source == str(CHAIN)


def test_continuation_lines_and_params(chain):
    first, second = chain.subckts["inv"].instances
    assert (first.name, first.nodes, first.cell) == ("xp", ["z", "a", "vdd", "vdd"], PFET)
    assert first.params == {"w": "1.12", "l": "0.15", "m": "1"}
    assert (second.name, second.nodes, second.cell) == ("xn", ["z", "a", "gnd", "gnd"], NFET)
    assert second.params == {"w": "0.74", "l": "0.15", "m": "1"}


def test_split_instance_and_inline_comment(chain):
    first, second = chain.subckts["chain"].instances
    assert first.nodes == ["a", "n1", "vdd", "gnd"]
    assert first.cell == "buffer"
    assert second.nodes == ["n1", "y", "vdd", "gnd"]
    assert second.cell == "buffer"


def test_inline_comment_before_continuation():
    text = ".subckt t a b\nx1 a b $ drain and gate\n+ b b sky130_fd_pr__nfet_01v8 w=1 $ source and bulk\n.ends\n"
    device, = parse_netlist(text).flatten("t")
    assert device.nodes == ["a", "b", "b", "b"]
    assert device.params == {"w": "1"}


def test_comment_only_lines():
    text = "$ whole line\n.subckt t a\n  $ indented\nx1 a a a a sky130_fd_pr__nfet_01v8\n.ends\n"
    device, = parse_netlist(text).flatten("t")
    assert device.nodes == ["a"] * 4


def test_subckt_params_are_not_ports(chain):
    assert len(chain.subckts["buffer"].ports) == 4


def test_case_folding(chain):
    devices = by_path(chain.flatten("CHAIN"))
    # xsecond is wired to VDD and uses INV, buffer's port is vdd
    assert devices["xb0.xsecond.xp"].nodes == ["n1", "xb0.mid", "vdd", "vdd"]
    assert devices["xb1.xsecond.xp"].nodes == ["y", "xb1.mid", "vdd", "vdd"]
    assert {n for d in devices.values() for n in d.nodes} == {
        "a", "n1", "y", "vdd", "gnd", "xb0.mid", "xb1.mid"}


# flattening

def test_flatten_paths_and_nets(chain):
    devices = chain.flatten("chain")
    assert [d.path for d in devices] == [
        "xb0.xfirst.xp", "xb0.xfirst.xn", "xb0.xsecond.xp", "xb0.xsecond.xn",
        "xb1.xfirst.xp", "xb1.xfirst.xn", "xb1.xsecond.xp", "xb1.xsecond.xn",
    ]
    named = by_path(devices)
    assert named["xb0.xfirst.xn"].nodes == ["xb0.mid", "a", "gnd", "gnd"]
    assert named["xb1.xfirst.xp"].nodes == ["xb1.mid", "n1", "vdd", "vdd"]
    assert named["xb1.xsecond.xn"].nodes == ["y", "xb1.mid", "gnd", "gnd"]
    assert named["xb1.xsecond.xn"].model == NFET
    assert named["xb1.xsecond.xn"].kind == "n"
    assert named["xb1.xsecond.xp"].kind == "p"


def test_flatten_inner_cell_and_prefix(chain):
    devices = chain.flatten("buffer", prefix="xtop.")
    assert [d.path for d in devices] == ["xtop.xfirst.xp", "xtop.xfirst.xn", "xtop.xsecond.xp", "xtop.xsecond.xn"]
    assert devices[0].nodes == ["xtop.mid", "in", "vdd", "vdd"]


def test_flatten_array(array):
    assert len(array) == 28
    named = by_path(array)
    assert named["xc_r1_c0.xa"].nodes == ["bl[0]", "wl1", "xc_r1_c0.q", "vssd1"]
    assert named["xc_r0_c1.xb"].nodes == ["br[1]", "wl0", "xc_r0_c1.qb", "vssd1"]
    assert named["xd1.xp"].nodes == ["wl1", "in1", "vccd1", "vccd1"]


def test_kit_device_kinds():
    assert Device("x", [], "sky130_fd_pr__special_pfet_latch", {}).kind == "p"
    assert Device("x", [], "sky130_fd_pr__special_nfet_latch", {}).kind == "n"


# garbled netlists

def test_missing_file(tmp_path):
    path = tmp_path / "absent.sp"
    with pytest.raises(NetlistError, match=r"absent\.sp: No such file"):
        read_netlist(path)


def test_binary_file(tmp_path):
    path = tmp_path / "binary.sp"
    path.write_bytes(b"\xff\xfe\x00.subckt")
    with pytest.raises(NetlistError, match=r"binary\.sp"):
        read_netlist(path)


@pytest.mark.parametrize(
    "text, message",
    [
        ("x1 a b c d sky130_fd_pr__nfet_01v8\n", r"garbled\.sp:1: instance x1 outside a subcircuit"),
        (".subckt t a\n.ends\n\nX2 a a a a sky130_fd_pr__nfet_01v8\n", r"garbled\.sp:4: instance x2 outside"),
        ("+ w=1\n.subckt t a\n.ends\n", r"garbled\.sp:1: continuation line"),
        (".subckt t a\nx1 a a a a sky130_fd_pr__nfet_01v8\n", r"garbled\.sp: subcircuit t has no \.ends"),
        (".subckt t a\n.subckt u b\n.ends\n", r"garbled\.sp:2: \.subckt u inside t"),
        (".subckt\n", r"garbled\.sp:1: \.subckt without a name"),
        (".ends\n", r"garbled\.sp:1: \.ends without \.subckt"),
        (".subckt t a\n.ends\n.subckt T b\n.ends\n", r"garbled\.sp:3: subcircuit t defined twice"),
        (".subckt t a\nm1 a a a a nch\n.ends\n", r"garbled\.sp:2: unsupported element 'm1'"),
        (".subckt t a\nx1 a\n.ends\n", r"garbled\.sp:2: instance x1 has no cell name"),
        ("* nothing here\n", r"garbled\.sp: no subcircuit found"),
    ],
)
def test_parse_errors(tmp_path, text, message):
    with pytest.raises(NetlistError, match=message):
        read_netlist(write(tmp_path, text))


@pytest.mark.parametrize(
    "text, message",
    [
        (".subckt top a\nxu a b undefined_cell\n.ends\n",
         r"garbled\.sp: xu uses undefined_cell, which is neither defined nor a kit device"),
        (".subckt leaf p q\n.ends\n.subckt top a\nxleaf a leaf\n.ends\n",
         r"garbled\.sp: xleaf has 1 nodes, leaf has 2 ports"),
        (".subckt leaf p\n.ends\n.subckt top a\nxleaf a b c leaf\n.ends\n",
         r"garbled\.sp: xleaf has 3 nodes, leaf has 1 ports"),
        (".subckt top a\nxn a a a sky130_fd_pr__nfet_01v8\n.ends\n",
         r"garbled\.sp: xn is a sky130_fd_pr__nfet_01v8 with 3 nodes"),
        (".subckt top a\nxself a top\n.ends\n", r"garbled\.sp: top instantiates itself"),
    ],
)
def test_flatten_errors(tmp_path, text, message):
    netlist = read_netlist(write(tmp_path, text))
    with pytest.raises(NetlistError, match=message):
        netlist.flatten("top")


def test_nested_error_names_the_instance_path(tmp_path):
    text = ".subckt inner a\nxbad a nothing\n.ends\n.subckt top a\nxmid a inner\n.ends\n"
    with pytest.raises(NetlistError, match=r"garbled\.sp: xmid\.xbad uses nothing"):
        read_netlist(write(tmp_path, text)).flatten("top")


def test_unknown_top(chain):
    with pytest.raises(NetlistError, match=r"inverter_chain\.sp: no subcircuit missing"):
        chain.flatten("missing")


# reduction of the array

def test_kept_devices(array):
    full, _ = reduce(array, Reduction(keep=["xc_r0_c0.*", "xd0.*"]))
    named = by_path(full)
    assert sorted(named) == sorted(
        ["xd0.xp", "xd0.xn"] + [f"xc_r0_c0.{n}" for n in ("xa", "xb", "xup", "xdown", "xup_bar", "xdown_bar")])
    assert named["xc_r0_c0.xa"].nodes == ["bl_0", "wl0", "xc_r0_c0.q", "0"]
    assert named["xd0.xp"].nodes == ["wl0", "in0", "vdd", "vdd"]
    assert named["xd0.xp"].params == {"w": "1.12", "l": "0.15", "m": "1"}


def test_stubs_touch_kept_nets(array):
    _, stubs = reduce(array, Reduction(keep=["xc_r0_c0.*", "xd0.*"]))
    named = by_path(stubs)
    assert sorted(named) == ["xc_r0_c1.xa", "xc_r1_c0.xa", "xc_r1_c0.xb"]
    # same row: gate on the kept word line, drain and source to the bulk rail
    assert named["xc_r0_c1.xa"].nodes == ["0", "wl0", "0", "0"]
    # same column: drain on the kept bit line, gate off
    assert named["xc_r1_c0.xa"].nodes == ["bl_0", "0", "0", "0"]
    assert named["xc_r1_c0.xb"].nodes == ["br_0", "0", "0", "0"]


def test_identical_stubs_merge(array):
    _, stubs = reduce(array, Reduction(keep=["xc_r0_c0.*", "xd0.*"]))
    named = by_path(stubs)
    assert named["xc_r0_c1.xa"].params == {"l": "0.15", "w": "0.21", "m": "2"}
    assert named["xc_r1_c0.xa"].params["m"] == "1"


def test_bulk_alone_is_no_reason_for_a_stub(array):
    # without supplies the ground net is live, and every cell device has it as bulk
    _, stubs = reduce(array, Reduction(keep=["xc_r0_c0.*"], supplies={}))
    live = {"bl_0", "br_0", "wl0", "xc_r0_c0.q", "xc_r0_c0.qb", "vccd1", "vssd1"}
    assert all(live & set(d.nodes[:3]) for d in stubs)
    # all but the six kept and the two pass devices of cell r1_c1
    assert sum(float(d.params["m"]) for d in stubs) == 28 - 6 - 2
    assert by_path(stubs)["xc_r0_c1.xdown"].nodes == ["0", "0", "vssd1", "vssd1"]


def test_ties_replace_a_net_everywhere(array):
    full, stubs = reduce(array, Reduction(keep=["xc_r0_c0.*", "xd0.*"], ties=[(r"wl0", "vdd")]))
    named = by_path(full)
    assert named["xd0.xp"].nodes == ["vdd", "in0", "vdd", "vdd"]
    assert named["xc_r0_c0.xa"].nodes == ["bl_0", "vdd", "xc_r0_c0.q", "0"]
    # the other cell of row 0 touched only the tied word line
    assert sorted(d.path for d in stubs) == ["xc_r1_c0.xa", "xc_r1_c0.xb"]


def test_first_tie_wins(array):
    keep = ["xc_r0_c0.*"]
    full, _ = reduce(array, Reduction(keep=keep, ties=[(r"bl.*", "vdd"), (r"bl\[0\]", "0")]))
    assert by_path(full)["xc_r0_c0.xa"].nodes[0] == "vdd"
    full, _ = reduce(array, Reduction(keep=keep, ties=[(r"bl\[0\]", "0"), (r"bl.*", "vdd")]))
    assert by_path(full)["xc_r0_c0.xa"].nodes[0] == "0"


def test_first_level_wins(array):
    keep = ["xc_r0_c0.*"]
    _, stubs = reduce(array, Reduction(keep=keep, levels=[(r"wl1", "vdd"), (r"wl\d", "0")]))
    assert by_path(stubs)["xc_r1_c0.xa"].nodes == ["bl_0", "vdd", "0", "0"]
    _, stubs = reduce(array, Reduction(keep=keep, levels=[(r"wl\d", "0"), (r"wl1", "vdd")]))
    assert by_path(stubs)["xc_r1_c0.xa"].nodes == ["bl_0", "0", "0", "0"]


def test_levels_leave_kept_nets_alone(array):
    full, stubs = reduce(array, Reduction(keep=["xc_r0_c0.*"], levels=[(r"wl\d", "vdd"), (r"bl.*", "vdd")]))
    assert by_path(full)["xc_r0_c0.xa"].nodes == ["bl_0", "wl0", "xc_r0_c0.q", "0"]
    named = by_path(stubs)
    assert named["xc_r1_c0.xa"].nodes == ["bl_0", "vdd", "0", "0"]
    assert named["xc_r0_c1.xa"].nodes == ["vdd", "wl0", "0", "0"]


def test_empty_keep_match(array):
    with pytest.raises(NetlistError, match=r"no device matches the kept paths \['xc_r9_c9\.\*'\]"):
        reduce(array, Reduction(keep=["xc_r9_c9.*"]))


# reduction rules on hand-made devices

def nfet(path, nodes, **params):
    return Device(path, nodes, NFET, {"w": "1", "m": "1", **params})


def pfet(path, nodes, **params):
    return Device(path, nodes, PFET, {"w": "1", "m": "1", **params})


def test_default_ties_by_device_type():
    devices = [
        nfet("keep", ["out", "in", "vssd1", "vssd1"]),
        nfet("n_gate", ["out", "ng", "ns", "vssd1"]),
        pfet("p_gate", ["out", "pg", "ps", "vccd1"]),
        nfet("n_source", ["nd", "in", "ns", "vssd1"]),
        pfet("p_source", ["pd", "in", "ps", "vccd1"]),
    ]
    _, stubs = reduce(devices, Reduction(keep=["keep"]))
    named = by_path(stubs)
    assert named["n_gate"].nodes == ["out", "0", "0", "0"]
    assert named["p_gate"].nodes == ["out", "vdd", "vdd", "vdd"]
    assert named["n_source"].nodes == ["0", "in", "0", "0"]
    assert named["p_source"].nodes == ["vdd", "in", "vdd", "vdd"]


def test_source_follows_the_bulk_rail():
    # an n device on the high rail has its source and drain tied there, its gate still off
    devices = [
        nfet("keep", ["out", "in", "vssd1", "vssd1"]),
        nfet("odd", ["out", "g", "s", "vccd1"]),
        pfet("floating", ["out", "g", "s", "nwell"]),
    ]
    _, stubs = reduce(devices, Reduction(keep=["keep"]))
    named = by_path(stubs)
    assert named["odd"].nodes == ["out", "0", "vdd", "vdd"]
    assert named["floating"].nodes == ["out", "vdd", "vdd", "vdd"]


def test_kept_net_keeps_its_name():
    devices = [
        nfet("keep", ["dout[3]", "in", "vssd1", "vssd1"]),
        pfet("load", ["dout[3]", "g", "s", "vccd1"]),
        nfet("sense", ["x", "in", "y", "vssd1"]),
    ]
    full, stubs = reduce(devices, Reduction(keep=["keep"]))
    named = by_path(stubs)
    assert full[0].nodes[0] == "dout_3"
    assert named["load"].nodes[0] == "dout_3"
    assert named["sense"].nodes[1] == "in"
    assert named["sense"].nodes[1] == full[0].nodes[1]


def test_merge_count_and_first_path():
    devices = [nfet("keep", ["out", "in", "vssd1", "vssd1"])]
    devices += [nfet(f"load{index}", ["out", f"g{index}", f"s{index}", "vssd1"]) for index in range(3)]
    devices.append(nfet("wide", ["out", "g", "s", "vssd1"], w="2"))
    devices.append(nfet("double", ["out", "g", "s", "vssd1"], m="2"))
    _, stubs = reduce(devices, Reduction(keep=["keep"]))
    named = by_path(stubs)
    assert sorted(named) == ["load0", "wide"]
    assert named["load0"].params["m"] == "5"
    assert named["wide"].params == {"m": "1", "w": "2"}


@pytest.mark.parametrize("order", [1, -1])
def test_merge_counts_either_order(order):
    loads = [nfet("load_a", ["out", "a", "s", "vssd1"], m="3"), nfet("load_b", ["out", "b", "s", "vssd1"])][::order]
    _, stubs = reduce([nfet("keep", ["out", "in", "vssd1", "vssd1"])] + loads, Reduction(keep=["keep"]))
    stub, = stubs
    assert stub.params["m"] == "4"
    assert stub.path == loads[0].path


def test_supplies_are_not_kept_nets():
    devices = [
        nfet("keep", ["out", "in", "vssd1", "vssd1"]),
        nfet("other", ["x", "y", "vssd1", "vssd1"]),
    ]
    full, stubs = reduce(devices, Reduction(keep=["keep"]))
    assert full[0].nodes == ["out", "in", "0", "0"]
    assert stubs == []


def test_device_lines():
    devices = [nfet("xa.xb", ["d", "g", "s", "b"]), Device("xc", ["1", "2", "3", "4"], PFET, {})]
    assert device_lines(devices, "XS") == [
        f"XS0 d g s b {NFET} w=1 m=1 $ xa.xb",
        f"XS1 1 2 3 4 {PFET} $ xc",
    ]


@pytest.mark.parametrize(
    "net, name",
    [("dout0[12]", "dout0_12"), ("a_n722_276#", "a_n722_276_23"), ("xbank0.bl_0_3", "xbank0.bl_0_3")],
)
def test_spice_name(net, name):
    assert spice_name(net) == name


# stubs that could conduct from a kept net

def test_stub_that_can_conduct_into_an_unstated_node_fails(array):
    # row 1's word line is driven, so its cell on the kept bit line is an open path to its q
    with pytest.raises(NetlistError, match=r"xc_r1_c0\.xa \(xc_r1_c0\.q\)"):
        reduce(array, Reduction(keep=["xc_r0_c0.*", "xd0.*", "xd1.*"]))


def test_stub_that_can_conduct_takes_a_stated_level(array):
    levels = [(r"xc_r1_c\d\.q", "vdd"), (r"xc_r1_c\d\.qb", "0")]
    _, stubs = reduce(array, Reduction(keep=["xc_r0_c0.*", "xd0.*", "xd1.*"], levels=levels))
    named = by_path(stubs)
    assert named["xc_r1_c0.xa"].nodes == ["bl_0", "wl1", "vdd", "0"]
    assert named["xc_r1_c0.xb"].nodes == ["br_0", "wl1", "0", "0"]
