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


@pytest.mark.parametrize("leaf", sorted(PORTS))
def test_no_multiplier_on_own_subcircuits(leaf):
    own = set(PORTS)
    for line in statements(leaf):
        words = line.split()
        if line[0] in "xX" and any(word.lower() in own for word in words):
            assert not any(re.fullmatch(r"m=(?!1$).*", w, re.I) for w in words), line


@pytest.mark.parametrize("leaf", sorted(PORTS))
def test_substrate_tied(leaf):
    # A resistor body left on the symbol's default global net floats in simulation
    assert not any("sub!" in line for line in statements(leaf))
