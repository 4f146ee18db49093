import copy
import re
from collections import Counter
from pathlib import Path

import pytest
import yaml

from giet_lattice.primitives import ccpair, mirror
from giet_lattice.srlpf import opamps

ROOT = Path(__file__).resolve().parents[1]
CELLS = opamps.load_cells(ROOT / "cells" / "primitives.yaml")
BLOCKS = {"srlpf4_selector": opamps.SELECTOR, "srlpf4_buffer": opamps.BUFFER, "srlpf4_bias": opamps.BIAS}
GROUPS = [(block, role) for block, amp in BLOCKS.items()
          for role in (("nmirror", "pmirror", "sink") if isinstance(amp, opamps.OpAmp) else ("nmirror", "pmirror"))]

# total width and length of each label's devices, as the op amps were sized before the finger split
DESIGN = {
    "srlpf4_selector": {
        "PAIRA": (40, 3.75), "PAIRB": (40, 3.75), "REF": (8, 4), "TAIL": (48, 4), "SRCSINK": (4, 4),
        "PCASSINK": (4, 4), "SRCDIODE": (8, 20), "SRCA": (64, 20), "SRCB": (64, 20), "NCASSOURCE": (16, 20),
        "PCASA": (10, 1), "PCASB": (10, 1), "PCASDIODE": (1.4, 20), "SINKA": (2, 20), "SINKB": (2, 20),
        "NCASA": (2, 1), "NCASB": (2, 1), "NCASDIODE": (0.5, 20),
    },
    "srlpf4_buffer": {
        "PAIRA": (12, 3.75), "PAIRB": (12, 3.75), "REF": (4, 4), "TAIL": (16, 4), "SRCSINK": (4, 4),
        "PCASSINK": (4, 4), "SRCDIODE": (4, 20), "SRCA": (12, 20), "SRCB": (12, 20), "NCASSOURCE": (8, 20),
        "PCASA": (5, 1), "PCASB": (5, 1), "PCASDIODE": (1.4, 20), "SINKA": (2, 20), "SINKB": (2, 20),
        "NCASA": (2, 1), "NCASB": (2, 1), "NCASDIODE": (0.5, 20),
    },
    "srlpf4_bias": {"REF": (16, 4), "MIRROR": (4, 4), "PDIODE": (4, 20), "SEL": (8, 20), "BUF": (4, 20)},
}
DUMMIES = {"PAIRDUM", "NDUM", "PDUM", "SINKDUM"}


def subcircuits(text):
    """Element lines of every subcircuit, split into fields, by name."""
    found, current = {}, None
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0] == ".subckt":
            current = found.setdefault(fields[1], [])
        elif fields[0] == ".ends":
            current = None
        else:
            current.append(fields)
    return found


def label(fields):
    return re.fullmatch(r"X([A-Z]+?)(\d+)", fields[0]).group(1)


def size(fields):
    values = dict(field.split("=") for field in fields[6:])
    return float(values["w"]), float(values["l"])


def devices_of(elements, labels):
    return [fields for fields in elements if fields[0].startswith("X") and label(fields) in labels]


def comparable(rows, names, inner):
    """Terminals, model and size of each device, nets renamed and inner nodes made anonymous."""
    found = Counter()
    for fields in rows:
        nets = tuple("inner" if net in inner else names.get(net, net) for net in fields[1:5])
        found[nets + (fields[5],) + size(fields)] += 1
    return found


def inner_nodes(rows, ports):
    return {net for fields in rows for net in fields[1:4] if net not in ports}


def cell_params(name, cells=CELLS):
    params = dict(cells[name])
    params.pop("primitive")
    return params


@pytest.fixture(scope="module")
def written():
    return subcircuits(opamps.netlist())


# the committed netlist

def test_committed_netlist_is_the_one_written_from_the_cells():
    assert opamps.NETLIST.read_text() == opamps.netlist()
    assert opamps.NETLIST.read_text().splitlines()[0] == opamps.HEADER


def test_netlist_has_no_multiplier():
    assert " m=" not in opamps.netlist().lower()


@pytest.mark.parametrize("block", sorted(BLOCKS))
def test_split_keeps_every_device_at_its_designed_total_width_and_length(written, block):
    totals = {}
    for fields in written[block]:
        if fields[0].startswith("XCOMP"):
            continue
        name = label(fields)
        if name in DUMMIES:
            continue
        width, length = size(fields)
        total, lengths = totals.get(name, (0.0, set()))
        totals[name] = (total + width, lengths | {length})
    assert sorted(totals) == sorted(DESIGN[block])
    for name, (width, length) in DESIGN[block].items():
        assert totals[name][0] == pytest.approx(width), name
        assert totals[name][1] == {length}, name


# each group against its cell's own subcircuit

@pytest.mark.parametrize("block,role", GROUPS)
def test_group_is_its_cell_as_the_generator_writes_it(written, block, role):
    group = getattr(BLOCKS[block], role)
    params = cell_params(group.cell)
    layout = mirror.plan(**params)
    text = mirror.subckt(group.cell, layout, params["kind"], params.get("cascode", False))
    cell_rows = subcircuits(text)[group.cell]
    rail = opamps.BODY[group.kind]
    ports = {"IN": group.nets[0][1], "VCAS": group.cascode_gate, rail: rail}
    ports.update({f"OUT{k}": net for k, (_, net) in enumerate(group.nets) if k})

    labels = {name for name, _ in group.nets} | set(group.cascodes) | {group.dummy}
    rows = devices_of(written[block], labels)
    cell_inner = inner_nodes(cell_rows, set(ports))
    own_inner = inner_nodes(rows, set(ports.values()))
    assert len(own_inner) == len(cell_inner)
    assert comparable(rows, {}, own_inner) == comparable(cell_rows, ports, cell_inner)


@pytest.mark.parametrize("block,cell", [("srlpf4_selector", opamps.SELECTOR.pair),
                                        ("srlpf4_buffer", opamps.BUFFER.pair)])
def test_pair_is_its_cell_with_dummies_on_the_tail(written, block, cell):
    params = cell_params(cell)
    text = ccpair.subckt(cell, ccpair.plan(**params))
    ports = {"D1": "FA", "D2": "FB", "G1": "INP", "G2": "INN", "S": "TAIL", "VSS": "VSS"}
    cell_rows = subcircuits(text)[cell]
    rows = devices_of(written[block], {"PAIRA", "PAIRB", "PAIRDUM"})
    assert comparable(rows, {}, set()) == comparable(cell_rows, ports, set())


# the parameter file as the one source of sizes

def test_changed_size_in_a_copy_of_the_cells_shows_in_the_netlist(tmp_path):
    cells = copy.deepcopy(CELLS)
    cells["mirror_p_r1_8_8_2_w4_l20_f2"]["width"] = 3
    cells["mirror_n_r1_1_w0p5_l20_f4_c1"]["cascode_length"] = 2
    cells["ccpair_n_w3_l3p75_f4_r1_d1"]["fingers"] = 6
    path = tmp_path / "cells.yaml"
    path.write_text(yaml.safe_dump(cells))
    output = tmp_path / "analog.spice"
    assert opamps.main([str(output), "--cells", str(path)]) == 0
    found = subcircuits(output.read_text())

    sources = devices_of(found["srlpf4_selector"], {"SRCA"})
    assert len(sources) == 16 and {size(fields) for fields in sources} == {(3.0, 20.0)}
    assert {size(fields) for fields in devices_of(found["srlpf4_buffer"], {"SRCA"})} == {(1.0, 20.0)}
    for block in ("srlpf4_selector", "srlpf4_buffer"):
        assert {size(fields) for fields in devices_of(found[block], {"NCASA", "NCASB"})} == {(0.5, 2.0)}
    assert len(devices_of(found["srlpf4_buffer"], {"PAIRA"})) == 6
    assert len(devices_of(found["srlpf4_selector"], {"PAIRA"})) == 8


def test_changed_ratio_in_a_copy_of_the_cells_fails_or_shows(tmp_path):
    cells = copy.deepcopy(CELLS)
    cells["mirror_n_r4_1_w2_l4_f2"]["ratio"] = [4, 2]
    found = subcircuits(opamps.netlist(cells))
    assert len(devices_of(found["srlpf4_bias"], {"MIRROR"})) == 4
    cells["mirror_n_r4_1_w2_l4_f2"]["ratio"] = [4, 1, 1]
    with pytest.raises(opamps.CellError, match="mirror_n_r4_1_w2_l4_f2"):
        opamps.netlist(cells)


@pytest.mark.parametrize("name", ["mirror_n_r2_12_1_1_w1_l4_f4", "mirror_n_r1_1_w0p5_l20_f4_c1",
                                  "mirror_p_r1_2_1_w1_l20_f4", "ccpair_n_w5_l3p75_f8_r2_d1"])
def test_a_cell_missing_from_the_parameter_file_fails(tmp_path, name):
    cells = copy.deepcopy(CELLS)
    del cells[name]
    with pytest.raises(opamps.CellError, match=name):
        opamps.netlist(cells)
    path = tmp_path / "cells.yaml"
    path.write_text(yaml.safe_dump(cells))
    output = tmp_path / "analog.spice"
    assert opamps.main([str(output), "--cells", str(path)]) == 1
    assert not output.exists()


@pytest.mark.parametrize("name,key,value,word", [
    ("mirror_n_r2_12_1_1_w1_l4_f4", "primitive", "ccpair", "not a mirror"),
    ("mirror_n_r2_12_1_1_w1_l4_f4", "kind", "p", "kind 'p'"),
    ("mirror_p_r1_8_8_2_w4_l20_f2", "ratio", [1, 8, 8], "not 4 nets"),
    ("mirror_p_r1_8_8_2_w4_l20_f2", "ratio", [1, 8, 8, 2.5], "whole units"),
    ("mirror_p_r1_8_8_2_w4_l20_f2", "width", "wide", "width"),
    ("mirror_p_r1_8_8_2_w4_l20_f2", "length", -20, "length"),
    ("mirror_n_r4_1_w2_l4_f2", "fingers", 0, "fingers"),
    ("mirror_n_r4_1_w2_l4_f2", "cascode", True, "is cascoded"),
    ("mirror_n_r1_1_w0p5_l20_f4_c1", "cascode", False, "not cascoded"),
    ("mirror_n_r1_1_w0p5_l20_f4_c1", "cascode", "yes", "true or false"),
    ("mirror_n_r1_1_w0p5_l20_f4_c1", "cascode_length", 0, "cascode_length"),
    ("ccpair_n_w5_l3p75_f8_r2_d1", "kind", "p", "kind 'p'"),
    ("ccpair_n_w5_l3p75_f8_r2_d1", "dummies", -1, "dummies"),
])
def test_a_garbled_cell_fails(name, key, value, word):
    cells = copy.deepcopy(CELLS)
    cells[name][key] = value
    with pytest.raises(opamps.CellError, match=word):
        opamps.netlist(cells)


@pytest.mark.parametrize("text", ["", "- a list\n- of lines\n", "cells: [unclosed\n"])
def test_an_unreadable_parameter_file_fails(tmp_path, text):
    path = tmp_path / "cells.yaml"
    path.write_text(text)
    output = tmp_path / "analog.spice"
    assert opamps.main([str(output), "--cells", str(path)]) == 1
    assert not output.exists()


def test_a_missing_parameter_file_fails(tmp_path):
    output = tmp_path / "analog.spice"
    assert opamps.main([str(output), "--cells", str(tmp_path / "none.yaml")]) == 1
    assert not output.exists()
