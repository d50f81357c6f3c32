import cmath
import math
import struct
from pathlib import Path

import numpy as np
import pytest

from model import amplifier, design, extract, runs
from model.amplifier import Amplifier, Branch, ModelError
from model.bench import bw_error_pct

CASES = Path(__file__).parent / "cases"


def reference(**changes):
    values = dict(gm1=0.77e-3, gm_ratio=0.98, r1=0.85e6, gm2=1.13e-3, r2=5e3, c2=2.9e-12, cc=2.5e-12, rz=2e3,
                  fold_pole=2 * math.pi * 20e6, beta=1 / 11, r_th=909, c_in_a=2.6e-12, c_in_b=3.1e-12, r_source=1e3)
    values.update(changes)
    return Amplifier(**values)


# Equations

def test_single_pole_loop_bandwidth():
    # nulling zero on 1/gm2, no folding pole, no input poles and a tiny C2: a single-pole loop
    model = reference(rz=1 / 1.13e-3, fold_pole=math.inf, c2=1e-18, c_in_a=1e-18, c_in_b=1e-18)
    b1 = model.r2 * model.c2 + model.rz * model.cc + model.cc * (model.r1 + model.r2 + model.gm2 * model.r1 * model.r2)
    expected = (1 + model.dc_loop_gain()) / (2 * math.pi * b1)
    assert model.bandwidth() == pytest.approx(expected, rel=0.01)


def test_low_frequency_gain_follows_divider_and_gm_ratio():
    model = reference()
    loop = model.dc_loop_gain()
    assert model.low_frequency_gain() == pytest.approx(11 / 0.98 * loop / (1 + loop), rel=1e-9)


def test_phase_margin_with_folding_pole_on_the_loop_crossover():
    # a loop of w_u / s with a pole at w_u crosses at 0.786 w_u with 51.8 deg
    model = reference(rz=1 / 1.13e-3, c2=1e-18, c_in_a=1e-18, c_in_b=1e-18)
    model.fold_pole = math.inf
    unity = model.crossover()
    model.fold_pole = 2 * math.pi * unity
    assert model.phase_margin() == pytest.approx(51.83, abs=0.3)
    assert model.crossover() == pytest.approx(0.786 * unity, rel=0.01)


def test_nulling_resistor_turns_the_zero():
    model = reference()
    s = 2j * math.pi * 50e6
    assert cmath.phase(model.miller_zero(s)) > 0
    model.rz = 0
    assert cmath.phase(model.miller_zero(s)) < 0


def test_bandwidth_without_crossing_fails():
    with pytest.raises(ModelError):
        amplifier.first_crossing(lambda f: 1.0, 1e3, 1e9, "test")
    with pytest.raises(ModelError):
        amplifier.first_crossing(lambda f: -1.0, 1e3, 1e9, "test")


@pytest.mark.parametrize("model_mhz, transistors_mhz", [(4.5, 5.0), (5.5, 5.0)])
def test_bandwidth_error_either_side(model_mhz, transistors_mhz):
    assert bw_error_pct(model_mhz * 1e6, transistors_mhz * 1e6) == pytest.approx(10.0)


def test_bandwidth_error_needs_a_transistor_figure():
    with pytest.raises(ModelError):
        bw_error_pct(5e6, 0.0)


# Offset and noise

def branch(units, area, gm_unit, current_unit=10e-6, vth=2.2e-3, factor=0.0):
    return Branch(units, area, gm_unit, current_unit, vth, factor)


def test_offset_of_pair_alone():
    pair = branch(4, 400, 0.2e-3)
    assert amplifier.offset_sigma(pair, {}) == pytest.approx(math.sqrt(2) * 2.2e-3 / 20, rel=1e-9)


def test_offset_carries_sinks_by_gm_ratio():
    pair = branch(4, 400, 0.2e-3)
    sink = branch(2, 100, 0.8e-3, vth=3.9e-3)
    alone = math.sqrt(2) * 3.9e-3 / 10 * 2
    total = math.sqrt((math.sqrt(2) * 2.2e-3 / 20) ** 2 + alone ** 2)
    assert amplifier.offset_sigma(pair, {"sink": sink}) == pytest.approx(total, rel=1e-9)


def test_offset_current_factor_and_pair_b_weight():
    pair = branch(1, 100, 1e-3, current_unit=40e-6, vth=0.0, factor=5e-3)
    pair_b = branch(1, 100, 1e-3, current_unit=40e-6, vth=2e-3)
    sigma_factor = math.sqrt(2) * 40e-6 / 1e-3 * 5e-3 / 10
    sigma_b = math.sqrt(2) * 0.5 * 2e-3 / 10
    assert amplifier.offset_sigma(pair, {"pair_b": pair_b}, {"pair_b": 0.5}) == pytest.approx(
        math.sqrt(sigma_factor ** 2 + sigma_b ** 2), rel=1e-9)


def test_noise_of_pair_and_divider():
    pair = branch(4, 400, 0.2e-3)
    density = amplifier.noise_density(pair, {"pair_a": 10e-9}, {}, 1.0, 3e-9)
    assert density == pytest.approx(math.sqrt(2 * 25e-18 + 9e-18), rel=1e-9)


def test_noise_weights_sinks_and_pair_b():
    pair = branch(1, 400, 1e-3)
    others = {"pair_b": branch(1, 400, 1e-3), "sink": branch(2, 100, 1e-3)}
    noise = {"pair_a": 4e-9, "pair_b": 4e-9, "sink": 6e-9}
    expected = math.sqrt(2 * (16e-18 + 0.25 * 16e-18 + 4 * 36e-18 / 2) + 0.25 * 1e-18)
    assert amplifier.noise_density(pair, noise, others, 0.5, 1e-9) == pytest.approx(expected, rel=1e-9)


def test_thermal_density_of_one_kilohm():
    assert amplifier.thermal_density(1e3, 26.85) == pytest.approx(4.0704e-9, rel=1e-4)


# Wake-up

def test_release_after_synchroniser_and_open_cycle():
    clock = design.Clock(125e-9, 62.5e-9, 531e-9)
    sequencer = design.Sequencer(2, 3, 5, 13)
    assert amplifier.release_time(clock, sequencer) == pytest.approx(781.5e-9)


def test_release_with_enable_just_after_an_edge():
    clock = design.Clock(125e-9, 62.5e-9, 563e-9)
    assert amplifier.release_time(clock, design.Sequencer(2, 3, 5, 13)) == pytest.approx(874.5e-9)


def test_wake_time_adds_settling_into_the_band():
    clock = design.Clock(125e-9, 62.5e-9, 531e-9)
    tau = 1 / (2 * math.pi * 5e6)
    assert amplifier.wake_time(clock, design.Sequencer(2, 3, 5, 13), 5e6) == pytest.approx(781.5e-9 + tau * math.log(100))


# Design quantities

def test_groups_of_the_reduced_fdda():
    groups = design.mos_groups(design.read_subcircuit(CASES / "model_fdda.sp", "meeda_fdda"))
    assert {name: group.per_side for name, group in groups.items()} == {"pair_a": 2, "pair_b": 2, "sink": 3, "top": 1, "tail": 2}
    assert groups["pair_a"].area_um2 == pytest.approx(120)
    assert groups["sink"].area_um2 == pytest.approx(312)
    assert groups["tail"].unit.params["l"] == "7u"


def test_miller_units_in_any_node_order():
    miller = design.miller(design.read_subcircuit(CASES / "model_fdda.sp", "meeda_fdda"))
    assert (miller.capacitors, miller.resistors) == (3, 2)
    assert miller.capacitor.params == {"w": "20u", "l": "20u"}


def test_unconnected_miller_unit_is_not_counted():
    miller = design.miller(design.read_subcircuit(CASES / "model_fdda_open.sp", "meeda_fdda"))
    assert miller.capacitors == 2


@pytest.mark.parametrize("case", ["model_fdda_uneven.sp", "model_fdda_no_nulling.sp"])
def test_broken_miller_network_fails(case):
    with pytest.raises(design.DesignError):
        design.miller(design.read_subcircuit(CASES / case, "meeda_fdda"))


def test_mixed_unit_sizes_fail():
    with pytest.raises(design.DesignError, match="pair_b"):
        design.mos_groups(design.read_subcircuit(CASES / "model_fdda_mixed.sp", "meeda_fdda"))


def test_missing_netlist_or_subcircuit_fails():
    with pytest.raises(design.DesignError):
        design.read_subcircuit(CASES / "model_none.sp", "meeda_fdda")
    with pytest.raises(design.DesignError):
        design.read_subcircuit(CASES / "model_fdda.sp", "meeda_cmfb")


def test_divider_inner_nodes():
    assert design.divider_nodes(CASES / "model_gain.sp") == ["nn1", "np1"]


def test_spice_numbers():
    assert design.parse_number("28.87u") == pytest.approx(28.87e-6)
    assert design.parse_number("2meg") == pytest.approx(2e6)
    assert design.parse_number("0.0039") == pytest.approx(0.0039)
    with pytest.raises(design.DesignError):
        design.parse_number("3.62um")


def test_kit_mismatch_coefficients():
    found = design.read_mismatch(CASES / "model_mismatch.lib", CASES / "model_mod_mismatch.lib")
    assert found["sg13_lv_nmos"] == design.Mismatch(0.005, 0.01)
    assert found["sg13_lv_pmos"] == design.Mismatch(0.003, 0.002)


@pytest.mark.parametrize("parameters, models", [("model_mismatch.lib", "model_mod_mismatch_other.lib"),
                                                ("model_mismatch_short.lib", "model_mod_mismatch.lib"),
                                                ("model_none.lib", "model_mod_mismatch.lib")])
def test_kit_mismatch_of_another_form_fails(parameters, models):
    with pytest.raises(design.DesignError):
        design.read_mismatch(CASES / parameters, CASES / models)


def test_unknown_kit_fails():
    with pytest.raises(design.DesignError):
        design.kit_mismatch("/opt/pdk", "nokit")


def test_sequencer_timing():
    assert design.sequencer(CASES / "model_seq.sv") == design.Sequencer(3, 2, 6, 7)


def test_garbled_sequencer_fails():
    with pytest.raises(design.DesignError, match="OpenCycle"):
        design.sequencer(CASES / "model_seq_garbled.sv")


def test_wakeup_clock_phase():
    clock = design.wakeup_clock(CASES / "model_wakeup.sp")
    assert clock.period == pytest.approx(100e-9)
    assert clock.first_edge_after_enable() == pytest.approx(15e-9)
    assert amplifier.release_time(clock, design.Sequencer(3, 2, 6, 7)) == pytest.approx(15e-9 + 8 * 100e-9)


# Extraction

def synthetic(model, frequency):
    s = 2j * np.pi * frequency
    gain_a = -model.open_loop(s)
    gain_b = model.gm_ratio * model.open_loop(s)
    impedance = 2 / model.output_admittance(s)
    return gain_a, gain_b, impedance


def extracted(model, frequency):
    gain_a, gain_b, impedance = synthetic(model, frequency)
    return extract.amplifier(frequency, gain_a, gain_b, impedance, model.cc, model.rz, model.beta, model.r_th,
                             model.c_in_a, model.c_in_b, model.r_source)


def test_extraction_recovers_the_parameters():
    model = reference()
    frequency = np.logspace(1, 9, 321)
    found = extracted(model, frequency)
    for name in ("gm1", "gm_ratio", "r1", "gm2", "r2", "c2", "fold_pole"):
        assert getattr(found, name) == pytest.approx(getattr(model, name), rel=0.03), name
    assert found.bandwidth() == pytest.approx(model.bandwidth(), rel=0.01)


def test_extraction_without_folding_pole():
    model = reference(fold_pole=math.inf)
    found = extracted(model, np.logspace(1, 9, 321))
    assert found.fold_pole > 2 * math.pi * 1e9


def test_sweep_above_the_dominant_pole_fails():
    with pytest.raises(ModelError, match="starts too high"):
        extracted(reference(), np.logspace(5, 9, 161))


def test_sweep_with_nan_fails():
    model = reference()
    frequency = np.logspace(1, 9, 321)
    gain_a, gain_b, impedance = synthetic(model, frequency)
    gain_a[100] = np.nan
    with pytest.raises(ModelError):
        extract.amplifier(frequency, gain_a, gain_b, impedance, model.cc, model.rz, model.beta, model.r_th,
                          model.c_in_a, model.c_in_b, model.r_source)


def test_open_loop_from_three_excitations():
    frequency = np.logspace(1, 8, 50)
    a, b, z = 1000 / (1 + 1j * frequency / 1e4), -990 / (1 + 1j * frequency / 1e4), 2e3 + 0 * frequency
    runs_in = [(np.full(50, 0.9 + 0j), np.full(50, 0.3 + 0j), np.zeros(50)),
               (np.zeros(50, complex), np.full(50, 0.01 + 0j), np.zeros(50)),
               (np.zeros(50, complex), np.full(50, 0.002 + 0j), np.ones(50))]
    excitations = [(v_in, v_fb, i_out, a * v_in + b * v_fb + z * i_out) for v_in, v_fb, i_out in runs_in]
    found_a, found_b, found_z = extract.solve_open_loop(excitations)
    assert np.allclose(found_a, a) and np.allclose(found_b, b) and np.allclose(found_z, z)


def test_dependent_excitations_fail():
    ones = np.ones(10, complex)
    excitations = [(ones, ones, ones, ones)] * 3
    with pytest.raises(ModelError):
        extract.solve_open_loop(excitations)


def test_loop_crossover_interpolates():
    frequency = np.logspace(3, 8, 101)
    gain = 1e7 / (1j * frequency)
    assert extract.loop_crossover(frequency, gain, 0.1) == pytest.approx(1e6, rel=1e-6)


# Logs and raw files

def test_log_values_and_benign_warnings():
    text = (CASES / "model_log.txt").read_text()
    runs.check_log(text)
    assert runs.values(text, "loop_", ["out_level", "noise"]) == {"out_level": 0.338075, "noise": 1.3354e-8}


def test_missing_or_empty_value_fails():
    with pytest.raises(ModelError, match="loop_level"):
        runs.values((CASES / "model_log.txt").read_text(), "loop_", ["level"])
    with pytest.raises(ModelError, match="loop_noise"):
        runs.values((CASES / "model_log_empty.txt").read_text(), "loop_", ["noise"])


def test_failed_operating_point_fails():
    with pytest.raises(ModelError, match="source stepping failed"):
        runs.check_log((CASES / "model_log_failed.txt").read_text())


def test_value_printed_twice_fails():
    with pytest.raises(ModelError, match="twice"):
        runs.values("loop_a = 1\nloop_a = 2\n", "loop_", ["a"])


def write_ac_raw(path, frequency, vectors, cut=0):
    names = ["frequency", *vectors]
    header = ["Title: model test case", "Date: none", "Plotname: AC Analysis", "Flags: complex",
              f"No. Variables: {len(names)}", f"No. Points: {len(frequency)}", "Variables:"]
    header += [f"\t{k}\t{name}\t{'frequency' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    data = b"".join(struct.pack("<2d", value.real, value.imag) for k in range(len(frequency))
                    for value in [complex(frequency[k])] + [complex(v[k]) for v in vectors.values()])
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data[:len(data) - cut])


def test_ac_raw_file(tmp_path):
    frequency = np.array([1e3, 1e4, 1e5])
    write_ac_raw(tmp_path / "case.raw", frequency, {"v(outp)": [1 + 2j, 3 - 1j, 0.5j], "i(vprp)": [1, 2, 3]})
    record = runs.read_ac(tmp_path / "case.raw")
    assert np.allclose(record["frequency"], frequency)
    assert record["outp"][0] == pytest.approx(1 + 2j)
    assert record["vprp#branch"][2] == pytest.approx(3)


def test_truncated_or_missing_raw_file_fails(tmp_path):
    write_ac_raw(tmp_path / "cut.raw", np.array([1e3, 1e4]), {"v(outp)": [1, 2]}, cut=8)
    with pytest.raises(ModelError):
        runs.read_ac(tmp_path / "cut.raw")
    with pytest.raises(ModelError):
        runs.read_ac(tmp_path / "none.raw")


def test_transient_fallback_is_counted_and_passes():
    text = (CASES / "model_log_fallback.txt").read_text()
    runs.check_log(text)
    assert runs.transient_fallbacks(text) == 1
    assert runs.transient_fallbacks((CASES / "model_log.txt").read_text()) == 0


def bench_root(tmp_path, case):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "ac.sp").write_text((CASES / case).read_text())
    return tmp_path


def test_ac_deck_takes_the_corner_cells(tmp_path):
    from model.bench import ac_deck, source_resistance
    root = bench_root(tmp_path, "model_ac_bench.sp")
    lines = ac_deck(root, Path("/run/header.spice"), Path("/run/cells.spice")).splitlines()
    assert lines[:4] == ["* model test case: closed-loop bench", ".include /run/header.spice", ".include /run/cells.spice",
                         f".include {root}/circuits/meeda.sp"]
    assert not any("meeda_core" in line or "$ROOT" in line for line in lines)
    assert source_resistance(root) == pytest.approx(2.2e3)


def test_ac_deck_of_another_shape_fails(tmp_path):
    from model.bench import ac_deck
    with pytest.raises(ModelError):
        ac_deck(bench_root(tmp_path, "model_ac_bench_short.sp"), Path("h"), Path("n"))
