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


NOISE = """noise of a divider
V1 a 0 dc 1 ac 1
R1 a b 1k
R2 b 0 3k
.control
op
noise v(b) {source} lin 2 1k 2k
{read}
.endc
.end
"""

SPOT = 'setplot noise1\nlet spot = onoise_spectrum[0]\necho "spot = $&spot"'


def test_a_good_noise_run_reads_the_divider_noise(tmp_path):
    print("the divider's output noise is that of 750 Ohm, sqrt(4 k T R) at 27 C")
    values = spice.run_deck(NOISE.format(source="V1", read=SPOT), tmp_path, "noise", expect=["spot"])
    expected = (4 * 1.380649e-23 * 300.15 * 750) ** 0.5
    print(f"spot {values['spot']:.4g} V/rtHz, expected {expected:.4g}")
    assert values["spot"] == pytest.approx(expected, rel=0.01, abs=0)


def test_an_aborted_noise_run_fails_on_its_text(tmp_path):
    print("a noise run whose input source is missing aborts; the deck quits with code 0 and still prints a figure")
    deck = NOISE.format(source="Vmissing", read='let spot = 1\necho "spot = $&spot"\nquit 0')
    with pytest.raises(spice.SimulationError, match="noise simulation"):
        spice.run_deck(deck, tmp_path, "noise", expect=["spot"])


def test_an_aborted_noise_run_fails_without_quit(tmp_path):
    print("the same run without quit exits 1 and fails")
    deck = NOISE.format(source="Vmissing", read='let spot = 1\necho "spot = $&spot"')
    with pytest.raises(spice.SimulationError):
        spice.run_deck(deck, tmp_path, "noise", expect=["spot"])


def test_figures_of_reads_only_name_value_lines():
    text = "vb = 0.75\nnote: x = y\n  tpd_ps = -1.5e-3 \nbroken = \n"
    assert spice.figures_of(text) == {"vb": 0.75, "tpd_ps": -1.5e-3}


# Free cores for a bench's parallel runs

def test_free_cores_from_the_load():
    assert spice.free_cores("2.00 1.50 1.00 3/400 999", cores=8) == 4
    assert spice.free_cores("5.40 1.50 1.00 2/400 999", cores=8) == 2
    assert spice.free_cores("9.80 7.50 6.00 12/400 999", cores=8) == 1


def test_free_cores_takes_the_busier_figure_in_both_orders():
    assert spice.free_cores("1.00 1.00 1.00 7/400 999", cores=8) == 2
    assert spice.free_cores("6.00 1.00 1.00 2/400 999", cores=8) == 2


def test_free_cores_on_a_garbled_or_missing_load():
    assert spice.free_cores("", cores=8) == 1
    assert spice.free_cores("busy", cores=8) == 1
    assert spice.free_cores("1.0 1.0 1.0 x/400 1", cores=8) == 1


def test_jobs_free_reads_the_load(monkeypatch):
    monkeypatch.setenv("JUJUBE_JOBS", "free")
    monkeypatch.setattr(spice, "free_cores", lambda: 3)
    assert spice.jobs() == 3
    monkeypatch.setenv("JUJUBE_JOBS", "2")
    assert spice.jobs() == 2
