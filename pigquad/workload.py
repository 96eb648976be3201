"""Lock workload: pq_ctrl's routed netlist in Icarus, and its power from the VCD."""

import math
import os
import pathlib
import re
import subprocess

from pigquad.spice import ROOT, SimulationError, figures, progress, require

TESTBENCH = ROOT / "flow" / "pq_ctrl_workload.sv"
TOP = "pq_ctrl_workload"
SCOPE = f"{TOP}/dut"
CLOCK_PORT = "ref_clk"
REF_PERIOD_S = 20e-9
TT_LIBRARY = "sky130_fd_sc_hd__tt_025C_1v80.lib"
BENCH_FIGURES = ("lock_cycles", "iq_cycles", "window_start_ns", "window_end_ns", "band", "icp", "bw_fail", "trima",
                 "iq_fail")

POWER_GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")
POWER_ROW = re.compile(r"^(\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)%$")
SHARE_ROW = re.compile(r"^\s+\S+%\s+\S+%\s+\S+%$")
ANNOTATION_ROW = re.compile(r"^(vcd|saif|input|unannotated)\s+(\d+)$")
PIN_ROW = re.compile(r"^pin (sequential|clock) (\S+)$")
ANNOTATED_PIN = re.compile(r"^(vcd|saif|input|user|global|propagated|clock|constant|defaulted|unknown)\s+\S+$")
SECTION = re.compile(r"^workload power: (.+)$")
VCD_READ = re.compile(r"^Annotated (\d+) pin activities\.$")

# Sections that the power script prints, in order
SECTIONS = ("default activity", "vcd read", "pins", "annotation", "vcd activity", "end")


class WorkloadError(SimulationError):
    """A workload simulation, VCD or power report that is missing or cannot be read."""


# Kit files

def kit_folder():
    pdk_root = os.environ.get("PDK_ROOT")
    folder = pathlib.Path(pdk_root or "") / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    if not pdk_root or not folder.is_dir():
        raise WorkloadError(f"PDK_ROOT ({pdk_root}) holds no sky130_fd_sc_hd library")
    return folder


def cell_models():
    folder = kit_folder() / "verilog"
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for model in models:
        if not model.is_file():
            raise WorkloadError(f"cell model {model} missing")
    return models


def platform_lefs():
    """The flow platform's LEF files, which read without the kit's obsolete-statement warning."""
    flow_home = os.environ.get("FLOW_HOME")
    folder = pathlib.Path(flow_home or "") / "platforms" / "sky130hd" / "lef"
    if not flow_home or not folder.is_dir():
        raise WorkloadError(f"FLOW_HOME ({flow_home}) holds no sky130hd platform")
    lefs = [folder / "sky130_fd_sc_hd.tlef", folder / "sky130_fd_sc_hd_merged.lef"]
    for lef in lefs:
        if not lef.is_file():
            raise WorkloadError(f"LEF {lef} missing")
    return lefs


def tt_library():
    library = kit_folder() / "lib" / TT_LIBRARY
    if not library.is_file():
        raise WorkloadError(f"library {library} missing")
    return library


def run(command, folder, log_name):
    """Run a tool in the folder, its output streamed to a log; the log text is returned."""
    log_path = folder / log_name
    with open(log_path, "w") as log:
        try:
            process = subprocess.Popen(command, cwd=folder, stdin=subprocess.DEVNULL,
                                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                       errors="replace")
        except OSError as error:
            raise WorkloadError(f"{command[0]} cannot run: {error}") from error
        for line in process.stdout:
            log.write(line)
            if line.startswith("workload"):
                progress(line.rstrip())
        returncode = process.wait()
    text = log_path.read_text(errors="replace")
    if returncode != 0:
        tail = "\n".join(text.splitlines()[-10:])
        raise WorkloadError(f"{command[0]} exited with {returncode}; end of {log_path}:\n{tail}")
    return text


# Simulation

def simulate(netlist, folder):
    """Run the lock workload on a gate-level netlist; the testbench's figures and the VCD's path."""
    netlist = pathlib.Path(netlist)
    if not netlist.is_file():
        raise WorkloadError(f"netlist {netlist} missing")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vcd = folder / "workload.vcd"
    vcd.unlink(missing_ok=True)

    text = gate_level(netlist, TESTBENCH, TOP, folder, vcd)
    return bench_figures(text, vcd)


def gate_level(sources, testbench, top, folder, vcd, plusargs=()):
    """Compile a netlist (or RTL) with the kit's cell models under a testbench and run it; the log text."""
    sources = [sources] if isinstance(sources, (str, pathlib.Path)) else list(sources)
    image = folder / f"{top}.vvp"

    # Flip-flops get one unit of delay so that the clock tree's buffers, which have none, can't
    # race the data they launch.
    progress(f"workload: compiling {', '.join(pathlib.Path(source).name for source in sources)} "
             "with the kit's cell models")
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", top, "-o", str(image),
         *map(str, cell_models()), *map(str, sources), str(testbench)], folder, "compile.log")

    progress(f"workload: simulating under {top}")
    return run(["vvp", "-n", str(image), f"+vcd={vcd}", *plusargs], folder, "workload.log")


def bench_figures(text, vcd):
    """The testbench's figures, refused unless it reached its end."""
    if "workload: done" not in text.splitlines():
        raise WorkloadError("the workload did not reach its end")
    found = figures(text)
    require(found, *BENCH_FIGURES)
    start, end = found["window_start_ns"], found["window_end_ns"]
    if not end > start > 0:
        raise WorkloadError(f"window from {start} to {end} ns")
    found["vcd"] = pathlib.Path(vcd)
    return found


# VCD

TIME_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


def vcd_activity(path, scope, names):
    """Span (s) of a VCD and each named variable's transitions, duty and density (per s).

    scope is the variable's scope path ("top/dut"). A change to or from x or z counts half, as
    in OpenSTA's reader, and a variable's first value counts none.
    """
    wanted = {}
    scopes = []
    unit = None
    start = None
    end = None
    last = {}
    counts = {}
    high = {}
    changed = {}
    in_header = True
    in_comment = False
    pending = []
    try:
        handle = open(path, errors="replace")
    except OSError as error:
        raise WorkloadError(f"{path}: {error}") from error
    with handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if in_header:
                pending.extend(words)
                if pending[-1] != "$end" and pending[0] != "$enddefinitions":
                    continue
                command = pending
                pending = []
                keyword = command[0]
                if keyword == "$timescale":
                    unit = time_unit(" ".join(command[1:-1]), path)
                elif keyword == "$scope" and len(command) >= 3:
                    scopes.append(command[2])
                elif keyword == "$upscope":
                    if not scopes:
                        raise WorkloadError(f"{path} line {number}: $upscope outside a scope")
                    scopes.pop()
                elif keyword == "$var" and len(command) >= 6:
                    name = command[4]
                    if "/".join(scopes) == scope and name in names:
                        wanted.setdefault(command[3], []).append(name)
                elif keyword == "$enddefinitions":
                    in_header = False
                elif keyword not in ("$date", "$version", "$comment"):
                    raise WorkloadError(f"{path} line {number} not understood: {line.strip()[:80]}")
                continue

            word = words[0]
            if in_comment or word == "$comment":
                in_comment = words[-1] != "$end" or (word == "$comment" and len(words) == 1)
                continue
            if word.startswith("#"):
                try:
                    time = int(word[1:])
                except ValueError as error:
                    raise WorkloadError(f"{path} line {number}: bad time {word}") from error
                if end is not None and time < end:
                    raise WorkloadError(f"{path} line {number}: time runs back to {time}")
                if start is None:
                    start = time
                end = time
                continue
            if word in ("$dumpvars", "$dumpon", "$dumpoff", "$dumpall", "$end"):
                continue
            if word[0] in "01xzXZ" and len(words) == 1:
                value, code = word[0].lower(), word[1:]
            elif word[0] in "bBrR" and len(words) == 2:
                value, code = word[1:].lower(), words[1]
            else:
                raise WorkloadError(f"{path} line {number} not understood: {line.strip()[:80]}")
            # Icarus lists parameter values before the first time
            if end is None and code in wanted:
                raise WorkloadError(f"{path} line {number}: a value before any time")
            if code in wanted:
                if code in last:
                    before = last[code]
                    if before == "1":
                        high[code] += end - changed[code]
                    if value != before:
                        counts[code] += 0.5 if {value, before} & {"x", "z"} else 1.0
                else:
                    counts[code] = 0.0
                    high[code] = 0
                last[code] = value
                changed[code] = end

    if in_header:
        raise WorkloadError(f"{path}: the header does not end")
    if unit is None:
        raise WorkloadError(f"{path}: no $timescale")
    missing = [name for name in names if not any(name in found for found in wanted.values())]
    if missing:
        raise WorkloadError(f"{path}: no variable {', '.join(missing)} in scope {scope}")
    if start is None or end <= start:
        raise WorkloadError(f"{path}: no time span")

    span = (end - start) * unit
    activity = {"span_s": span, "start_s": start * unit, "end_s": end * unit}
    for code, found in wanted.items():
        if code not in counts:
            raise WorkloadError(f"{path}: {found[0]} never takes a value")
        on = high[code] + (end - changed[code] if last[code] == "1" else 0)
        for name in found:
            activity[name] = {"transitions": counts[code], "duty": on / (end - start),
                              "density": counts[code] / span}
    return activity


def time_unit(text, path):
    match = re.fullmatch(r"(1|10|100)\s*(s|ms|us|ns|ps|fs)", text.strip())
    if not match:
        raise WorkloadError(f"{path}: timescale {text!r} not understood")
    return int(match.group(1)) * TIME_UNITS[match.group(2)]


def check_window(activity, bench):
    """The VCD must span the testbench's window, with the reference toggling throughout."""
    window = (bench["window_end_ns"] - bench["window_start_ns"]) * 1e-9
    if abs(activity["span_s"] - window) > 1e-12 + 1e-9 * window:
        raise WorkloadError(f"VCD spans {activity['span_s'] * 1e9:.3f} ns, the window {window * 1e9:.3f} ns")
    expected = 2 * window / REF_PERIOD_S
    found = activity[CLOCK_PORT]["transitions"]
    if abs(found - expected) > 1:
        raise WorkloadError(f"{CLOCK_PORT} makes {found:g} transitions in the VCD, {expected:g} expected")
    return window


# Power

CLOCK_NETWORK = r"""
proc clock_network {port} {
  set pins [dict create $port 1]
  set queue [get_nets $port]
  set seen [dict create]
  while {[llength $queue] > 0} {
    set net [lindex $queue 0]
    set queue [lrange $queue 1 end]
    if {[dict exists $seen [get_full_name $net]]} {
      continue
    }
    dict set seen [get_full_name $net] 1
    foreach pin [get_pins -quiet -of_objects $net] {
      dict set pins [get_full_name $pin] 1
      if {[get_property $pin is_port] || [get_property $pin direction] ne "input"} {
        continue
      }
      set cell [get_cells -of_objects $pin]
      if {[get_property $cell is_buffer] || [get_property $cell is_inverter]
          || [get_property $cell is_clock_gate]} {
        # Follow the output, which a dummy load of the clock tree leaves unconnected
        foreach out [get_pins -of_objects $cell -filter "direction==output"] {
          dict set pins [get_full_name $out] 1
          set next [get_nets -quiet -of_objects $out]
          if {$next ne "NULL"} {
            lappend queue {*}$next
          }
        }
      }
    }
  }
  return [dict keys $pins]
}

proc sequential_pins {} {
  set cells [concat [all_registers -cells] [get_cells -quiet -hierarchical -filter is_clock_gate]]
  set pins [dict create]
  foreach cell $cells {
    foreach pin [get_pins -of_objects $cell] {
      if {[get_property $pin direction] in {input output bidirect}} {
        dict set pins [get_full_name $pin] 1
      }
    }
  }
  return [dict keys $pins]
}
"""


def power_script(design, vcd, scope=SCOPE):
    """OpenROAD commands that report power with default activity, then with the VCD's.

    design holds the library, the constraints and either a database (odb) with its parasitics
    (spef) or a netlist with its top module and LEF files.
    """
    if "odb" in design:
        read = [f"read_db {{{design['odb']}}}", f"read_sdc {{{design['sdc']}}}",
                f"read_spef {{{design['spef']}}}"]
    else:
        read = [*(f"read_lef {{{lef}}}" for lef in design["lefs"]), f"read_verilog {{{design['netlist']}}}",
                f"link_design {design['top']}", f"read_sdc {{{design['sdc']}}}"]
    lines = [
        CLOCK_NETWORK,
        f"read_liberty {{{design['library']}}}",
        *read,
        "set_propagated_clock [all_clocks]",
        'puts "workload power: default activity"',
        "report_power -digits 6",
        'puts "workload power: vcd read"',
        f"read_vcd -scope {{{scope}}} {{{vcd}}}",
        'puts "workload power: pins"',
        "foreach pin [sequential_pins] {",
        '  puts "pin sequential $pin"',
        "}",
        f"foreach pin [clock_network {CLOCK_PORT}] {{",
        '  puts "pin clock $pin"',
        "}",
        'puts "workload power: annotation"',
        "report_activity_annotation -report_annotated -report_unannotated",
        'puts "workload power: vcd activity"',
        "report_power -digits 6",
        'puts "workload power: end"',
    ]
    return "\n".join(lines) + "\n"


def split_sections(text):
    """The power script's output cut at its section marks, which must all come, in order."""
    sections = {}
    current = None
    for line in text.splitlines():
        match = SECTION.match(line)
        if match:
            current = match.group(1)
            if current in sections:
                raise WorkloadError(f"power log has section {current} twice")
            sections[current] = []
        elif current is not None:
            sections[current].append(line)
        elif line.strip() and not line.startswith(("#", "[INFO ")):
            # Reading the design must not warn, for example of parasitics that match no net
            raise WorkloadError(f"power log says before its reports: {line.strip()[:120]}")
    if list(sections) != list(SECTIONS):
        raise WorkloadError("power log sections " + ", ".join(sections) + " instead of " + ", ".join(SECTIONS))
    return sections


def read_power(lines):
    """Power (W) by group and in total from one report_power; every line must be understood."""
    groups = {}
    total = None
    for line in lines:
        stripped = line.strip()
        if (not stripped or set(stripped) == {"-"} or stripped.startswith("Group ")
                or stripped.startswith("Power ") or SHARE_ROW.match(line)):
            continue
        match = POWER_ROW.match(stripped)
        if not match or match.group(1) not in POWER_GROUPS + ("Total",):
            raise WorkloadError(f"power report line not understood: {stripped[:80]}")
        try:
            internal, switching, leakage, row_total = (float(match.group(index)) for index in range(2, 6))
        except ValueError as error:
            raise WorkloadError(f"power report line not understood: {stripped[:80]}") from error
        if not all(math.isfinite(value) and value >= 0 for value in (internal, switching, leakage, row_total)):
            raise WorkloadError(f"power report line not understood: {stripped[:80]}")
        if abs(internal + switching + leakage - row_total) > 1e-3 * row_total + 1e-12:
            raise WorkloadError(f"power report row {match.group(1)} does not add up")
        if match.group(1) == "Total":
            if total is not None:
                raise WorkloadError("power report has two totals")
            total = row_total
        else:
            groups[match.group(1)] = row_total
    missing = [name for name in POWER_GROUPS if name not in groups]
    if total is None or missing:
        raise WorkloadError("power report lacks " + ", ".join(missing + ([] if total else ["Total"])))
    if abs(sum(groups.values()) - total) > 1e-3 * total + 1e-12:
        raise WorkloadError(f"power report groups add to {sum(groups.values()):g} W, the total is {total:g} W")
    if total <= 0:
        raise WorkloadError("power report total is zero")
    groups["Total"] = total
    return groups


def read_vcd_log(lines):
    """Pins that read_vcd annotated; a warning of any kind, such as a clock period that differs
    from the constraints, fails."""
    text = [line.strip() for line in lines if line.strip()]
    match = VCD_READ.match(text[0]) if len(text) == 1 else None
    if not match:
        raise WorkloadError("read_vcd said: " + " / ".join(text)[:200])
    return int(match.group(1))


def read_pins(lines):
    """Sequential and clock pins from the power script's pin list, as two sets of names."""
    pins = {"sequential": set(), "clock": set()}
    for line in lines:
        match = PIN_ROW.match(line.strip())
        if not match:
            raise WorkloadError(f"pin list line not understood: {line.strip()[:80]}")
        kind, name = match.groups()
        if name in pins[kind]:
            raise WorkloadError(f"{kind} pin {name} listed twice")
        pins[kind].add(name)
    for kind, names in pins.items():
        if not names:
            raise WorkloadError(f"pin list has no {kind} pins")
    return pins


def read_annotation(lines):
    """Counts by origin and the pins by origin from report_activity_annotation.

    The pins come back as a dict of name to origin, with "none" for an unannotated pin.
    """
    counts = {}
    origins = {}
    listing = None
    for line in lines:
        stripped = line.strip()
        if not stripped:
            continue
        match = ANNOTATION_ROW.match(stripped)
        if listing is None and match and match.group(1) not in counts:
            counts[match.group(1)] = int(match.group(2))
        elif stripped in ("Annotated pins:", "Unannotated pins:"):
            listing = stripped.split()[0].lower()
        elif listing == "annotated" and ANNOTATED_PIN.match(stripped):
            origin, name = stripped.split()
            origins[name] = origin
        elif listing == "unannotated" and line.startswith(" ") and len(line.split()) == 1:
            origins[stripped] = "none"
        else:
            raise WorkloadError(f"annotation report line not understood: {stripped[:80]}")
    if "unannotated" not in counts or listing != "unannotated":
        raise WorkloadError("annotation report lacks its counts or its pin lists")
    for origin in ("vcd", "saif", "input"):
        listed = sum(value == origin for value in origins.values())
        if listed != counts.get(origin, 0):
            raise WorkloadError(f"annotation report counts {counts.get(origin, 0)} {origin} pins "
                                f"but lists {listed}")
    listed = sum(value == "none" for value in origins.values())
    if counts["unannotated"] != listed:
        raise WorkloadError(f"annotation report counts {counts['unannotated']} unannotated pins "
                            f"but lists {listed}")
    return counts, origins


def power_results(text):
    """Figures from the power script's log, with the pins that the VCD annotates counted."""
    sections = split_sections(text)
    default = read_power(sections["default activity"])
    workload = read_power(sections["vcd activity"])
    pins = read_pins(sections["pins"])
    counts, origins = read_annotation(sections["annotation"])
    if read_vcd_log(sections["vcd read"]) != counts.get("vcd", 0):
        raise WorkloadError("read_vcd and the annotation report disagree on the annotated pins")

    found = {
        "ctrl_power_lock_mw": workload["Total"] * 1e3,
        "ctrl_power_lock_clock_mw": workload["Clock"] * 1e3,
        "ctrl_power_lock_sequential_mw": workload["Sequential"] * 1e3,
        "ctrl_power_default_tt_mw": default["Total"] * 1e3,
        "pins_vcd": counts.get("vcd", 0),
        "pins_unannotated": counts["unannotated"],
    }
    for kind, names in pins.items():
        unknown = [name for name in names if name not in origins]
        if unknown:
            raise WorkloadError(f"{kind} pin {unknown[0]} is in neither annotation list")
        found[f"{kind}_pins"] = len(names)
        found[f"{kind}_pins_annotated"] = sum(origins[name] == "vcd" for name in names)
    return found


def check_annotation(found):
    """Every sequential and clock pin must take its activity from the VCD."""
    for kind in ("sequential", "clock"):
        annotated, total = found[f"{kind}_pins_annotated"], found[f"{kind}_pins"]
        if annotated != total:
            raise WorkloadError(f"the VCD annotates {annotated:g} of {total:g} {kind} pins")


def routed_design(results):
    """The flow's final database, constraints, parasitics and netlist, with the tt library."""
    results = pathlib.Path(results)
    design = {"odb": results / "6_final.odb", "sdc": results / "6_final.sdc",
              "spef": results / "6_final.spef", "netlist": results / "6_final.v"}
    for name, path in design.items():
        if not path.is_file():
            raise WorkloadError(f"flow result {path} missing")
    design["library"] = tt_library()
    return design


def report_power(design, vcd, folder, scope=SCOPE):
    """Run the power script in OpenROAD and read its figures."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "power.tcl"
    script.write_text(power_script(design, vcd, scope))
    progress("workload: reading the VCD into OpenROAD with the tt library")
    text = run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], folder, "power.log")
    return power_results(text)


def lock_power(results, folder):
    """The controller's power in lock from the workload on the routed design in results."""
    design = routed_design(results)
    bench = simulate(design["netlist"], folder)
    activity = vcd_activity(bench["vcd"], SCOPE, [CLOCK_PORT])
    window = check_window(activity, bench)
    progress(f"workload: window of {window * 1e9:.0f} ns in lock, "
             f"{bench['lock_cycles']:g} cycles to lock")

    found = report_power(design, bench["vcd"], folder)
    check_annotation(found)
    found.update({name: bench[name] for name in BENCH_FIGURES})
    found["window_cycles"] = round(window / REF_PERIOD_S)
    return found
