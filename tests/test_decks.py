"""Tests that the benches follow the link's own netlist."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def subcircuit(path, name):
    """Instance lines of one subcircuit, continuation lines joined, as {instance: tokens}."""
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    body, inside = {}, False
    for line in lines:
        tokens = line.split("$")[0].split()
        if not tokens:
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt" and tokens[1] == name:
            inside = True
        elif keyword == ".ends" and inside:
            return body
        elif inside and keyword.startswith("x"):
            body[keyword] = tokens[1:]
    raise AssertionError(f"no subcircuit {name} in {path.name}")


def test_startup_receiver_has_the_link_blocks_and_wires():
    print("comparing the startup bench's receiver with cells/link.spice")
    link = subcircuit(ROOT / "cells" / "link.spice", "link")
    receiver = subcircuit(ROOT / "benches" / "startup.sp", "receiver")
    assert set(link) == set(receiver)
    for instance, tokens in link.items():
        # Each block is the same cell with the same number of pins
        assert receiver[instance][-1] == tokens[-1], instance
        assert len(receiver[instance]) == len(tokens), instance

    # The wire loads are the link's own, on the same nets
    assert receiver["xwires"] == link["xwires"]


def test_subcircuit_reader_fails_on_a_missing_name(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.subckt other a b\nx1 a b cell\n.ends other\n")
    try:
        subcircuit(deck, "link")
    except AssertionError as error:
        assert "no subcircuit link" in str(error)
    else:
        raise AssertionError("a missing subcircuit was read")
