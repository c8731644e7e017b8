"""Loop logic in ngspice through d_cosim and Icarus"""

import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "rtl/jujube_strobe.sv"
SOURCES = sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "rtl/cosim/cosim_top.sv"]
TOP = "cosim_top"
FINE_FRACTION = 12
REGISTER_FRACTION = 11

# Parameters of the wrapper, which starts the logic in preset mode unless PRESET_MODE is 0
PARAMETERS = {
    "PRESET_BAND": 20,
    "PRESET_FINE": 16 << REGISTER_FRACTION,
    "START_GEAR": 2,
    "TDC_OFFSET": 16,
    "PRESET_MODE": 1,
}
GEARS = {"frequency": 0, "acquisition": 1, "tracking": 2}
RANGES = {"PRESET_BAND": (0, 63), "PRESET_FINE": (0, 0xFFFF), "START_GEAR": (0, 2), "TDC_OFFSET": (1, 31),
          "PRESET_MODE": (0, 1)}

INPUT_COUNT = 35
OUTPUT_COUNT = 39
LOG_COLUMNS = ("cycle", "rise_ps", "count", "code", "held", "fine_word", "units", "gear", "band",
               "state", "lock")


class CosimError(RuntimeError):
    pass


def fine_word(value, fraction=REGISTER_FRACTION):
    """Fine register value (5.11) for a preset given in fine units."""
    word = int(round(value * (1 << fraction)))
    if not 0 <= word < (32 << fraction):
        raise CosimError(f"fine preset {value} outside 0 to 32 units")
    return word


def _number(text):
    """Value of a plain SystemVerilog literal such as 40, 16'h0a03 or 6'd32."""
    match = re.fullmatch(r"(?:\d+)?'([hdb])([0-9a-fA-F_]+)|(\d+)", text.strip())
    if not match:
        raise CosimError(f"cannot read the literal {text!r}")
    if match.group(3):
        return int(match.group(3))
    return int(match.group(2).replace("_", ""), {"h": 16, "d": 10, "b": 2}[match.group(1)])


def reset_values(path=LOGIC):
    """Default parameters of the logic's top (register reset values and gear lengths), by name."""
    path = Path(path)
    if not path.is_file():
        raise CosimError(f"missing {path}")
    text = path.read_text()
    header = text[text.index("#("):text.index(") (")]
    values = {name: _number(value) for name, value in
              re.findall(r"parameter\s+(?:int|logic\s*\[\d+:\d+\])\s+(\w+)\s*=\s*([^,\n]+)", header)}
    for name in ("RESET_IIR", "RESET_ACQUISITION", "RESET_TRACKING", "FREQUENCY_CYCLES", "ACQUISITION_CYCLES"):
        if name not in values:
            raise CosimError(f"{path} has no parameter {name}")
    return values


def gains(values):
    """Gain and gear fields of the register reset values, by the field names of the filter."""
    iir, acquisition, tracking = values["RESET_IIR"], values["RESET_ACQUISITION"], values["RESET_TRACKING"]
    return {
        "IIR_SHIFT_FIRST": iir & 7,
        "IIR_SHIFT_SECOND": (iir >> 4) & 7,
        "ACQUISITION_PROPORTIONAL_SHIFT": acquisition & 15,
        "ACQUISITION_SECOND_PROPORTIONAL_SHIFT": (acquisition >> 4) & 15,
        "ACQUISITION_INTEGRAL_SHIFT": (acquisition >> 8) & 15,
        "FREQUENCY_SHIFT": (acquisition >> 12) & 15,
        "TRACKING_PROPORTIONAL_SHIFT": tracking & 15,
        "TRACKING_SECOND_PROPORTIONAL_SHIFT": (tracking >> 4) & 15,
        "TRACKING_INTEGRAL_SHIFT": (tracking >> 8) & 15,
        "FREQUENCY_CYCLES": values["FREQUENCY_CYCLES"],
        "ACQUISITION_CYCLES": values["ACQUISITION_CYCLES"],
    }


# Gains are the reset values of rtl/jujube_strobe.sv, checked in the z domain by tests/test_rtl_gains.py
DEFAULTS = {**PARAMETERS, **gains(reset_values())}


def build(folder, parameters=None):
    """Compile the loop logic for ivlng with the given parameters; return the program path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    values = dict(PARAMETERS)
    for name, value in (parameters or {}).items():
        if name not in PARAMETERS:
            raise CosimError(f"unknown logic parameter {name}; gains are the reset values in {LOGIC.name}")
        if name == "START_GEAR" and isinstance(value, str):
            if value not in GEARS:
                raise CosimError(f"unknown gear {value!r}")
            value = GEARS[value]
        low, high = RANGES[name]
        if not low <= int(value) <= high:
            raise CosimError(f"{name} = {value} outside {low} to {high}")
        values[name] = int(value)
    program = folder / "loop_logic.vvp"
    command = ["iverilog", "-g2012", "-s", TOP, "-o", str(program)]
    command += [f"-P{TOP}.{name}={value}" for name, value in values.items()]
    command += [str(path) for path in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not program.is_file():
        raise CosimError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return program


def instance(prefix, inputs, outputs, vdd, rise_ps, program, cycle_log=None, delay_ps=20.0,
             threshold=None):
    """SPICE text of the logic as one d_cosim instance with its bridges.

    inputs are 35 node names in the order ref_clk, rst_n, q0 .. q31, count_clk, and outputs
    39 node names in the order band0 .. band5, fine0 .. fine31, presc_en. program and
    cycle_log are paths relative to the folder ngspice runs in.
    """
    inputs = list(inputs)
    outputs = list(outputs)
    if len(inputs) != INPUT_COUNT:
        raise CosimError(f"{len(inputs)} input nodes, expected {INPUT_COUNT}")
    if len(outputs) != OUTPUT_COUNT:
        raise CosimError(f"{len(outputs)} output nodes, expected {OUTPUT_COUNT}")
    if not prefix.isidentifier():
        raise CosimError(f"prefix {prefix!r} is not a plain name")
    vdd = float(vdd)
    rise = float(rise_ps) * 1e-12
    level = vdd / 2 if threshold is None else float(threshold)

    # Icarus takes ports in declaration order and each vector from its top bit down
    clock, reset, q, count = inputs[0], inputs[1], inputs[2:-1], inputs[-1]
    analog_in = [clock, reset] + q[::-1] + [count]
    band, fine, enable = outputs[:6], outputs[6:-1], outputs[-1]
    analog_out = band[::-1] + fine[::-1] + [enable]

    # Keep file names relative to the deck, since ngspice evaluates a leading slash or an equals sign
    for name in (program, cycle_log):
        if name is not None and (Path(name).is_absolute() or any(c in str(name) for c in '= "')):
            raise CosimError(f"{name}: give a path relative to the deck's folder, without = or spaces")

    digital_in = [f"{prefix}_in{index}" for index in range(INPUT_COUNT)]
    digital_out = [f"{prefix}_out{index}" for index in range(OUTPUT_COUNT)]
    arguments = f'"{program}"'
    if cycle_log:
        arguments += f' "+cycle_log:{cycle_log}"'

    return "\n".join([
        f"* loop logic {prefix} through d_cosim",
        f"a{prefix}_adc [{' '.join(analog_in)}] [{' '.join(digital_in)}] {prefix}_adc",
        f".model {prefix}_adc adc_bridge in_low={level:.6g} in_high={level:.6g}"
        " rise_delay=1e-12 fall_delay=1e-12",
        f"a{prefix}_logic [{' '.join(digital_in)}] [{' '.join(digital_out)}] {prefix}_logic",
        f'.model {prefix}_logic d_cosim simulation="ivlng" sim_args=[{arguments}]'
        f" delay={delay_ps * 1e-12:.6g}",
        f"a{prefix}_dac [{' '.join(digital_out)}] [{' '.join(analog_out)}] {prefix}_dac",
        f".model {prefix}_dac dac_bridge out_low=0 out_high={vdd:.6g} out_undef={vdd / 2:.6g}"
        f" t_rise={rise:.6g} t_fall={rise:.6g}",
        "",
    ])


def count_pin(node):
    """SPICE text of the logic's count clock pin on `node`: 1 fF of route and a 2-fin gate.

    The gate sits on a supply of its own, since it belongs to the logic and the power bench adds up
    the analog top's supplies.
    """
    if not node.isidentifier():
        raise CosimError(f"node {node!r} is not a plain name")
    return "\n".join([
        "* Count clock route and the logic's clock pin",
        f"Croute_{node} {node} 0 {{1f*cap_scale}}",
        f"V{node}_pin {node}_pin_vdd 0 {{vdd}}",
        f"N{node}_pin_p {node}_pin {node} {node}_pin_vdd {node}_pin_vdd pmos_rvt l=20n nfin=2",
        f"N{node}_pin_n {node}_pin {node} 0 0 nmos_rvt l=20n nfin=2",
        f"Cw_{node}_pin {node}_pin 0 {{wire_cap}}",
        "",
    ])


def read_cycle_log(path):
    """Per-cycle rows written by the logic, as a dict of arrays."""
    path = Path(path)
    if not path.is_file():
        raise CosimError(f"missing cycle log {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != len(LOG_COLUMNS):
            raise CosimError(f"{path}:{number}: {len(fields)} fields, expected {len(LOG_COLUMNS)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise CosimError(f"{path}:{number}: {error}") from None
    if not rows:
        raise CosimError(f"no cycles in {path}")
    table = np.array(rows)
    return {name: table[:, index] for index, name in enumerate(LOG_COLUMNS)}
