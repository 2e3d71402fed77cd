# Planted faults

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "cases" / "faults"


def bank_labels(path):
    """Band label of each bank pin below the tank, by its x position."""
    labels = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if line.startswith("C {lab_pin.sym}") and int(words[3]) > 0 and "lab=band" in line:
            labels.setdefault(line.split("lab=")[1].rstrip("}"), set()).add(int(words[2]))
    return labels


def test_band_bit_patch_swaps_bits_0_and_1(tmp_path):
    print("applying the swapped band bits to a copy of the oscillator")
    patch = FAULTS / "vco_band_bits_swapped.patch"
    assert patch.read_text().lower().startswith("deliberate test bug")
    (tmp_path / "xschem").mkdir()
    shutil.copy(ROOT / "xschem" / "vco.sch", tmp_path / "xschem" / "vco.sch")
    before = bank_labels(tmp_path / "xschem" / "vco.sch")
    result = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    after = bank_labels(tmp_path / "xschem" / "vco.sch")
    assert after["band0"] == before["band1"]
    assert after["band1"] == before["band0"]
    assert after["band2"] == before["band2"] and after["band3"] == before["band3"]


@pytest.mark.parametrize("patch", sorted(FAULTS.glob("*.patch")), ids=lambda path: path.name)
def test_every_fault_applies_to_the_tree(patch):
    print("checking that", patch.name, "applies")
    assert patch.read_text().lower().startswith("deliberate test bug")
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
