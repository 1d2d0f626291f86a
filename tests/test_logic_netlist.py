import pytest

import benches.logic as logic
from benches.logic import late_net_flops, liberty_cells, netlist_instances, routed_check
from flow.timing import liberty


@pytest.fixture(scope="module")
def kit():
    return liberty("slow").read_text()


def channel(name, last_readers, done_readers):
    """One channel's late flops, the code's last bit as their OR, and the CLK flops that read them."""
    lines = [
        f" sg13g2_dfrbpq_1 \\channel_{name}.lsb$_DFF_PP0_  (.RESET_B(rst), .D(code0_{name}), .Q(lsb_{name}),"
        f" .CLK(OUT{name.upper()}_P));",
        f" sg13g2_dfrbpq_1 \\channel_{name}.token[1]$_DFF_PP0_  (.RESET_B(rst), .D(t2_{name}), .Q(t1_{name}),"
        f" .CLK(ready_{name}));",
        f" sg13g2_dfrbpq_1 \\channel_{name}.token[0]$_DFF_PP0_  (.RESET_B(rst), .D(t1_{name}), .Q(DONE_{name.upper()}),"
        f" .CLK(ready_{name}));",
        f" sg13g2_or2_1 _or_{name}_ (.A(lsb_{name}), .B(t1_{name}), .X(code0_{name}));",
        f" sg13g2_inv_1 _inv_{name}_ (.A(DONE_{name.upper()}), .Y(done_n_{name}));",
    ]
    for index in range(last_readers):
        lines.append(f" sg13g2_dfrbpq_1 last_{name}_{index} (.RESET_B(rst), .D(code0_{name}), .Q(q_{name}_{index}),"
                     f" .CLK(clknet_leaf));")
    for index in range(done_readers):
        lines.append(f" sg13g2_dfrbpq_1 done_{name}_{index} (.RESET_B(rst), .D(done_n_{name}),"
                     f" .Q(d_{name}_{index}), .CLK(clknet_leaf_n));")
    # a flop on another clock reads the last bit too, and does not count
    lines.append(f" sg13g2_dfrbpq_1 other_{name} (.RESET_B(rst), .D(code0_{name}), .Q(o_{name}), .CLK(ready_{name}));")
    return lines


def netlist(counts_a=(1, 1), counts_b=(1, 1)):
    lines = ["module tiadc_logic (CLK, OUTA_P, OUTB_P);", " input CLK;", " wire clknet_leaf;",
             " sg13g2_buf_8 clkbuf_0 (.A(CLK),", "    .X(clknet_leaf));",
             " sg13g2_inv_2 clkinv_0 (.A(clknet_leaf), .Y(clknet_leaf_n));"]
    lines += channel("a", *counts_a) + channel("b", *counts_b)
    return "\n".join(lines + ["endmodule"]) + "\n"


def test_kit_cells(kit):
    cells = liberty_cells(kit)
    flop = cells["sg13g2_dfrbpq_1"]
    assert flop["sequential"] and flop["clock"] == {"CLK"}
    assert flop["input"] == {"CLK", "D", "RESET_B"} and flop["output"] == {"Q"}
    mux = cells["sg13g2_mux2_1"]
    assert not mux["sequential"] and mux["input"] == {"A0", "A1", "S"} and mux["output"] == {"X"}


def test_escaped_names_and_multiline_pins():
    instances = netlist_instances(netlist())
    names = {name: (cell, pins) for cell, name, pins in instances}
    assert names["channel_a.lsb$_DFF_PP0_"] == ("sg13g2_dfrbpq_1", {"RESET_B": "rst", "D": "code0_a", "Q": "lsb_a",
                                                                     "CLK": "OUTA_P"})
    assert names["clkbuf_0"][1] == {"A": "CLK", "X": "clknet_leaf"}


def test_one_flop_each(kit):
    assert late_net_flops(netlist(), kit) == {("last_bit", "a"): 1, ("done", "a"): 1,
                                               ("last_bit", "b"): 1, ("done", "b"): 1}


@pytest.mark.parametrize("counts_a, counts_b", [((8, 1), (1, 3)), ((1, 3), (8, 1))])
def test_counts_follow_each_channel(kit, counts_a, counts_b):
    counts = late_net_flops(netlist(counts_a, counts_b), kit)
    assert (counts[("last_bit", "a")], counts[("done", "a")]) == counts_a
    assert (counts[("last_bit", "b")], counts[("done", "b")]) == counts_b


def test_a_missing_late_flop_fails(kit):
    text = netlist().replace("channel_b.token[0]$_DFF_PP0_", "renamed_flop")
    with pytest.raises(ValueError, match="channel b"):
        late_net_flops(text, kit)


def test_an_unknown_cell_fails(kit):
    text = netlist().replace("sg13g2_or2_1", "nokit_or2")
    with pytest.raises(ValueError, match="nokit_or2"):
        late_net_flops(text, kit)


def test_a_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "NETLIST", tmp_path / "6_final.v")
    with pytest.raises(RuntimeError, match="missing"):
        routed_check(tmp_path)
