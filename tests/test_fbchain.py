# Feedback chain bench known-answer tests

import importlib.util
from pathlib import Path

import numpy as np
import pytest

BLOCKS = Path(__file__).resolve().parent.parent / "benches" / "blocks"
T_OSC = 1 / 7.5e9


def load(name):
    spec = importlib.util.spec_from_file_location(name, BLOCKS / (name + ".py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


corner = load("corner")
fbdeck = load("fbdeck")


def test_deck_takes_the_corner_header_and_tank():
    text = (".include ../corners/tt.spice\n.include ../../build/divmux.spice\n"
            ".param tank={tank_tt}\n.param outbuf={outbuf_tt}\n")
    deck = corner.deck_at(text, "slow_cold")
    print(deck)
    assert str(BLOCKS.parent / "corners" / "slow_cold.spice") in deck
    assert "tt.spice" not in deck
    assert ".param tank={tank_slow_cold}" in deck
    assert ".param outbuf={outbuf_slow_cold}" in deck
    assert str(BLOCKS.parent.parent / "build" / "divmux.spice") in deck


def test_deck_without_the_tt_header_is_refused():
    with pytest.raises(ValueError):
        corner.deck_at(".include ../corners/ss_hot.spice\n", "tt")


def test_fb_and_bench_tank_tables_cover_every_corner():
    text = (BLOCKS / "fbdiv.sp").read_text()
    for name in corner.CORNERS:
        print("checking", name)
        assert "tank_%s=" % name in text
        assert "outbuf_%s=" % name in text
        assert (BLOCKS.parent / "corners" / (name + ".spice")).exists()


def tank(time):
    return np.sin(2 * np.pi * time / T_OSC + 0.3)


def test_thirty_cycles_in_each_fb_period():
    time = np.arange(0, 200 * T_OSC, T_OSC / 50)
    edges = (np.arange(6) * 30 + 10.2) * T_OSC
    counts = fbdeck.counts_between(time, tank(time), edges)
    print(counts)
    assert counts.tolist() == [30] * 5


def test_a_missing_fb_edge_shows_as_sixty():
    time = np.arange(0, 200 * T_OSC, T_OSC / 50)
    edges = (np.array([0, 1, 3, 4]) * 30 + 10.2) * T_OSC
    counts = fbdeck.counts_between(time, tank(time), edges)
    print(counts)
    assert counts.tolist() == [30, 60, 30]


def test_uneven_fb_periods_are_counted_one_by_one():
    time = np.arange(0, 200 * T_OSC, T_OSC / 50)
    edges = np.array([10.2, 44.2, 78.2, 108.2]) * T_OSC
    counts = fbdeck.counts_between(time, tank(time), edges)
    print(counts)
    assert counts.tolist() == [34, 34, 30]


def test_chain_leaves_keep_their_device_counts():
    from lepod.deck import device_counts
    build = BLOCKS.parent.parent / "build"
    leaves = {"cmldiv2": 16, "divmux": 23, "tspc15": 61, "tspc8": 37}
    counts = device_counts([build / (leaf + ".spice") for leaf in leaves])
    print(counts)
    assert {leaf: counts[leaf] for leaf in leaves} == leaves
