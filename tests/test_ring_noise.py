"""Ring phase noise tests"""

from pathlib import Path

import numpy as np
import pytest

from jujube import ring_noise, spice
from jujube.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 1 / 3.2e9
POINTS = 24
TAU = np.arange(POINTS) * PERIOD / POINTS
ANGLE = 2 * np.pi * TAU / PERIOD


# Combination

def test_white_from_sinusoidal_isf():
    print("sinusoidal ISF of rms 3e13/sqrt2 and dc 1e12 under white noise")
    isf = 3e13 * np.sin(ANGLE) + 1e12
    density = np.full(POINTS, 2e-23)
    expected = ((3e13) ** 2 / 2 + (1e12) ** 2) * 2e-23 / (2 * np.pi) ** 2
    assert ring_noise.white_coefficient(isf, density) == pytest.approx(expected, rel=1e-9)


def test_white_follows_the_bias():
    print("noise present only where the ISF is large counts twice the average")
    isf = 3e13 * np.cos(ANGLE)
    density = 2e-23 * (1 + np.cos(2 * ANGLE))
    expected = (3e13) ** 2 * 2e-23 * (1 / 2 + 1 / 4) / (2 * np.pi) ** 2
    assert ring_noise.white_coefficient(isf, density) == pytest.approx(expected, rel=1e-9)


def test_flicker_from_isf_dc():
    print("flicker takes the square of the cycle average of h sqrt(K)")
    isf = 3e13 * np.cos(ANGLE) + 1e12
    flicker = np.full(POINTS, 4e-16)
    expected = (1e12) ** 2 * 4e-16 / (2 * np.pi) ** 2
    assert ring_noise.flicker_coefficient(isf, flicker) == pytest.approx(expected, rel=1e-9)


def test_flicker_of_a_modulated_source():
    print("a source on for half of each cycle gives the ISF's first harmonic a dc term")
    isf = 3e13 * np.cos(ANGLE)
    flicker = 4e-16 * (1 + np.cos(ANGLE)) ** 2
    expected = (3e13 / 2) ** 2 * 4e-16 / (2 * np.pi) ** 2
    assert ring_noise.flicker_coefficient(isf, flicker) == pytest.approx(expected, rel=1e-9)
    # The sign of the modulation flips the sign of the sum, not its square
    flipped = 4e-16 * (1 - np.cos(ANGLE)) ** 2
    assert ring_noise.flicker_coefficient(isf, flipped) == pytest.approx(expected, rel=1e-9)


def test_coloured_source_reads_each_harmonic():
    print("a source rising with frequency weighs the second harmonic four times the first")
    isf = 3e13 * np.cos(ANGLE) + 1e13 * np.sin(2 * ANGLE) + 5e12
    expected = ((3e13) ** 2 / 2 * 1e-23 + (1e13) ** 2 / 2 * 4e-23) / (2 * np.pi) ** 2
    coefficient = ring_noise.colored_coefficient(isf, PERIOD, lambda f: 1e-23 * (f * PERIOD) ** 2)
    assert coefficient == pytest.approx(expected, rel=1e-9)


def test_coloured_white_matches_white():
    print("a flat source through the harmonics and the dc equals the white sum")
    isf = 3e13 * np.cos(ANGLE) + 1e13 * np.cos(3 * ANGLE) + 2e12
    flat = ring_noise.colored_coefficient(isf, PERIOD, lambda f: np.full_like(f, 2e-23))
    assert flat == pytest.approx(ring_noise.white_coefficient(isf, np.full(POINTS, 2e-23)), rel=1e-9)


def test_coloured_source_blocked_at_dc_drops_the_isf_dc():
    print("a source with nothing at dc leaves out the ISF's dc term")
    isf = 3e13 * np.cos(ANGLE) + 2e12
    blocked = ring_noise.colored_coefficient(isf, PERIOD, lambda f: np.where(f > 0, 2e-23, 0.0))
    assert blocked == pytest.approx((3e13) ** 2 / 2 * 2e-23 / (2 * np.pi) ** 2, rel=1e-9)


def test_integrated_jitter_known_answer():
    print("white phase noise of 1000 rad^2 Hz at 3.2 GHz from 10 kHz to 200 MHz")
    expected = np.sqrt(1000 * (1 / 1e4 - 1 / 2e8)) / (2 * np.pi * 3.2e9)
    assert ring_noise.integrated_jitter(1000, 0, 3.2e9) == pytest.approx(expected, rel=1e-9, abs=0)
    frequency = np.geomspace(1e4, 2e8, 200001)
    density = ring_noise.phase_noise(1000, 2e9, frequency)
    numeric = np.sqrt(np.trapezoid(density, frequency)) / (2 * np.pi * 3.2e9)
    assert ring_noise.integrated_jitter(1000, 2e9, 3.2e9) == pytest.approx(numeric, rel=1e-4, abs=0)


@pytest.mark.parametrize("isf, noise", [
    (np.ones(3), np.ones(3)),
    (np.ones(POINTS), np.ones(POINTS - 1)),
    (np.ones((2, POINTS)), np.ones((2, POINTS))),
])
def test_mismatched_grids_fail(isf, noise):
    print("ISF and noise on different grids are refused")
    with pytest.raises(MeasurementError):
        ring_noise.white_coefficient(isf, noise)
    with pytest.raises(MeasurementError):
        ring_noise.flicker_coefficient(isf, noise)


# Phase shifts from crossings

def ring_waves(period, jumps, stop, points=60000):
    """Eight phases 45 degrees apart, with phase jumps of (time, radians) applied as steps."""
    time = np.linspace(0, stop, points)
    phase = 2 * np.pi * time / period
    for moment, radians in jumps:
        phase = phase + radians * (time >= moment)
    nodes = [0.35 * (1 + np.sin(phase - k * np.pi / 4)) for k in range(8)]
    return time, np.column_stack(nodes)


def test_phase_jumps_are_read_back():
    print("jumps of +0.02, -0.03, +0.01 and -0.015 rad read back within 2%")
    period = 312.5e-12
    moments = np.array([2.3, 3.9, 5.4, 6.8]) * period
    radians = np.array([0.02, -0.03, 0.01, -0.015])
    time, nodes = ring_waves(period, list(zip(moments, radians)), 9 * period)
    types = ring_noise.crossings(time, nodes, 0.35)
    fit = ring_noise.fit_shifts(types, moments, 0.5 * period, 0.3 * period)
    assert fit["period"] == pytest.approx(period, rel=1e-4, abs=0)
    charges = np.full(4, 1e-16)
    phase, sensitivity = ring_noise.isf_points(fit, moments, charges)
    assert sensitivity * 1e-16 == pytest.approx(radians, rel=0.02)
    # Phases count from ph0's rising crossing, which the earlier jumps have moved
    before = np.concatenate([[0.0], np.cumsum(radians)[:-1]])
    expected = np.mod(moments + before * period / (2 * np.pi), period)
    assert phase == pytest.approx(expected, abs=1e-3 * period)


def test_negative_charge_flips_the_sign():
    print("the same advance from a negative charge is a negative sensitivity")
    period = 312.5e-12
    time, nodes = ring_waves(period, [(2.5 * period, 0.02)], 5 * period)
    fit = ring_noise.fit_shifts(ring_noise.crossings(time, nodes, 0.35), [2.5 * period], 0.5 * period, 0.3 * period)
    _, positive = ring_noise.isf_points(fit, [2.5 * period], [1e-16])
    _, negative = ring_noise.isf_points(fit, [2.5 * period], [-1e-16])
    assert positive[0] > 0 > negative[0]
    assert positive[0] == pytest.approx(-negative[0])


def test_a_kick_with_no_crossing_after_it_fails():
    print("a kick after the last usable crossing is refused")
    period = 312.5e-12
    time, nodes = ring_waves(period, [], 4 * period)
    types = ring_noise.crossings(time, nodes, 0.35)
    with pytest.raises(MeasurementError):
        ring_noise.fit_shifts(types, [2 * period, 3.95 * period], 0.5 * period, 0.3 * period)


def test_garbled_crossings_fail():
    print("a crossing list holding NaN is refused")
    period = 312.5e-12
    time, nodes = ring_waves(period, [], 6 * period)
    types = ring_noise.crossings(time, nodes, 0.35)
    types[3] = np.concatenate([types[3], [np.nan]])
    with pytest.raises(MeasurementError):
        ring_noise.fit_shifts(types, [3 * period], 0.5 * period, 0.3 * period)


def test_periodic_reading_and_gaps():
    print("a sampled sine is read between its samples, and a sparse set of phases is refused")
    values = np.sin(ANGLE) + 0.5 * np.cos(3 * ANGLE)
    moments = np.array([0.13, 0.61, 0.97]) * PERIOD
    expected = np.sin(2 * np.pi * moments / PERIOD) + 0.5 * np.cos(6 * np.pi * moments / PERIOD)
    assert ring_noise.periodic_at(values, PERIOD, moments) == pytest.approx(expected, abs=1e-9)
    with pytest.raises(MeasurementError):
        ring_noise.on_grid(TAU[:12], values[:12], PERIOD, POINTS)


def test_schedule_spreads_kicks_over_one_cycle():
    print("24 kicks cover every phase point once, 0.54 to 0.88 periods apart, with crossings between them")
    kicks = ring_noise.schedule(PERIOD, 0.3 * PERIOD)
    main = kicks[:POINTS]
    assert sorted(kick[1] for kick in main) == list(range(POINTS))
    centres = np.array([kick[3] for kick in kicks])
    gaps = np.diff(centres) / PERIOD
    assert np.all(gaps >= ring_noise.SPACING_PERIODS - ring_noise.KICK_GRID_S / PERIOD)
    assert np.all(gaps > ring_noise.RECOVERY_PERIODS + 0.15)
    assert gaps.min() == pytest.approx(13 / 24, abs=0.01) and gaps.max() == pytest.approx(21 / 24, abs=0.01)
    assert (centres[-1] - centres[0]) / PERIOD == pytest.approx(24 * 13 / 24 + 6 * 0.75 + 21 / 24, abs=0.01)
    nominal = np.array([kick[1] for kick in kicks]) * PERIOD / POINTS
    misses = np.mod(centres - 0.3 * PERIOD - nominal + PERIOD / 2, PERIOD) - PERIOD / 2
    assert np.all(np.abs(misses) <= ring_noise.KICK_GRID_S / 2 + 1e-18)


# Device noise

def test_split_white_and_flicker():
    print("2e-23 A^2/Hz white plus 3e-16 A^2 / f split back into its parts")
    frequency = np.geomspace(1e3, 1e10, 29)
    white, flicker = ring_noise.split_spectrum(frequency, 2e-23 + 3e-16 / frequency)
    assert white == pytest.approx(2e-23, rel=1e-6, abs=0)
    assert flicker == pytest.approx(3e-16, rel=1e-6, abs=0)


def test_split_white_only():
    print("a flat spectrum has no flicker part")
    frequency = np.geomspace(1e3, 1e10, 29)
    white, flicker = ring_noise.split_spectrum(frequency, np.full(29, 5e-24))
    assert white == pytest.approx(5e-24, rel=1e-6, abs=0)
    assert flicker == pytest.approx(0, abs=1e-30)


@pytest.mark.parametrize("density", [
    np.full(29, np.nan),
    -np.ones(29) * 1e-23,
    1e-23 * (1 + (np.geomspace(1e3, 1e10, 29) / 1e6) ** -2),
])
def test_garbled_spectrum_fails(density):
    print("a NaN, negative or 1/f^2 spectrum is refused")
    with pytest.raises(MeasurementError):
        ring_noise.split_spectrum(np.geomspace(1e3, 1e10, 29), density)


def test_missing_noise_output_fails(tmp_path):
    print("a missing noise file is a simulation failure")
    with pytest.raises(spice.SimulationError):
        ring_noise.read_spectrum(tmp_path / "main_n_00.txt")


def test_garbled_noise_output_fails(tmp_path):
    print("a noise file with text where numbers belong is refused")
    path = tmp_path / "main_n_00.txt"
    path.write_text("1e3 2e-11\n1e4 broken\n")
    with pytest.raises(MeasurementError):
        ring_noise.read_spectrum(path)
    path.write_text("1e3\n1e4\n")
    with pytest.raises(MeasurementError):
        ring_noise.read_spectrum(path)


def fake_noise_run(skip=None, log="Doing analysis at TEMP = 25\n"):
    frequency = np.geomspace(1e3, 1e10, 29)

    def run(deck, folder, name, timeout=3600, expect=()):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "noise.log").write_text(log)
        for device in ring_noise.DEVICES:
            for k in range(4):
                if (device, k) != skip:
                    np.savetxt(folder / f"{device}_{k:02d}.txt",
                               np.column_stack([frequency, np.sqrt(2e-23 + 3e-16 / frequency)]))
        np.savetxt(folder / "switch.txt", np.column_stack([frequency, np.full(29, 1e-12)]))
        return {"switch_current": -1e-6}

    return run


ENV = {"vdd": 0.7, "header": "h.spice", "netlist": ROOT / "circuits/dco.sp"}
VOLTAGES = {f"ph{k}": np.linspace(0, 0.7, 4) for k in range(8)}


def test_device_noise_reads_a_clean_run(tmp_path, monkeypatch):
    print("a complete noise run splits into 2e-23 white and 3e-16 flicker at every point")
    monkeypatch.setattr(spice, "run_deck", fake_noise_run())
    white, flicker, switch_white, resistance = ring_noise.device_noise(ENV, tmp_path, VOLTAGES)
    assert white["keeper_p"] == pytest.approx(np.full(4, 2e-23), rel=1e-6, abs=0)
    assert flicker["main_n"] == pytest.approx(np.full(4, 3e-16), rel=1e-6, abs=0)
    assert switch_white == pytest.approx(1e-24, rel=1e-6, abs=0)
    assert resistance == pytest.approx(ring_noise.SWITCH_DROP_V / 1e-6)


def test_device_noise_fails_on_a_missing_sweep(tmp_path, monkeypatch):
    print("a noise run that leaves one bias point unwritten is a failure")
    monkeypatch.setattr(spice, "run_deck", fake_noise_run(skip=("keeper_p", 2)))
    with pytest.raises(spice.SimulationError):
        ring_noise.device_noise(ENV, tmp_path, VOLTAGES)


def test_device_noise_fails_on_an_aborted_sweep(tmp_path, monkeypatch):
    print("a sweep that ngspice aborted fails even when every file is there")
    monkeypatch.setattr(spice, "run_deck", fake_noise_run(log="noise simulation(s) aborted\n"))
    with pytest.raises(spice.SimulationError):
        ring_noise.device_noise(ENV, tmp_path, VOLTAGES)


# Bank switches

SLICE = """
.subckt dco_slice node c0 c1 c2 h0 h1 h2 h3 vdda vss
Cb0 node x0 {1f*cap_scale}
Nb0 x0 c0 vdda vdda pmos_rvt l=20n nfin=2
Cxb0 x0 vss {wire_cap}
Cb1 node x1 {2f*cap_scale}
Nb1 x1 c1 vdda vdda pmos_rvt l=20n nfin=4
Cxb1 x1 vss {wire_cap}
Cb2 node x2 {4f*cap_scale}
Nb2 x2 c2 vdda vdda pmos_rvt l=20n nfin=8
Cxb2 x2 vss {wire_cap}
Nf0 h0 node h0 vss nmos_rvt l=20n nfin=2
Nf1 h1 node h1 vss nmos_rvt l=20n nfin=2
Nf2 h2 node h2 vss nmos_rvt l=20n nfin=2
Nf3 h3 node h3 vss nmos_rvt l=20n nfin=2
Cfix node vss {7.6f*cap_scale}
.ends dco_slice
"""

CARD = """* card for tests
.model nmos_rvt bsimcmg_va type = 1
+geomod  = 1               eot     = 2e-009          epsrox  = 3.9
* capacitance
+hfin    = 4e-008          tfin    = 1e-008          xl      = 0               dlc     = 0
.model pmos_rvt bsimcmg_va type = -1
+geomod  = 1               eot     = 9e-009          epsrox  = 3.9
+hfin    = 4e-008          tfin    = 1e-008          xl      = 0               dlc     = 0
"""


def bank_env(tmp_path, slice_text=SLICE, card=CARD, cap_scale=1.0):
    (tmp_path / "card.pm").write_text(card)
    (tmp_path / "header.spice").write_text("* test corner\n.include card.pm\n.param vdd=0.7\n")
    (tmp_path / "dco.sp").write_text(slice_text)
    return {"netlist": tmp_path / "dco.sp", "header": tmp_path / "header.spice", "cap_scale": cap_scale,
            "wire_cap": 0.15e-15}


def test_on_switches_of_the_project_bank(tmp_path):
    print("band 5 with 3 fine units turns on bits 0 and 2 and three 3-fin capacitors of the tt card")
    header = tmp_path / "header.spice"
    header.write_text(f".include {spice.PDK_ROOT / 'asap7/models/ngspice/7nm_TT.pm'}\n")
    env = {"netlist": ROOT / "circuits/dco.sp", "header": header, "cap_scale": 1.1, "wire_cap": 0.15e-15}
    switches = ring_noise.bank_switches(env, 5, 3)
    assert sorted(fins for fins, _, _ in switches) == [2, 3, 3, 3, 4]
    coarse = sorted(switch for switch in switches if switch[0] != 3)
    assert [series for _, series, _ in coarse] == pytest.approx([0.8227e-15 * 1.1, 2.9029e-15 * 1.1], abs=0)
    assert all(local == pytest.approx(0.15e-15, abs=0) for _, _, local in coarse)

    # Take 3 fins of 3.9 e0 / 1 nm over (2 x 32 + 6.5) nm by (20 + 1) nm
    fine = [switch for switch in switches if switch[0] == 3]
    assert [series for _, series, _ in fine] == pytest.approx([0.15337e-15] * 3, rel=1e-4, abs=0)
    assert [local for _, _, local in fine] == [0.0] * 3


def test_both_kinds_of_switch_in_one_slice(tmp_path):
    print("band 5 and 3 units count bits 0 and 2 and units 0 to 2, each unit 2 fins of 0.0311 fF")
    switches = ring_noise.bank_switches(bank_env(tmp_path, cap_scale=1.1), 5, 3)
    assert len(switches) == 5
    assert [fins for fins, _, _ in switches] == [2, 8, 2, 2, 2]
    assert [series for _, series, _ in switches] == pytest.approx([1.1e-15, 4.4e-15] + [6.21564e-17] * 3,
                                                                  rel=1e-5, abs=0)
    assert [local for _, _, local in switches] == pytest.approx([0.15e-15] * 2 + [0.0] * 3, rel=1e-9, abs=0)
    assert len(ring_noise.bank_switches(bank_env(tmp_path), 2, 0)) == 1
    assert len(ring_noise.bank_switches(bank_env(tmp_path), 0, 4)) == 4


def test_fine_capacitance_follows_the_card_and_the_length(tmp_path):
    print("doubled eot halves the unit and 40 nm doubles it")
    thick = CARD.replace("eot     = 2e-009", "eot     = 4e-009", 1)
    thin = ring_noise.bank_switches(bank_env(tmp_path, card=thick), 0, 1)[0][1]
    assert thin == pytest.approx(3.10782e-17, rel=1e-5, abs=0)
    long = SLICE.replace("Nf0 h0 node h0 vss nmos_rvt l=20n", "Nf0 h0 node h0 vss nmos_rvt l=40n")
    wide = ring_noise.bank_switches(bank_env(tmp_path, long), 0, 1)[0][1]
    assert wide == pytest.approx(1.243128e-16, rel=1e-5, abs=0)


@pytest.mark.parametrize("old, new", [
    ("Nf1 h1 node h1 vss", "Nf1 h1 node vss vss"),
    ("Nf1 h1 node h1 vss", "Nf1 vss node h1 vss"),
    ("Nf1 h1 node h1 vss", "Nf1 h1 x0 h1 vss"),
    ("Nf3 h3 node h3 vss", "Nf3 h3 node h2 vss"),
    ("Nf1 h1 node h1 vss nmos_rvt l=20n nfin=2", "Nf1 h1 node h1 vss nmos_rvt nfin=2"),
    ("Nf1 h1 node h1 vss nmos_rvt l=20n nfin=2", "Nf1 h1 node h1 vss nmos_rvt l=20n"),
    ("Nf2 h2 node h2 vss nmos_rvt l=20n nfin=2", ""),
    ("Nb2 x2 c2 vdda vdda pmos_rvt l=20n nfin=8", ""),
])
def test_a_garbled_fine_unit_is_refused(tmp_path, old, new):
    print(f"a slice with {old!r} changed to {new!r} is refused at band 5 and 3 units")
    assert old in SLICE
    with pytest.raises(MeasurementError):
        ring_noise.bank_switches(bank_env(tmp_path, SLICE.replace(old, new)), 5, 3)


@pytest.mark.parametrize("card", [
    CARD.replace("eot     = 2e-009", ""),
    CARD.replace("geomod  = 1", "geomod  = 0", 1),
    CARD.replace(".model nmos_rvt", ".model nmos_lvt"),
    CARD.replace("eot     = 2e-009", "eot     = 0", 1),
])
def test_a_garbled_card_is_refused(tmp_path, card):
    print("a card without eot, of another geometry, of another model or with no oxide is refused")
    with pytest.raises(MeasurementError):
        ring_noise.bank_switches(bank_env(tmp_path, card=card), 5, 3)


def test_a_missing_header_or_model_file_fails(tmp_path):
    print("a unit that is on needs the corner header and the model file that it includes")
    env = bank_env(tmp_path)
    (tmp_path / "card.pm").unlink()
    with pytest.raises(MeasurementError):
        ring_noise.bank_switches(env, 5, 3)
    with pytest.raises(MeasurementError):
        ring_noise.bank_switches(dict(env, header=tmp_path / "none.spice"), 5, 3)


def test_stage_fins_of_the_project_ring():
    print("the noise runs take each ring device's fins from dco_stage")
    fins = ring_noise.stage_fins({"netlist": ROOT / "circuits/dco.sp"})
    assert fins == {"main_n": 16, "main_p": 16, "keeper_n": 8, "keeper_p": 8}


def test_stage_fins_follow_the_netlist(tmp_path):
    print("halved main devices read as half, and the keepers are not taken for the main devices")
    text = (ROOT / "circuits/dco.sp").read_text()
    path = tmp_path / "dco.sp"
    path.write_text(text.replace("Nmn1 outp inp vss vss nmos_rvt l=20n nfin=16", "Nmn1 outp inp vss vss nmos_rvt l=20n nfin=8"))
    fins = ring_noise.stage_fins({"netlist": path})
    assert fins["main_n"] == 8 and fins["main_p"] == 16 and fins["keeper_n"] == 8


@pytest.mark.parametrize("old, new", [
    ("Nkp1 outp outn vdda vdda pmos_rvt l=20n nfin=8", ""),
    ("Nkp1 outp outn vdda vdda pmos_rvt l=20n nfin=8", "Nkp1 outp outn vdda vdda pmos_rvt l=20n"),
    ("Nmp1 outp inp vdda vdda pmos_rvt l=20n nfin=16", "Nmp1 outp inp vdda vdda nmos_rvt l=20n nfin=16"),
    (".subckt dco_stage", ".subckt dco_other"),
])
def test_stage_fins_refuse_a_garbled_stage(tmp_path, old, new):
    print(f"a stage with {old!r} changed to {new!r} is refused")
    path = tmp_path / "dco.sp"
    text = (ROOT / "circuits/dco.sp").read_text()
    assert old in text
    path.write_text(text.replace(old, new).replace(".ends dco_stage", ".ends dco_other" if "other" in new else ".ends dco_stage"))
    with pytest.raises(ring_noise.MeasurementError):
        ring_noise.stage_fins({"netlist": path})


def test_a_netlist_without_the_bank_fails(tmp_path):
    print("a netlist with no dco_slice is refused")
    path = tmp_path / "cells.spice"
    path.write_text(".subckt other a b\nR1 a b 1k\n.ends other\n")
    with pytest.raises(MeasurementError):
        ring_noise.bank_switches({"netlist": path, "cap_scale": 1.0, "wire_cap": 0.15e-15}, 5, 3)


def test_switch_noise_through_its_capacitor():
    print("a switch's noise is blocked at low frequency and divided by Cb/(Cb+Cx) at high frequency")
    switches = [(4, 3e-15, 1e-15)]
    low, high = ring_noise.switch_density(np.array([1e3, 1e15]), switches, 1e-24, 8000.0)
    assert low < 1e-12 * 4e-24
    assert high == pytest.approx(4e-24 * (3 / 4) ** 2, rel=1e-6, abs=0)
    corner = 1 / (2 * np.pi * 2000.0 * 4e-15)
    assert ring_noise.switch_density(np.array([corner]), switches, 1e-24, 8000.0)[0] == pytest.approx(
        4e-24 * (3 / 4) ** 2 / 2, rel=1e-9, abs=0)


# Transient check

def test_held_source_spectrum():
    print("a 1 uA source held 4 ps has 8e-24 A^2/Hz at low frequency and a null at 250 GHz")
    density = ring_noise.held_density(np.array([1e3, 2.5e11, 1.25e11]), 1e-6, 4e-12)
    assert density[0] == pytest.approx(2 * 1e-12 * 4e-12, rel=1e-9, abs=0)
    assert density[1] == pytest.approx(0, abs=1e-35)
    assert density[2] == pytest.approx(8e-24 * (2 / np.pi) ** 2, rel=1e-9, abs=0)
    assert ring_noise.sigma_for(8e-24, 4e-12) == pytest.approx(1e-6, rel=1e-12, abs=0)


def test_held_samples_have_that_spectrum():
    print("Welch spectrum of a held random sequence matches 2 sigma^2 T sinc^2 below a tenth of 1/T")
    from scipy import signal
    generator = np.random.default_rng(7)
    hold, oversample = 4e-12, 8
    samples = np.repeat(generator.normal(0, 2e-6, 2**16), oversample)
    frequency, density = signal.welch(samples, fs=oversample / hold, nperseg=4096)
    band = (frequency > 5e9) & (frequency < 2.5e10)
    expected = ring_noise.held_density(frequency[band], 2e-6, hold)
    assert np.mean(density[band] / expected) == pytest.approx(1, rel=0.05)


@pytest.mark.parametrize("sigma, hold", [(0.0, 4e-12), (1e-23, 0.0), (np.nan, 4e-12)])
def test_sigma_needs_positive_inputs(sigma, hold):
    print("zero or NaN density or hold is refused")
    with pytest.raises(MeasurementError):
        ring_noise.sigma_for(sigma, hold)


def test_predicted_error_of_one_charge():
    print("0.1 fC on ph0 where h = 4e13 rad/C moves later crossings 0.2 ps early, earlier ones not at all")
    isf = 4e13 * np.cos(ANGLE)
    sample = np.array([1.0, 2.0, 3.0]) * PERIOD
    currents = np.zeros((3, 8))
    currents[1, 0] = 1e-16 / 4e-12
    errors = ring_noise.predicted_errors(isf, PERIOD, [0.0], sample, currents, 4e-12,
                                         np.array([1.5, 2.5, 3.5]) * PERIOD)
    shift = -PERIOD / (2 * np.pi) * 4e13 * 1e-16
    assert errors == pytest.approx([0.0, shift, shift], abs=1e-18)


def test_predicted_error_uses_each_node_lag():
    print("the same charge on ph2 reads the ISF a quarter period back, and ph6 three quarters")
    isf = 4e13 * np.cos(ANGLE)
    sample = np.array([1.0]) * PERIOD
    for node, expected in ((2, 0.0), (4, -1.0), (6, 0.0)):
        currents = np.zeros((1, 8))
        currents[0, node] = 1e-16 / 4e-12
        moved = ring_noise.predicted_errors(isf, PERIOD, [0.0], sample, currents, 4e-12, [2 * PERIOD])
        assert moved[0] == pytest.approx(-PERIOD / (2 * np.pi) * 4e13 * 1e-16 * expected, abs=1e-19)
    currents = np.zeros((1, 8))
    currents[0, 2] = 1e-16 / 4e-12
    quarter = ring_noise.predicted_errors(isf, PERIOD, [0.0], np.array([1.25]) * PERIOD, currents, 4e-12,
                                          [2 * PERIOD])
    assert quarter[0] == pytest.approx(-PERIOD / (2 * np.pi) * 4e13 * 1e-16, rel=1e-9, abs=0)


def test_predicted_error_follows_the_drifting_ring():
    print("a ring running 10% slow reads the ISF at its own phase, not the nominal one")
    isf = 4e13 * np.cos(ANGLE)
    rises = np.arange(6) * 1.1 * PERIOD
    currents = np.zeros((1, 8))
    currents[0, 0] = 1e-16 / 4e-12
    moved = ring_noise.predicted_errors(isf, PERIOD, rises, np.array([3.3]) * PERIOD, currents, 4e-12,
                                        [5 * PERIOD])
    assert moved[0] == pytest.approx(-PERIOD / (2 * np.pi) * 4e13 * 1e-16, rel=1e-9, abs=0)
    nominal = ring_noise.predicted_errors(isf, PERIOD, [0.0], np.array([3.3]) * PERIOD, currents, 4e-12,
                                          [5 * PERIOD])
    assert abs(nominal[0]) < 0.9 * abs(moved[0])


def test_variance_grows_with_a_random_walk():
    print("a random walk of 10 fs a cycle under 20 fs of white error reads back within 10%")
    generator = np.random.default_rng(3)
    walk = np.cumsum(generator.normal(0, 10e-15, (8, 3000)), axis=1)
    noisy = walk + generator.normal(0, 20e-15, walk.shape)
    slope, offset, _ = ring_noise.variance_slope(noisy, np.arange(2, 41))
    assert slope == pytest.approx(1e-28, rel=0.1, abs=0)
    assert offset == pytest.approx(2 * 4e-28, rel=0.3, abs=0)


def test_variance_slope_refuses_short_or_garbled_series():
    print("too few cycles for the lags, or a NaN, is refused")
    with pytest.raises(MeasurementError):
        ring_noise.variance_slope(np.zeros((2, 100)), np.arange(2, 41))
    series = np.zeros((2, 400))
    series[1, 7] = np.nan
    with pytest.raises(MeasurementError):
        ring_noise.variance_slope(series, np.arange(2, 41))
