"""Model bench: block runs at the corner, the model evaluated, and the transistors' closed loop beside it."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from model import amplifier, design, extract, runs
from model.amplifier import Branch, ModelError

UNITS = {"pair": "pair_a", "sink": "sink", "top": "top"}
CIRCUIT_CELLS = ("meeda_core", "meeda_bias", "meeda_gain")


def bw_error_pct(model_hz, transistors_hz):
    if not transistors_hz > 0 or not model_hz > 0:
        raise ModelError(f"bandwidths of {model_hz:.4g} and {transistors_hz:.4g} Hz can't be compared")
    return 100 * abs(model_hz - transistors_hz) / transistors_hz


def device_line(name, nodes, unit):
    params = " ".join(f"{key}={value}" for key, value in unit.params.items())
    return f"{name} {' '.join(nodes)} {unit.model} {params}"


def fill(template, tokens):
    text = template.read_text()
    for token, value in tokens.items():
        if f"@{token}@" not in text:
            raise ModelError(f"{template} has no @{token}@")
        text = text.replace(f"@{token}@", str(value))
    left = re.search(r"@\w+@", text)
    if left:
        raise ModelError(f"{template} has a token left: {left.group(0)}")
    return text


def loop_deck(root, header, netlist, groups):
    bias_units = [device_line("xtb", ["spb", "vbp", "vdd", "vdd"], groups["tail"].unit),
                  device_line("xpb", ["bx", "incm", "spb", "spb"], groups["pair_a"].unit)]
    return fill(root / "benches" / "model" / "loop.sp",
                {"header": header, "netlist": netlist, "root": root, "bias_units": "\n".join(bias_units)})


def units_deck(root, header, netlist, groups, miller, levels):
    measured_units = [device_line("xpm", ["dpm", "gpm", "spm", "spm"], groups["pair_a"].unit),
                      device_line("xsm", ["dsm", "gsm", "0", "0"], groups["sink"].unit),
                      device_line("xtm", ["dtm", "gtm", "vdd", "vdd"], groups["top"].unit)]
    miller_units = [device_line("xcu", ["cu", "0"], miller.capacitor),
                    device_line("xru", ["ru", "rb", "0"], miller.resistor)]
    inner = design.divider_nodes(root / "circuits" / "meeda_gain.sp")
    nodesets = [".nodeset " + " ".join(f"v(xgn.{node})={levels['out_level']:.6g}" for node in inner[k:k + 5])
                for k in range(0, len(inner), 5)]
    tokens = {"header": header, "netlist": netlist, "measured_units": "\n".join(measured_units),
              "miller_units": "\n".join(miller_units), "divider_nodesets": "\n".join(nodesets)}
    tokens.update({name: f"{levels[name]:.6g}" for name in ("input_level", "vbp_level", "vbn_level", "out_level", "source_level")})
    return fill(root / "benches" / "model" / "units.sp", tokens)


def ac_deck(root, header, netlist):
    """The ac bench as it stands, with the corner's models and cells in place of the cells' own files."""
    text = (root / "benches" / "ac.sp").read_text()
    lines = text.splitlines()
    cells = [line for line in lines if re.match(rf"\.include \$ROOT/circuits/({'|'.join(CIRCUIT_CELLS)})\.sp$", line.strip())]
    if len(cells) != len(CIRCUIT_CELLS) or not any(line.strip() == ".include $ROOT/circuits/meeda.sp" for line in lines):
        raise ModelError("benches/ac.sp no longer includes the analog top and its three cells as the model expects")
    kept = [line for line in lines[1:] if line not in cells]
    body = "\n".join([lines[0], f".include {header}", f".include {netlist}", *kept]) + "\n"
    return body.replace("$ROOT", str(root))


def source_resistance(root):
    found = re.search(r"(?im)^rsp\s+\S+\s+inp\s+(\S+)", (root / "benches" / "ac.sp").read_text())
    if not found:
        raise ModelError("benches/ac.sp has no source resistor rsp into inp")
    return design.parse_number(found.group(1))


def bench_figures(text):
    found = runs.values(text, "", ["gain_db", "bw_mhz"])
    return 10 ** (found["gain_db"] / 20), found["bw_mhz"] * 1e6


def tian_loop(voltage, current):
    """Differential loop gain of the stb bench's probe from its voltage and current injections."""
    tv = -voltage.differential("ap", "an") / voltage.differential("outp", "outn")
    ib = (current["i(vprp)"] - current["i(vprn)"]) / 2
    ti = (1 - ib) / ib
    return (tv * ti - 1) / (tv + ti + 2)


def loop_figures(frequency, loop):
    magnitude = np.abs(loop)
    below = np.flatnonzero(magnitude < 1)
    if magnitude[0] <= 1 or below.size == 0:
        raise ModelError("the transistors' loop gain never falls through unity")
    crossover = extract.loop_crossover(frequency, loop, 1.0)
    phase = math.degrees(np.angle(extract.at(frequency, loop, crossover)))
    return 20 * math.log10(magnitude[0]), crossover, 180 + phase


def differential_capacitance(frequency, current, voltage, at=1e6):
    admittance = extract.at(frequency, 2 * current / voltage, at)
    if admittance.imag <= 0:
        raise ModelError(f"an input admittance of {admittance:.3g} S is not capacitive")
    return admittance.imag / (2 * math.pi * at)


def simulate(deck, text, folder, notes):
    deck.write_text(text)
    log = runs.run(deck, folder)
    if runs.transient_fallbacks(log):
        notes.append(f"note: model: the operating point of {deck.name} came from ngspice's transient fallback")
    return log


def evaluate(root, folder, header, netlist, temp_c, pdk_root, notes):
    fdda = design.read_subcircuit(root / "circuits" / "meeda_fdda.sp", "meeda_fdda")
    groups = design.mos_groups(fdda)
    miller = design.miller(fdda)
    mismatch = design.kit_mismatch(pdk_root)
    sequencer = design.sequencer(root / "rtl" / "meeda_seq.sv")
    clock = design.wakeup_clock(root / "benches" / "wakeup.sp")

    # block runs
    log = simulate(folder / "model_loop.sp", loop_deck(root, header, netlist, groups), folder, notes)
    levels = runs.values(log, "loop_", ["out_level", "vbp_level", "vbn_level", "source_level", "input_level", "noise"])
    driven = runs.read_ac(folder / "loop_input.raw")
    pair_b = runs.read_ac(folder / "loop_pair_b.raw")
    current = runs.read_ac(folder / "loop_current.raw")
    voltage = runs.read_ac(folder / "loop_voltage.raw")
    log = simulate(folder / "model_units.sp", units_deck(root, header, netlist, groups, miller, levels), folder, notes)
    scalars = runs.values(log, "units_", ["i_pair", "i_sink", "i_top", "noise_pair", "noise_sink", "noise_top",
                                          "noise_divider"])
    units = runs.read_ac(folder / "units.raw")

    # transistors' closed loop, the ac bench's circuit
    log = simulate(folder / "model_ac.sp", ac_deck(root, header, netlist), folder, notes)
    gain_transistors, bw_transistors = bench_figures(log)

    # open loop in place
    frequency = driven["frequency"]
    for record in (pair_b, current, voltage):
        if record["frequency"].shape != frequency.shape or not np.allclose(record["frequency"], frequency):
            raise ModelError(f"{record.path}: another frequency grid")
    zero = np.zeros_like(frequency, dtype=complex)
    excitations = []
    for record, injected in ((driven, zero), (pair_b, zero), (current, zero + 1)):
        excitations.append((record.differential("inp", "inn"), record.differential("vnp", "vnn"), injected,
                            record.differential("ap", "an")))
    gain_a, gain_b, impedance = extract.solve_open_loop(excitations)

    # divider, Miller units and unit devices, at 1 kHz and 1 MHz
    low, high = 0, int(np.argmin(np.abs(units["frequency"] - 1e6)))
    if abs(units["frequency"][low] - 1e3) > 1 or abs(units["frequency"][high] - 1e6) > 1e3:
        raise ModelError(f"{units.path}: the unit run is not at 1 kHz and 1 MHz")
    drive = units.differential("gop", "gon")[low]
    beta = (units.differential("gfp", "gfn")[low] / drive).real
    side_current = -(units["i(vgop)"][low] - units["i(vgon)"][low]) / 2
    divider_side = (drive / 2 / side_current).real
    r_th = beta * (1 - beta) * divider_side
    miller_c = miller.capacitors * abs(units["i(vcu)"][high].imag) / (2 * math.pi * 1e6)
    nulling_r = miller.resistors / abs(units["i(vru)"][low].real)
    gm_units = {name: abs(units[f"i(vd{name[0]}m)"][low]) for name in UNITS}
    currents = {name: abs(scalars[f"i_{name}"]) for name in UNITS}

    c_in_a = differential_capacitance(frequency, ((driven["sp"] - driven["inp"]) - (driven["sn"] - driven["inn"])) / 2e3,
                                      driven.differential("inp", "inn"))
    c_in_b = differential_capacitance(frequency, (pair_b["i(vfp)"] - pair_b["i(vfn)"]) / 2, pair_b.differential("vnp", "vnn"))

    model = extract.amplifier(frequency, gain_a, gain_b, impedance, miller_c, nulling_r, beta, r_th, c_in_a, c_in_b,
                              source_resistance(root))

    # offset and noise from the device groups
    def branch(group, unit):
        kit = mismatch[group.unit.model]
        return Branch(group.per_side, group.area_um2, gm_units[unit], currents[unit], kit.vth_v_um, kit.current_factor_um)

    pair_a = branch(groups["pair_a"], "pair")
    others = {"pair_b": branch(groups["pair_b"], "pair"), "sink": branch(groups["sink"], "sink"), "top": branch(groups["top"], "top")}
    offset = amplifier.offset_sigma(pair_a, others, {"pair_b": model.gm_ratio})
    unit_noise = {"pair_a": scalars["noise_pair"], "pair_b": scalars["noise_pair"], "sink": scalars["noise_sink"],
                  "top": scalars["noise_top"]}
    thermal = math.sqrt(2) * amplifier.thermal_density(r_th, temp_c)
    if not 0.7 < scalars["noise_divider"] / thermal < 1.5:
        raise ModelError(f"the divider's tap noise is {scalars['noise_divider'] / thermal:.2f} of its resistors' thermal noise, "
                         "so rppd makes no proper thermal noise in .noise")
    noise = amplifier.noise_density(pair_a, unit_noise, others, model.gm_ratio, scalars["noise_divider"])

    # loop of the transistors by the stb bench's probe
    dc_loop_transistors, crossover_transistors, margin_transistors = loop_figures(frequency, tian_loop(voltage, current))

    bandwidth = model.bandwidth()
    return {
        "bw_error_pct": bw_error_pct(bandwidth, bw_transistors),
        "bw_model_mhz": bandwidth / 1e6,
        "bw_transistors_mhz": bw_transistors / 1e6,
        "gain_model_vv": model.low_frequency_gain(),
        "gain_transistors_vv": gain_transistors,
        "noise_model_nv": noise * 1e9,
        "noise_transistors_nv": levels["noise"] * 1e9,
        "dc_loop_model_db": 20 * math.log10(model.dc_loop_gain()),
        "dc_loop_transistors_db": dc_loop_transistors,
        "crossover_model_mhz": model.crossover() / 1e6,
        "crossover_transistors_mhz": crossover_transistors / 1e6,
        "dm_pm_model_deg": model.phase_margin(),
        "dm_pm_transistors_deg": margin_transistors,
        "offset_sigma_model_mv": offset * 1e3,
        "t_release_model_us": amplifier.release_time(clock, sequencer) * 1e6,
        "t_wake_model_us": amplifier.wake_time(clock, sequencer, bandwidth) * 1e6,
        "gm1_ms": model.gm1 * 1e3,
        "gm_ratio": model.gm_ratio,
        "r1_mohm": model.r1 / 1e6,
        "gm2_ms": model.gm2 * 1e3,
        "r2_kohm": model.r2 / 1e3,
        "c2_pf": model.c2 * 1e12,
        "cc_pf": model.cc * 1e12,
        "rz_kohm": model.rz / 1e3,
        "fold_pole_mhz": model.fold_pole / (2 * math.pi * 1e6),
        "beta": model.beta,
        "r_th_ohm": model.r_th,
        "c_in_a_pf": model.c_in_a * 1e12,
        "c_in_b_pf": model.c_in_b * 1e12,
    }


def main():
    try:
        environment = {name: os.environ.get(f"SIGNOFF_{name.upper()}") for name in ("dir", "header", "netlist", "temp")}
        missing = [f"SIGNOFF_{name.upper()}" for name, value in environment.items() if not value]
        if missing or not os.environ.get("PDK_ROOT"):
            raise ModelError(f"{', '.join(missing + ['PDK_ROOT'] * (not os.environ.get('PDK_ROOT')))} not set; run through signoff sim")
        notes = []
        figures = evaluate(Path.cwd(), Path(environment["dir"]), Path(environment["header"]), Path(environment["netlist"]),
                           float(environment["temp"]), os.environ["PDK_ROOT"], notes)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise ModelError(f"{name} is not a number")
    except (ModelError, design.DesignError, OSError) as error:
        print(f"error: model: {error}")
        return 1
    notes.append("note: noise_model_nv is an estimate from the unit devices' and the divider's .noise densities, "
                 "and the DC loop gain is read from the same open-loop run as the transistors' own")
    for note in notes:
        print(note)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
