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
