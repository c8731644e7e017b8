"""Datasheet from a signoff run"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from jujube import tables
from jujube.tables import TableError, markdown, number, with_unit

ROOT = tables.ROOT
TEMPLATE = Path("doc/datasheet.in.md")
OUT = Path("doc/datasheet.md")
REGISTERS = Path("rtl/registers.sv")
TOP = Path("rtl/jujube_strobe.sv")
ANALOG = Path("circuits/top/analog.sp")
GENERATOR = "jujube/datasheet.py"
PLACEHOLDER = re.compile(r"\{\{(\w+)\}\}")

# IP pins: name, direction, supply, clock domain, voltage, function
PINS = (
    ("ref_clk", "input", "vdd", "ref_clk", "0 to vdd",
     "400 MHz reference. The reference buffer squares it for the logic, the resampler and the Early replica."),
    ("rst_n", "input", "vdd", "asynchronous", "0 to vdd", "Reset, active low."),
    ("cfg_we", "input", "vdd", "ref_clk", "0 to vdd", "Register write enable, sampled on the rising edge."),
    ("cfg_addr[3:0]", "input", "vdd", "ref_clk", "0 to vdd", "Register address."),
    ("cfg_wdata[15:0]", "input", "vdd", "ref_clk", "0 to vdd", "Register write data."),
    ("cfg_rdata[15:0]", "output", "vdd", "ref_clk", "0 to vdd", "Register read data of the addressed register."),
    ("lock", "output", "vdd", "ref_clk", "0 to vdd", "The loop holds its lock window."),
    ("band_fail", "output", "vdd", "ref_clk", "0 to vdd", "The loop cannot lock, and the sequencer stops in its failed state."),
    ("clk0", "output", "vdda", "ring", "0 to vdda", "3.2 GHz at 0 degrees, through a clock buffer for a 20 fF load."),
    ("clk90", "output", "vdda", "ring", "0 to vdda", "3.2 GHz at 90 degrees, through a clock buffer for a 20 fF load."),
    ("vdda", "supply", "", "", "0.7 V", "Ring oscillator and clock buffers."),
    ("vdd", "supply", "", "", "0.7 V", "Logic, reference buffer, resampler, Early replica, TDC and prescaler."),
    ("vss", "ground", "", "", "0 V", "Ground of both supplies."),
)

# Register fields in words, by RTL name
FIELDS = {
    "preset_mode": "preset mode, which skips the search and starts from the band and fine registers",
    "start_gear": "gear to start in preset mode (0 frequency, 1 acquisition, 2 tracking)",
    "dither_enable": "dither enable",
    "band_preset": "preset band",
    "fine_preset": "preset fine word, units in 5.11 format",
    "tdc_offset": "TDCos, 4 to 20",
    "iir_shift_first": "first IIR shift, 0 to 4",
    "iir_shift_second": "second IIR shift, 0 to 4",
    "acquisition_proportional_shift": "proportional shift",
    "acquisition_second_proportional_shift": "second proportional shift (0 is off)",
    "acquisition_integral_shift": "integral shift",
    "frequency_shift": "frequency-gear shift",
    "tracking_proportional_shift": "proportional shift",
    "tracking_second_proportional_shift": "second proportional shift (0 is off)",
    "tracking_integral_shift": "integral shift",
    "lock_window": "lock window in codes, 1 to 15",
    "band_step": "fine units of a rail, choice or preset band step, 5.11 format, 8 to 24 units",
    "lock": "lock",
    "band_fail": "band search failed",
    "refused": "write refused (sticky)",
    "state": "sequencer state (0 reset, 1 search, 2 frequency, 3 acquisition, 4 tracking, 5 locked, 6 failed, 7 pair measure)",
    "band": "present band",
    "fine_now": "present fine word, 5.11 format",
    "step_up": "measured step from the measured band to the band above, quarter units",
    "step_down": "measured step from the band below to the measured band, quarter units",
    "measured_band": "band whose pairs were measured",
    "up_valid": "step up kept",
    "down_valid": "step down kept",
}

BENCHES = {
    "dco": "Oscillator bands",
    "model": "Loop dynamics, jitter and drift",
    "loop": "Closed loop on transistors",
    "quadrature": "Quadrature",
    "power": "Power",
    "logic": "Logic",
    "flow": "Logic layout",
    "tdc": "TDC",
    "early_replica": "Early replica",
    "prescaler": "Prescaler",
    "top_count": "Count clock of the analog top",
    "clkbuf": "Clock buffers",
    "resampler": "Resampler",
    "refbuf": "Reference buffer",
}


@dataclass(frozen=True)
class Field:
    name: str
    high: int
    low: int
    reset: int | None
    access: str

    @property
    def bits(self):
        return f"[{self.high}]" if self.high == self.low else f"[{self.high}:{self.low}]"

    @property
    def width(self):
        return self.high - self.low + 1


@dataclass(frozen=True)
class Register:
    address: int
    name: str
    fields: tuple


# Register map from the RTL

def between(text, start, stop, what):
    begin = text.find(start)
    end = text.find(stop, begin + len(start)) if begin >= 0 else -1
    if begin < 0 or end < 0:
        raise TableError(f"cannot find {what} in the register RTL")
    return text[begin + len(start):end]


def declared_widths(text):
    widths = {}
    for high, low, name in re.findall(r"\blogic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)\s*[,;)\n]", text):
        widths[name] = int(high) - int(low) + 1 if high else 1
    return widths


def literal(token):
    found = re.fullmatch(r"(\d+)'([bhd])([0-9a-fA-F_]+)", token)
    if not found:
        return None
    base = {"b": 2, "h": 16, "d": 10}[found.group(2)]
    return int(found.group(1)), int(found.group(3).replace("_", ""), base)


def elements(expression):
    expression = expression.strip()
    if expression.startswith("{") and expression.endswith("}"):
        return [part.strip() for part in expression[1:-1].split(",")]
    return [expression]


def reset_parameters(top_text):
    found = re.findall(r"parameter\s+logic\s*\[15:0\]\s*(RESET_\w+)\s*=\s*(16'h[0-9a-fA-F]+)", top_text)
    return {name: literal(value)[1] for name, value in found}


def reset_values(text, parameters, widths):
    """Reset value of each register field, from the reset branch and the top's parameters."""
    branch = between(text, "if (!reset_n) begin", "end else", "the reset branch")
    values = {}
    for target, source in re.findall(r"(\{[^}]*\}|\w+)\s*<=\s*([^;]+);", branch):
        source = source.strip()
        constant = literal(source)
        sliced = re.fullmatch(r"(RESET_\w+)(?:\[(\d+):(\d+)\])?", source)
        if constant:
            width, value = constant
        elif sliced and sliced.group(1) in parameters:
            value = parameters[sliced.group(1)]
            high, low = (int(sliced.group(2)), int(sliced.group(3))) if sliced.group(2) else (15, 0)
            width = high - low + 1
            value = (value >> low) & ((1 << width) - 1)
        else:
            raise TableError(f"cannot read the reset value {source!r}")
        names = elements(target)
        if sum(widths[name] for name in names) != width:
            raise TableError(f"reset of {target} takes {width} bits and its fields hold another width")
        for name in reversed(names):
            values[name] = value & ((1 << widths[name]) - 1)
            value >>= widths[name]
    return values


def register_map(root=ROOT):
    text = (Path(root) / REGISTERS).read_text()
    parameters = reset_parameters((Path(root) / TOP).read_text())
    widths = declared_widths(text)
    addresses = {name: int(value, 16) for name, value in
                 re.findall(r"localparam\s+logic\s*\[3:0\]\s*(\w+)\s*=\s*4'h([0-9a-fA-F]+)\s*;", text)}
    if not addresses:
        raise TableError("the register RTL names no address")
    assigned = dict(re.findall(r"assign\s+(\w+)\s*=\s*(\{[^;]*\})\s*;", text))
    resets = reset_values(text, parameters, widths)

    # Find what a write does to each field
    writes = between(text, "else if (accepted) begin", "endcase", "the write case")
    written = set()
    for target in re.findall(r"(\{[^}]*\}|\w+)\s*<=\s*write_data", writes):
        written.update(elements(target))
    cleared = {name: int(bit) for bit, name in re.findall(r"if\s*\(write_data\[(\d+)\]\)\s*(\w+)\s*<=\s*1'b0", writes)}

    # Lay out each register's read word
    reads = between(text, "always_comb begin", "endcase", "the read case")
    registers = []
    for name, expression in re.findall(r"(\w+)\s*:\s*read_data\s*=\s*([^;]+);", reads):
        if name == "default":
            if expression.strip() != "'0":
                raise TableError(f"unused addresses read {expression.strip()}, not 0")
            continue
        if name not in addresses:
            raise TableError(f"read case names {name}, which has no address")
        parts = elements(expression)
        if parts == [part for part in parts if part in assigned]:
            parts = [piece for part in parts for piece in elements(assigned[part])]
        fields = []
        low = 16
        for part in parts:
            constant = literal(part)
            if constant:
                low -= constant[0]
                continue
            if part not in widths:
                raise TableError(f"cannot read the field {part!r} of {name}")
            low -= widths[part]
            if part in cleared:
                access = "read, write 1 to clear"
                if cleared[part] != low:
                    raise TableError(f"{part} is cleared by bit {cleared[part]} and read at bit {low}")
            else:
                access = "read/write" if part in written else "read only"
            fields.append(Field(part, low + widths[part] - 1, low, resets.get(part), access))
        if low != 0:
            raise TableError(f"read word of {name} is {16 - low} bits wide, not 16")
        registers.append(Register(addresses[name], name.lower(), tuple(reversed(fields))))
    if "default: return 1'b0" not in text:
        raise TableError("the register RTL does not refuse writes to unused addresses")
    return sorted(registers, key=lambda register: register.address)


def reset_text(field):
    if field.reset is None:
        return "from the loop"
    return f"0x{field.reset:04x}" if field.width > 8 else str(field.reset)


def register_table(registers):
    lines = []
    for register in registers:
        for field in register.fields:
            if field.name not in FIELDS:
                raise TableError(f"register field {field.name} has no description")
            lines.append([f"0x{register.address:X}", register.name, field.bits, FIELDS[field.name],
                          reset_text(field), field.access])
    used = {register.address for register in registers}
    spare = [address for address in range(16) if address not in used]
    if spare:
        where = f"0x{spare[0]:X}" if len(spare) == 1 else f"0x{spare[0]:X} to 0x{spare[-1]:X}"
        if spare != list(range(spare[0], spare[-1] + 1)):
            where = ", ".join(f"0x{address:X}" for address in spare)
        lines.append([where, "none", "", "reads 0", "", "writes refused"])
    return markdown(["address", "register", "bits", "field", "reset", "access"], lines)


# Pins

def port_names(root=ROOT):
    """Ports of the logic top with their directions, and the analog top's pins."""
    top = (Path(root) / TOP).read_text()
    logic = {name: (direction, f"[{high}:{low}]" if high else "")
             for direction, high, low, name in
             re.findall(r"^\s*(input|output)\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)", top, re.MULTILINE)}
    analog = (Path(root) / ANALOG).read_text()
    found = re.search(r"^\.subckt\s+\w+\s+(.*)$", analog, re.MULTILINE)
    if not found:
        raise TableError(f"{ANALOG} has no subcircuit")
    return logic, set(found.group(1).split())


def pin_table(root=ROOT):
    logic, analog = port_names(root)
    lines = []
    for pin, direction, supply, domain, voltage, function in PINS:
        name, bus = re.fullmatch(r"(\w+)(\[\d+:\d+\])?", pin).groups()
        if name in logic:
            if logic[name] != (direction, bus or ""):
                raise TableError(f"pin {pin} is {logic[name][0]}{logic[name][1]} in {TOP}")
        elif name not in analog:
            raise TableError(f"pin {pin} is a port of neither {TOP} nor {ANALOG}")
        lines.append([f"`{pin}`", direction, supply, domain, voltage, function])
    return markdown(["pin", "direction", "supply", "clock domain", "voltage", "function"], lines)


# Conditions and results

def corner_table(run):
    lines = []
    for name, corner in run.corners.items():
        params = corner.get("params", {})
        lines.append([f"`{name}`", corner.get("process", ""), f"{corner['vdd']:.3f} V", f"{corner['temp']} C",
                      number(params["cap_scale"]) if "cap_scale" in params else "",
                      f"{params['wire_cap'] * 1e15:.2f} fF" if "wire_cap" in params else "",
                      f"{params['vt_sigma_2fin'] * 1e3:.0f} mV" if "vt_sigma_2fin" in params else ""])
    return markdown(["corner", "process", "supply", "temperature", "capacitor scale", "local net load",
                     "threshold sigma, 2 fins"], lines)


def extreme(run, result, pick):
    if not result.values:
        return "not run"
    value = pick(result.values.values())
    corners = [run.short(corner) for corner in result.row.corners if result.values.get(corner) == value]
    if len(corners) > 1 and len(corners) == len(result.row.corners):
        where = "every corner"
    else:
        where = " and ".join(corners)
    return f"{with_unit(value, result.row.unit)} at {where}"


def typical_cell(run, result):
    corner = run.typical
    if corner in result.values:
        return with_unit(result.values[corner], result.row.unit)
    if corner in result.row.corners or not result.values:
        return "not run"
    return f"row at {', '.join(run.short(name) for name in result.row.corners)} only"


def status_cell(run, result):
    missing = result.missing()
    if result.values and missing:
        return f"{result.status_text}, not run at {', '.join(run.short(name) for name in missing)}"
    return result.status_text


def results_tables(run):
    groups = {}
    for result in run.results:
        groups.setdefault(result.row.bench, []).append(result)
    text = []
    for bench, results in groups.items():
        lines = [[f"{result.row.summary} (`{result.row.name}`)", result.row.limit_text,
                  extreme(run, result, min), typical_cell(run, result),
                  extreme(run, result, max), result.row.basis, result.netlist,
                  status_cell(run, result)] for result in results]
        text.append(f"### {BENCHES.get(bench, bench)}, `{bench}` bench\n\n" +
                    markdown(["row", "limit", "min", "typical", "max", "source", "netlist", "status"], lines))
    return "\n\n".join(text)


def not_run_text(run):
    names = [f"`{result.row.name}`" for result in run.results if not result.values]
    partly = [f"`{result.row.name}`" for result in run.results if result.values and result.missing()]
    text = []
    if names:
        text.append(f"The run left {len(names)} rows without a value, and they read not run: {', '.join(names)}.")
    if partly:
        text.append(f"These rows were not run at every corner: {', '.join(partly)}.")
    missed = [f"`{result.row.name}`" for result in run.results if result.status.startswith("missed")]
    if missed:
        listed = all(result.pending for result in run.results if result.status.startswith("missed"))
        text.append(f"The run reports {', '.join(missed)} missed" +
                    (", and `signoff/pending` gives the reason and the best figure." if listed else "."))
    return " ".join(text) or "The run gave every row a value at each of its corners and reports none missed."


# Template

def fill(template, values):
    wanted = set(PLACEHOLDER.findall(template))
    if wanted != set(values):
        raise TableError(f"template fields {sorted(wanted)} do not match the generator's {sorted(values)}")
    return PLACEHOLDER.sub(lambda found: values[found.group(1)], template)


def datasheet(run, template, root=ROOT):
    values = {
        "generated": (f"This file is generated by `{GENERATOR}` (`make datasheet`) from `{TEMPLATE}` and a signoff "
                      f"run. Edit the template or the generator, never this file."),
        "run": tables.run_sentence(run),
        "pins": pin_table(root),
        "corners": corner_table(run),
        "results": results_tables(run),
        "not_run": not_run_text(run),
        "registers": register_table(register_map(root)),
    }
    return fill(template, values)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet from a signoff run.")
    parser.add_argument("--run", type=Path, default=tables.RUN, help="folder of a whole signoff run (or its spec folder)")
    parser.add_argument("--label", default="", help="which run this is, e.g. 'whole CI run at commit dab4982'")
    parser.add_argument("--config", type=Path, default=tables.CONFIG)
    parser.add_argument("--template", type=Path, default=ROOT / TEMPLATE)
    parser.add_argument("--out", type=Path, default=ROOT / OUT)
    args = parser.parse_args(argv)

    try:
        # Read the run
        print(f"reading {args.run}")
        run = tables.load_run(args.run, args.label, args.config)
        print(f"{len(run.results)} rows, {sum(len(result.values) for result in run.results)} values")

        # Fill the template
        if not args.template.is_file():
            raise TableError(f"missing template {args.template}")
        text = datasheet(run, args.template.read_text())
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
