import pytest
from conftest import load_script

from giet_lattice.sim.post import PostError

caps = load_script("benches/primitives/wiring_caps.py")

PAIR = "ccpair_n_test"


def pair_netlist(values, rail="VSS", extra=""):
    lines = [f".subckt {PAIR} D1 D2 G1 G2 S {rail}",
             f"X0 D1 G1 S {rail} sky130_fd_pr__nfet_01v8 w=5 l=3.75"]
    lines += [f"C{k} {first} {second} {value}" for k, (first, second, value) in enumerate(values)]
    return "\n".join(lines) + extra + "\n.ends\n"


def balanced(rail="VSS"):
    return [("D1", "G1", "3f"), ("D2", "G2", "3f"), ("D1", "S", "4f"), ("S", "D2", "4f"),
            ("G1", rail, "10f"), ("G2", rail, "10f"), ("D1", rail, "2f"), (rail, "D2", "2f"),
            ("D1", "D2", "1f")]


def balanced_values():
    return [(frozenset((a, b)), float(v[:-1])) for a, b, v in balanced()]


def with_value(values, pair, value):
    return [(a, b, value if {a, b} == set(pair) else v) for a, b, v in values]


# numbers

@pytest.mark.parametrize("text,farads", [("4.26829e-15", 4.26829e-15), ("3f", 3e-15), ("0.5p", 5e-13),
                                         ("12fF", 12e-15), ("2e-3p", 2e-15)])
def test_reads_spice_numbers(text, farads):
    assert caps.value(text) == pytest.approx(farads)


@pytest.mark.parametrize("text", ["", "f3", "3x", "-1f", "nan", "1..2f"])
def test_refuses_garbled_numbers(text):
    with pytest.raises(PostError):
        caps.value(text)


# pair

def test_balanced_pair_is_zero():
    figures = caps.pair(pair_netlist(balanced()), PAIR)
    assert figures["sym_pct"] == 0
    assert figures["drain_source_ff_1"] == pytest.approx(4)


def test_pair_on_a_pfet_rail():
    figures = caps.pair(pair_netlist(balanced("VDD"), "VDD"), PAIR)
    assert figures["gate_rail_ff_2"] == pytest.approx(10)


def test_pieces_between_the_same_nets_add_up():
    values = balanced() + [("G1", "D1", "1f")]
    figures = caps.pair(pair_netlist(values), PAIR)
    assert figures["drain_gate_ff_1"] == pytest.approx(4)
    assert figures["drain_gate_pct"] == pytest.approx(100 / 3)


@pytest.mark.parametrize("pair,key", [(("D1", "G1"), "drain_gate_pct"), (("D2", "G2"), "drain_gate_pct"),
                                      (("D1", "S"), "drain_source_pct"), (("D2", "S"), "drain_source_pct"),
                                      (("G1", "VSS"), "gate_rail_pct"), (("G2", "VSS"), "gate_rail_pct"),
                                      (("D1", "VSS"), "drain_rail_pct"), (("D2", "VSS"), "drain_rail_pct")])
def test_either_side_larger_gives_the_same_mismatch(pair, key):
    base = dict(balanced_values())
    value = base[frozenset(pair)] * 1.0501
    figures = caps.pair(pair_netlist(with_value(balanced(), pair, f"{value}f")), PAIR)
    assert figures[key] == pytest.approx(5.01)
    assert figures["sym_pct"] == pytest.approx(5.01)
    assert figures["sym_pct"] > 5


def test_worst_is_the_greatest_in_either_order():
    first = with_value(with_value(balanced(), ("D1", "G1"), "3.3f"), ("G2", "VSS"), "10.4f")
    second = with_value(with_value(balanced(), ("D2", "G2"), "3.3f"), ("G1", "VSS"), "10.4f")
    for values in (first, second):
        figures = caps.pair(pair_netlist(values), PAIR)
        assert figures["sym_pct"] == pytest.approx(10)
        assert figures["gate_rail_pct"] == pytest.approx(4)


def test_a_coupling_between_the_sides_is_not_a_side_pair():
    figures = caps.pair(pair_netlist(with_value(balanced(), ("D1", "D2"), "9f")), PAIR)
    assert figures["sym_pct"] == 0


@pytest.mark.parametrize("values,rail,word", [
    ([(a, b, v) for a, b, v in balanced() if {a, b} != {"D2", "S"}], "VSS", "drain_source"),
    ([], "VSS", "no wiring capacitance"),
    (balanced(), "VDD VSS", "ports"),
    ([(a, b, v) for a, b, v in balanced()], "VSSX", "ports"),
])
def test_pair_refuses_missing_parts(values, rail, word):
    with pytest.raises(PostError, match=word):
        caps.pair(pair_netlist(values, rail), PAIR)


def test_pair_refuses_another_cell_and_a_bad_capacitor():
    with pytest.raises(PostError, match="no subcircuit"):
        caps.pair(pair_netlist(balanced()), "ccpair_other")
    with pytest.raises(PostError, match="no value"):
        caps.pair(pair_netlist(balanced(), extra="\nCbad D1 G1"), PAIR)
    with pytest.raises(PostError, match="no .ends"):
        caps.pair(pair_netlist(balanced()).replace(".ends", ""), PAIR)


# match

MIRROR = "mirror_test"


def mirror_netlist(values):
    lines = [f".subckt {MIRROR} IN OUT1 OUT2 VDD"]
    lines += [f"C{k} {a} {b} {v}" for k, (a, b, v) in enumerate(values)]
    return "\n".join(lines) + "\n.ends\n"


def test_match_totals_count_the_coupling_on_both_nets():
    text = mirror_netlist([("OUT1", "VDD", "10f"), ("OUT2", "VDD", "10.4f"), ("OUT1", "OUT2", "2f"),
                           ("IN", "OUT1", "0.6f")])
    figures = caps.match(text, MIRROR, "OUT1", "out2")
    assert figures["total_ff_1"] == pytest.approx(12.6)
    assert figures["total_ff_2"] == pytest.approx(12.4)
    assert figures["between_ff"] == pytest.approx(2)
    assert figures["match_pct"] == pytest.approx(100 * (12.6 / 12.4 - 1))


@pytest.mark.parametrize("order", [("OUT1", "OUT2"), ("OUT2", "OUT1")])
def test_match_just_past_five_percent_in_either_order(order):
    text = mirror_netlist([("OUT1", "VDD", "10f"), ("OUT2", "VDD", "10.501f")])
    assert caps.match(text, MIRROR, *order)["match_pct"] == pytest.approx(5.01)


@pytest.mark.parametrize("nets,word", [(("OUT1", "OUT3"), "no port"), (("OUT1", "OUT1"), "twice"),
                                       (("OUT1", "IN"), "no capacitance")])
def test_match_refuses(nets, word):
    text = mirror_netlist([("OUT1", "VDD", "10f"), ("OUT2", "VDD", "10f")])
    with pytest.raises(PostError, match=word):
        caps.match(text, MIRROR, *nets)


# command line

def test_command_line(tmp_path, monkeypatch, capsys):
    path = tmp_path / "cell.spice"
    path.write_text(pair_netlist(balanced()))
    assert caps.main(["pair", PAIR, str(path)]) == 0
    assert "sym_pct = 0" in capsys.readouterr().out

    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    assert caps.main(["pair", PAIR]) == 0
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    assert caps.main(["pair", PAIR]) == 1
    monkeypatch.delenv("SIGNOFF_NETLIST")
    assert caps.main(["pair", PAIR]) == 1
    assert caps.main(["pair"]) == 2
    assert caps.main(["match", MIRROR, "OUT1"]) == 2
    assert caps.main(["sum", PAIR]) == 2

    path.write_text("* garbled\n+ D1 G1 3f\n")
    assert caps.main(["pair", PAIR, str(path)]) == 1
