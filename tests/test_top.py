"""Analog top connectivity"""

from pathlib import Path

import pytest

from jujube import netlist

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "circuits/top/analog.sp"
TOP_NAME = "jujube_strobe_analog"
CELLS = ("dco", "clkbuf", "resampler", "tdc", "early_replica", "refbuf", "prescaler")


def pins(top_text):
    """Each instance of the top as (name, cell, {pin: net}), with the cells' own port names."""
    ports = {}
    for cell in CELLS:
        ports.update(netlist.ports((ROOT / "circuits" / f"{cell}.sp").read_text()))
    placed = []
    for words in netlist.subcircuits(top_text)[TOP_NAME]:
        if words[0][0].lower() != "x":
            continue
        cell = netlist.instance_target(words)
        nets = [word for word in words[1:] if "=" not in word][:-1]
        assert len(nets) == len(ports[cell]), f"{words[0]} has {len(nets)} nets for {len(ports[cell])} ports"
        placed.append((words[0].lower(), cell, dict(zip(ports[cell], nets))))
    return placed


def check_count_clock(top_text):
    """Refuse a top whose prescaler is missing, miswired or hung on a ring node."""
    top_ports = netlist.ports(top_text)[TOP_NAME]
    placed = pins(top_text)
    for port in ("presc_en", "count_clk"):
        if port not in top_ports:
            raise AssertionError(f"the analog top has no {port} port")

    # Find the one prescaler and its nets
    prescalers = [pins_of for _, cell, pins_of in placed if cell == "prescaler"]
    if len(prescalers) != 1:
        raise AssertionError(f"the analog top places {len(prescalers)} prescalers")
    prescaler = prescalers[0]
    if (prescaler["en"], prescaler["out"], prescaler["vdd"], prescaler["vss"]) != \
            ("presc_en", "count_clk", "vdd", "vss"):
        raise AssertionError(f"the prescaler is wired {prescaler}")

    # Trace its clock back through one phase buffer to the ring
    dco = next(pins_of for _, cell, pins_of in placed if cell == "dco")
    phases = {dco[f"ph{k}"] for k in range(8)}
    drivers = [pins_of for _, cell, pins_of in placed if cell == "clkbuf" and pins_of["out"] == prescaler["in"]]
    if len(drivers) != 1 or drivers[0]["in"] not in phases:
        raise AssertionError(f"the prescaler's clock {prescaler['in']} is not a buffered ring phase")

    # Load every ring node with exactly one buffer input
    for phase in sorted(phases):
        loads = [(name, cell, pin) for name, cell, pins_of in placed for pin, net in pins_of.items()
                 if net == phase and cell != "dco"]
        if [(cell, pin) for _, cell, pin in loads] != [("clkbuf", "in")]:
            raise AssertionError(f"ring node {phase} carries {loads}")
    return prescaler


def test_prescaler_counts_a_buffered_ring_phase():
    prescaler = check_count_clock(TOP.read_text())
    print(f"prescaler: {prescaler}")


def test_a_top_without_a_prescaler_fails():
    text = TOP.read_text()
    kept = "\n".join(line for line in text.splitlines() if not line.lower().startswith("xpresc "))
    with pytest.raises(AssertionError, match="places 0 prescalers"):
        check_count_clock(kept)


def test_a_prescaler_on_a_ring_node_fails():
    text = TOP.read_text()
    line = next(line for line in text.splitlines() if line.lower().startswith("xpresc "))
    moved = text.replace(line, line.replace(line.split()[1], "ph4", 1))
    with pytest.raises(AssertionError, match="not a buffered ring phase"):
        check_count_clock(moved)


def test_a_tied_enable_fails():
    text = TOP.read_text()
    line = next(line for line in text.splitlines() if line.lower().startswith("xpresc "))
    words = line.split()
    words[2] = "vss"
    with pytest.raises(AssertionError, match="wired"):
        check_count_clock(text.replace(line, " ".join(words)))


def test_a_second_load_on_a_ring_node_fails():
    text = TOP.read_text().replace(".ends jujube_strobe_analog", "Xextra ph2 extra vdda vss clkbuf\n.ends jujube_strobe_analog")
    with pytest.raises(AssertionError, match="ring node ph2"):
        check_count_clock(text)
