# Leaf netlist structure

import re
from pathlib import Path

import pytest

from lepod.ports import PORTS

BUILD = Path(__file__).resolve().parent.parent / "build"

# Ideal sources, switches, controlled sources and resistors; capacitors only as wire estimates
IDEAL = re.compile(r"^([vieghfbswar]|c(?!w))", re.I)


def statements(leaf):
    path = BUILD / (leaf + ".spice")
    if not path.exists():
        pytest.fail("%s is not built; run make" % path)
    text = path.read_text().replace("\n+", " ")
    return [line.strip() for line in text.splitlines()
            if line.strip() and not line.lstrip().startswith("*")]


@pytest.mark.parametrize("leaf", sorted(PORTS))
def test_ports_in_order(leaf):
    print("checking", leaf)
    header = [line for line in statements(leaf) if line.lower().startswith(".subckt")]
    assert header, "no subcircuit in %s" % leaf
    assert header[0].split()[1:] == [leaf] + PORTS[leaf].split()


@pytest.mark.parametrize("leaf", sorted(PORTS))
def test_no_ideal_elements(leaf):
    elements = [line for line in statements(leaf) if not line.startswith(".")]
    ideal = [line for line in elements if IDEAL.match(line)]
    assert not ideal, "ideal elements in %s: %s" % (leaf, ideal)


SPICE = Path(__file__).resolve().parent.parent / "spice"
CASES = Path(__file__).resolve().parent / "cases"


def spice_statements(path):
    text = path.read_text().replace("\n+", " ")
    return [line.strip() for line in text.splitlines()
            if line.strip() and not line.lstrip().startswith("*")]


def own_subcircuits(lines):
    return {line.split()[1].lower() for line in lines if line.lower().startswith(".subckt")}


def multiplied_instances(lines, own):
    # An m= other than 1 on an instance of one of our own subcircuits
    found = []
    for line in lines:
        words = line.split()
        if line[0] in "xX" and any(word.lower() in own for word in words):
            if any(re.fullmatch(r"m=(?!1$).*", word, re.I) for word in words):
                found.append(line)
    return found


def top_level_subcircuits():
    own = set(PORTS)
    for path in sorted(SPICE.glob("*.sp")):
        own |= own_subcircuits(spice_statements(path))
    return own


@pytest.mark.parametrize("leaf", sorted(PORTS))
def test_no_multiplier_on_own_subcircuits(leaf):
    assert not multiplied_instances(statements(leaf), top_level_subcircuits())


@pytest.mark.parametrize("path", sorted(SPICE.glob("*.sp")), ids=lambda path: path.name)
def test_no_multiplier_in_top_level(path):
    print("checking", path.name)
    assert not multiplied_instances(spice_statements(path), top_level_subcircuits())


def test_multiplier_case_is_found():
    lines = spice_statements(CASES / "multiplier.sp")
    found = multiplied_instances(lines, own_subcircuits(lines) | set(PORTS))
    assert [line.split()[0] for line in found] == ["xtwice", "xcontinued"]


@pytest.mark.parametrize("leaf", sorted(PORTS))
def test_substrate_tied(leaf):
    # A resistor body left on the symbol's default global net floats in simulation
    assert not any("sub!" in line for line in statements(leaf))


def devices(lines):
    """Name, nodes, model and parameters of each subcircuit instance."""
    found = []
    for line in lines:
        words = line.split()
        if line[0] not in "xX":
            continue
        parameters = dict(word.split("=", 1) for word in words if "=" in word)
        plain = [word for word in words[1:] if "=" not in word]
        found.append((words[0], plain[:-1], plain[-1], parameters))
    return found


def bank_areas(lines):
    """Tank MIM area (um2) that each band bit switches, through its inverter and switch."""
    parts = devices(lines)
    mos = [part for part in parts if re.fullmatch(r"sg13_lv_[np]mos", part[2])]
    areas = {}
    for bit in range(4):
        band = "band%d" % bit
        inverter = {nodes[0] for _, nodes, _, _ in mos if nodes[1] == band}
        assert len(inverter) == 1, "%s drives %s, not one inverter output" % (band, inverter)
        switches = [nodes for _, nodes, _, _ in mos if nodes[1] in inverter]
        assert len(switches) == 1, "%s gates %d switches" % (inverter, len(switches))
        plates = {switches[0][0], switches[0][2]}
        biased = {nodes[1] for name, nodes, model, _ in parts
                  if model == "rppd" and nodes[0] in plates}
        # Off plates are held by a divider from the band line to vss
        assert band in biased and biased <= {band, "vss"}, \
            "the plates of %s are biased from %s" % (band, biased)
        areas[bit] = sum(float(values["w"]) * float(values["l"]) * 1e12
                         for _, nodes, model, values in parts
                         if model == "cap_cmim" and set(nodes) & plates
                         and set(nodes) & {"tp", "tn"})
    return areas


def binary_weighting_errors(areas, tolerance=0.1):
    """Bits whose switched area is not twice the next lower bit's."""
    return ["bit %d switches %.1f um2 against %.1f for bit %d"
            % (bit, areas[bit], areas[bit - 1], bit - 1)
            for bit in range(1, 4) if abs(areas[bit] / areas[bit - 1] / 2 - 1) > tolerance]


def swap_words(lines, first, second):
    swapped = {first: second, second: first}
    return [" ".join(swapped.get(word, word) for word in line.split()) for line in lines]


def test_band_bank_binary_weighted():
    areas = bank_areas(statements("vco"))
    print("switched MIM area by band bit:", areas)
    assert not binary_weighting_errors(areas)


@pytest.mark.parametrize("first, second", [("band0", "band1"), ("band1", "band0"),
                                           ("band2", "band3")])
def test_swapped_band_bits_are_found(first, second):
    # Swap two bits of the built bank wherever they are named: the inverters and plate
    # resistors then follow the other bit, so its plates carry the wrong weight
    print("swapping", first, "and", second, "in the bank")
    lines = swap_words(statements("vco"), first, second)
    assert binary_weighting_errors(bank_areas(lines))


def test_weighting_tolerance_holds_a_halved_step():
    assert binary_weighting_errors({0: 20.0, 1: 40.0, 2: 80.0, 3: 80.0})
    assert binary_weighting_errors({0: 40.0, 1: 40.0, 2: 80.0, 3: 160.0})
    assert not binary_weighting_errors({0: 20.4, 1: 39.7, 2: 78.7, 3: 157.2})


def top_instances():
    lines = spice_statements(SPICE / "lepod_top.sp")
    return [line.split() for line in lines if line[0] in "xX"]


def test_pump_nets_join_only_the_detector_and_the_pump():
    # A pump net that shares its name with another block's net joins the two blocks
    instances = {words[0]: words for words in top_instances()}
    for port in (3, 4):
        net = instances["xpfd"][port]
        users = sorted(words[0] for words in instances.values() if net in words[1:-1])
        print(net, "joins", users)
        assert users == ["xcp", "xpfd"]
