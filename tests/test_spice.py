"""ngspice run tests"""

import pytest

from jujube import spice

GOOD = """divider
V1 a 0 1
R1 a b 1k
R2 b 0 3k
.control
op
let half = v(b)
echo "vb = $&half"
.endc
.end
"""


def test_figures_of_a_good_run(tmp_path):
    values = spice.run_deck(GOOD, tmp_path, "good", expect=["vb"])
    assert values["vb"] == pytest.approx(0.75)


def test_a_failed_measure_fails(tmp_path):
    deck = GOOD.replace("op\n", "tran 1n 10n\nmeas tran late when v(b)=2 rise=1\necho \"late = $&late\"\n")
    with pytest.raises(spice.SimulationError):
        spice.run_deck(deck, tmp_path, "measure")


def test_a_missing_figure_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run_deck(GOOD, tmp_path, "missing", expect=["vb", "va"])


def test_an_unknown_subcircuit_fails(tmp_path):
    deck = GOOD.replace("R2 b 0 3k", "X2 b 0 nothing")
    with pytest.raises(spice.SimulationError):
        spice.run_deck(deck, tmp_path, "subcircuit")


def test_figures_of_reads_only_name_value_lines():
    text = "vb = 0.75\nnote: x = y\n  tpd_ps = -1.5e-3 \nbroken = \n"
    assert spice.figures_of(text) == {"vb": 0.75, "tpd_ps": -1.5e-3}
