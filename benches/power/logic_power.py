"""Logic power from the synthesised netlist"""

import gzip
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from jujube import power  # noqa: E402
from model import loop as model_loop  # noqa: E402
from model import parameters as model_parameters  # noqa: E402

TOP = "jujube_strobe"
TOOLS = ("yosys", "sta", "iverilog", "vvp")
PARAMETERS = ROOT / "tests/cases/model_tt_0p70v_25c.json"
TESTBENCH = HERE / "power_tb.sv"
PERIOD_PS = 2500
LOCK_LIMIT = 1600
LOCKED_LEAD = 20
DUMPED_CYCLES = 400
MIN_ANNOTATED = 0.95
VT = "R"
LIBERTY_VDD = 0.7
LIBERTY_TEMP = 25.0
DONT_USE = ("*x1p*_ASAP7*", "*xp*_ASAP7*", "SDF*", "ICG*")
TIE_HIGH = (f"TIEHIx1_ASAP7_75t_{VT}", "H")
TIE_LOW = (f"TIELOx1_ASAP7_75t_{VT}", "L")


class LogicPowerError(RuntimeError):
    pass


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise LogicPowerError("FLOW_HOME is not set, so the kit's Liberty and cell Verilog cannot be found")
    platform = Path(home) / "platforms/asap7"
    if not (platform / "config.mk").is_file():
        raise LogicPowerError(f"no asap7 platform in {home}")
    return platform


def typical_liberty(platform):
    """The platform's typical NLDM Liberty files, as its config.mk lists them for the primary VT."""
    text = (platform / "config.mk").read_text()
    match = re.search(r"^export\s+TC_NLDM_LIB_FILES_T\s*=\s*((?:.*\\\n)*.*)$", text, re.MULTILINE)
    if not match:
        raise LogicPowerError(f"{platform / 'config.mk'} lists no TC_NLDM_LIB_FILES_T")
    names = match.group(1).replace("\\\n", " ").split()
    files = []
    for name in names:
        name = name.replace("$(LIB_DIR)", str(platform / "lib/NLDM")).replace("PLACEHOLDER", VT)
        path = Path(name)
        if not path.is_file():
            raise LogicPowerError(f"missing Liberty {path}")
        files.append(path)
    if len(files) < 4:
        raise LogicPowerError(f"only {len(files)} typical Liberty files in config.mk")
    return files


def unpacked(files, folder):
    """Liberty files as plain text in the run folder."""
    folder.mkdir(parents=True, exist_ok=True)
    plain = []
    for path in files:
        target = folder / path.name.removesuffix(".gz")
        if path.suffix == ".gz":
            with gzip.open(path, "rb") as source, open(target, "wb") as sink:
                shutil.copyfileobj(source, sink)
        else:
            shutil.copyfile(path, target)
        plain.append(target)
    return plain


def cell_verilog(platform):
    files = sorted((platform / "verilog/stdcell").glob(f"asap7sc7p5t_*_{VT}VT_TT_*.v"))
    if len(files) < 4:
        raise LogicPowerError(f"only {len(files)} cell Verilog files in {platform / 'verilog/stdcell'}")
    return files


def run(command, folder, name, timeout=900):
    """Run one tool, keep its log, and refuse a failure."""
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT, timeout=timeout)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise LogicPowerError(f"{name} exit {result.returncode}, see {log}")
    return text


def synthesise(folder, liberty):
    """Gate-level netlist of the logic on the typical cells; returns its path and cell count."""
    sources = [ROOT / f"rtl/{TOP}.sv"] + sorted(path for path in (ROOT / "rtl").glob("*.sv")
                                                if path.name != f"{TOP}.sv")
    sequential = next((path for path in liberty if "_SEQ_" in path.name), None)
    if sequential is None:
        raise LogicPowerError("no sequential Liberty among the typical files")
    dont_use = " ".join(f"-dont_use {pattern}" for pattern in DONT_USE)
    libraries = " ".join(f"-liberty {path}" for path in liberty)
    script = "\n".join([f"read_liberty -lib {path}" for path in liberty] + [
        f"read_slang {' '.join(str(path) for path in sources)} --top {TOP}",
        f"hierarchy -check -top {TOP}",
        f"synth -top {TOP} -flatten",
        f"dfflibmap {dont_use} -liberty {sequential}",
        "opt -purge",
        f"abc {dont_use} {libraries} -D {PERIOD_PS}",
        "opt_clean -purge",
        f"hilomap -singleton -hicell {' '.join(TIE_HIGH)} -locell {' '.join(TIE_LOW)}",
        "splitnets",
        "opt_clean -purge",
        "check -assert -noinit",
        f"tee -o cells.txt stat {libraries}",
        "write_verilog -noattr -noexpr -nohex -nodec netlist.v",
        "",
    ])
    (folder / "synth.ys").write_text(script)
    text = run(["yosys", "-q", "-l", "yosys_full.log", "synth.ys"], folder, "yosys")
    netlist = folder / "netlist.v"
    if not netlist.is_file():
        raise LogicPowerError(f"yosys wrote no netlist\n{text[-2000:]}")
    stat = (folder / "cells.txt").read_text()
    match = re.search(r"^\s*(\d+)\s+[-0-9.eE]*\s*cells\s*$", stat, re.MULTILINE) or \
        re.search(r"Number of cells:\s+(\d+)", stat)
    if not match:
        raise LogicPowerError("no cell count in yosys stat")
    cells = int(match.group(1))
    unmapped = re.findall(r"\$_\w+_", netlist.read_text())
    if unmapped:
        raise LogicPowerError(f"{len(unmapped)} generic cells left in the netlist, such as {unmapped[0]}")
    return netlist, cells


# Stimulus from the model twin

def twin_run(path=PARAMETERS):
    """The twin from reset to lock and DUMPED_CYCLES past it, one record a reference cycle."""
    parameters = model_parameters.load(path)
    loop = model_loop.Loop(parameters)
    records, patterns = [], []
    lock_edge = None
    for _ in range(LOCK_LIMIT):
        record = loop.step()
        records.append(record)
        patterns.append(loop.pattern)
        if record.band_fail:
            raise LogicPowerError(f"the twin raised band_fail at edge {record.edge}")
        if lock_edge is None and record.lock:
            lock_edge = record.edge
        if lock_edge is not None and record.edge >= lock_edge + LOCKED_LEAD + DUMPED_CYCLES:
            break
    else:
        raise LogicPowerError(f"the twin did not lock within {LOCK_LIMIT} cycles")
    dropped = [record.edge for record in records[lock_edge + LOCKED_LEAD:] if not record.lock or record.presc_en]
    if dropped:
        raise LogicPowerError(f"the twin leaves lock or enables the prescaler at edge {dropped[0]}")
    return parameters, records, patterns, lock_edge


def stimulus_words(records, patterns):
    """One hex word a cycle: pattern, count pulses, then the band, units, lock and presc_en expected."""
    lines = []
    for record, pattern in zip(records, patterns):
        if pattern is None or not 0 <= pattern < 1 << 32:
            raise LogicPowerError(f"no TDC pattern after edge {record.edge}")
        if not 0 <= record.count_edges < 256:
            raise LogicPowerError(f"{record.count_edges} count edges in cycle {record.edge}")
        word = (pattern << 32) | (record.count_edges << 24) | (record.band << 16) | (record.units << 8) \
            | (record.lock << 1) | record.presc_en
        lines.append(f"{word:016x}")
    return "\n".join(lines) + "\n"


def simulate(folder, netlist, platform, records, patterns, lock_edge):
    """Gate-level run from reset through lock, dumping the locked cycles; returns the VCD path."""
    (folder / "stimulus.hex").write_text(stimulus_words(records, patterns))
    values = {"CYCLES": len(records), "DUMP_FROM": lock_edge + LOCKED_LEAD, "DUMPED": DUMPED_CYCLES}
    command = ["iverilog", "-g2012", "-s", "power_tb", "-o", "power_tb.vvp"]
    command += [f"-Ppower_tb.{name}={value}" for name, value in values.items()]
    command += [str(TESTBENCH), str(netlist)]
    command += [str(path) for path in cell_verilog(platform)]
    run(command, folder, "iverilog")
    text = run(["vvp", "-n", "power_tb.vvp"], folder, "vvp", timeout=1800)
    match = re.search(r"edges (\d+), mismatches (\d+), dumped (\d+) cycles", text)
    if not match:
        raise LogicPowerError(f"the gate-level run did not reach its dump window, see {folder / 'vvp.log'}")
    mismatches = int(match.group(2))
    if mismatches:
        raise LogicPowerError(f"the gate-level logic left the twin on {mismatches} edges, see {folder / 'vvp.log'}")
    power.vcd_signals(folder / "activity.vcd")
    return folder / "activity.vcd"


def analyse(folder, netlist, liberty, vcd):
    """OpenSTA power with the locked activity; returns the report rows and the annotation counts."""
    script = "\n".join(
        [f"read_liberty {path}" for path in liberty]
        + [
            f"read_verilog {netlist}",
            f"link_design {TOP}",
            f"create_clock -name ref_clk -period {PERIOD_PS} [get_ports ref_clk]",
            f"read_vcd -scope power_tb/dut {vcd}",
            "report_activity_annotation > annotation.txt",
            "report_power -digits 6 > power.txt",
            "exit",
            "",
        ])
    (folder / "power.tcl").write_text(script)
    text = run(["sta", "-no_init", "-no_splash", "-exit", "power.tcl"], folder, "sta")
    for phrase in ("Error", "error:"):
        if phrase in text:
            raise LogicPowerError(f"sta reported an error, see {folder / 'sta.log'}")
    for name in ("annotation.txt", "power.txt"):
        if not (folder / name).is_file():
            raise LogicPowerError(f"sta wrote no {name}")
    rows = power.read_power_report((folder / "power.txt").read_text())
    pins, annotated = power.read_annotation((folder / "annotation.txt").read_text())
    return rows, pins, annotated


def check_corner(env):
    """Refuse a corner other than the one the typical Liberty and the twin's parameters were made for."""
    if env is None:
        return
    if not (str(env["corner"]).startswith("tt") and abs(env["vdd"] - LIBERTY_VDD) < 1e-6
            and abs(env["temp"] - LIBERTY_TEMP) < 1e-6):
        raise LogicPowerError(f"corner {env['corner']} ({env['vdd']:g} V, {env['temp']:g} C) is not the typical "
                              f"Liberty's {LIBERTY_VDD:g} V, {LIBERTY_TEMP:g} C, so the logic cannot be estimated there")


def measure(folder, env=None):
    """Logic power at the typical corner, in W, with the annotation counts."""
    check_corner(env)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise LogicPowerError(f"{', '.join(missing)} not on the PATH")
    platform = flow_home()
    liberty = unpacked(typical_liberty(platform), folder / "liberty")

    # Synthesise
    print(f"logic: synthesising {TOP} on {', '.join(path.name for path in liberty)}", flush=True)
    netlist, cells = synthesise(folder, liberty)
    print(f"logic: {cells} cells", flush=True)

    # Run the twin to lock and the netlist beside it
    parameters, records, patterns, lock_edge = twin_run()
    print(f"logic: the twin locks at edge {lock_edge} in band {records[lock_edge].band} "
          f"({parameters.corner} parameters, {parameters.made_by})", flush=True)
    vcd = simulate(folder, netlist, platform, records, patterns, lock_edge)
    print(f"logic: gate-level run matches the twin on all {len(records)} edges", flush=True)

    # Estimate
    rows, pins, annotated = analyse(folder, netlist, liberty, vcd)
    if annotated < MIN_ANNOTATED * pins:
        raise LogicPowerError(f"only {annotated} of {pins} pins have activity from the locked run")
    total = rows["Total"][3]
    print(f"logic: {annotated} of {pins} pins annotated; internal {rows['Total'][0] * 1e6:.2f} uW, "
          f"switching {rows['Total'][1] * 1e6:.2f} uW, leakage {rows['Total'][2] * 1e6:.3f} uW", flush=True)
    source = (f"synthesised netlist ({cells} cells, no wire load, typical RVT Liberty), activity of "
              f"{DUMPED_CYCLES} locked cycles of a gate-level run that followed the twin; the routed "
              "netlist lies only in the flow bench's own run folder")
    return {"total_w": total, "pins": pins, "annotated": annotated, "cells": cells, "source": source}
