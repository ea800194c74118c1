#!/usr/bin/env python3
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "reiquad.limits.toml"
BUILD = ROOT / "build" / "sizing"
TABLES = ROOT / "sizing" / "tables"
COMMAND = "python3 sizing/sweep.py"
WORKERS = 2

WIDTH_UM = 1.0
LENGTHS_UM = [0.13, 0.30, 0.50, 1.00]
DEVICES = ["nmos", "pmos"]
TABLE_STEP_V = 0.025
SWEEP_STEP_V = 0.001
THRESHOLD_CURRENT_A = 100e-9  # times W/L
GM_ID_QUOTED = 10.0
DRIVER_WIDTHS_UM = [1, 2, 4]
LOADS_FF = [10, 50, 100]


# CORNERS

def read_corners(path=LIMITS):
    with open(path, "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    return [{key: corner[key] for key in ("name", "process", "vdd", "temp")} for corner in corners]


def header(title, corner):
    return (f"{title}, {corner['name']}\n"
            f".lib cornerMOSlv.lib mos_{corner['process']}\n"
            f".temp {corner['temp']}\n"
            f".param vdd={corner['vdd']}\n"
            ".option method=gear reltol=1e-4\n")


def length_name(length_um):
    return f"{round(length_um * 1000)}"


# DECKS

def gmid_deck(corner):
    vdd = corner["vdd"]
    lines = [header("gm/ID sweep", corner), ".option abstol=1e-15",
             "Vgate gate 0 0",
             "Egate gate_p 0 gate 0 -1  $ PMOS gate mirrors the NMOS one below its grounded source"]
    probes = []
    for device in DEVICES:
        sign = 1 if device == "nmos" else -1
        gate = "gate" if device == "nmos" else "gate_p"
        for length in LENGTHS_UM:
            name = f"{device}_{length_name(length)}"
            lines.append(f"Vdrain_{name} drain_{name} 0 {sign * vdd / 2:.4f}")
            lines.append(f"X{name} drain_{name} {gate} 0 0 sg13_lv_{device} w={WIDTH_UM}u l={length:.2f}u"
                         "  $ currents per um")
            probes.append(f"i(vdrain_{name})")
    lines += [".control", "set num_threads=1", "save " + " ".join(probes),
              f"dc vgate {-0.005:.3f} {vdd + 0.005:.3f} {SWEEP_STEP_V}",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata gmid.dat " + " ".join(probes), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def current_deck(corner):
    vdd = corner["vdd"]
    lines = [header("On-currents and cell read current", corner), ".option abstol=1e-15",
             f"Vhigh high 0 {vdd}", f"Vlow low 0 {-vdd}",
             "* ON AND OFF CURRENTS",
             f"Von_n drain_on_n 0 {vdd}",
             "XON_N drain_on_n high 0 0 sg13_lv_nmos w=1u l=0.13u  $ per um at minimum L",
             f"Von_p drain_on_p 0 {-vdd}",
             "XON_P drain_on_p low 0 0 sg13_lv_pmos w=1u l=0.13u  $ per um at minimum L",
             f"Voff_n drain_off_n 0 {vdd}",
             "XOFF_N drain_off_n 0 0 0 sg13_lv_nmos w=1u l=0.13u  $ per um at minimum L",
             f"Voff_p drain_off_p 0 {-vdd}",
             "XOFF_P drain_off_p 0 0 0 sg13_lv_pmos w=1u l=0.13u  $ per um at minimum L",
             "* READ STACK",
             f"Vbitline bitline 0 {vdd}",
             "XACCESS node high bitline 0 sg13_lv_nmos w=0.30u l=0.13u  $ the cell's N5",
             "XPULLDOWN node high 0 0 sg13_lv_nmos w=0.50u l=0.13u  $ the cell's N1 with B high",
             ".control", "set num_threads=1", "op",
             "let nmos_on = -i(von_n) * 1e6",
             "let pmos_on = i(von_p) * 1e6",
             "let nmos_off = -i(voff_n) * 1e9",
             "let pmos_off = i(voff_p) * 1e9",
             "let read_current = -i(vbitline) * 1e6",
             "let read_node = v(node) * 1e3"]
    for name in ("nmos_on", "pmos_on", "nmos_off", "pmos_off", "read_current", "read_node"):
        lines.append(f'echo "{name} = $&{name}"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def driver_name(width, load):
    return f"w{width}_c{load}"


def delay_deck(corner):
    vdd = corner["vdd"]
    half = vdd / 2
    lines = [header("Inverter delays", corner),
             ".subckt inverter in out supply wn=1u wp=2u",
             "XN out in 0 0 sg13_lv_nmos w={wn} l=0.13u  $ width of the table row",
             "XP out in supply supply sg13_lv_pmos w={wp} l=0.13u  $ twice the NMOS",
             ".ends",
             f"Vsupply supply 0 {vdd}",
             f"Vinput input 0 PULSE(0 {vdd} 100p 50p 50p 2n 4n)",
             "* FO4",
             "XSHAPE input fo4_in supply inverter",
             "XFO4 fo4_in fo4_out supply inverter"]
    lines += [f"XSIDE{k} fo4_in side{k} supply inverter" for k in range(1, 4)]
    for k in range(1, 5):
        lines.append(f"XLOAD{k} fo4_out load{k} supply inverter")
        lines.append(f"XFAR{k} load{k} far{k} supply inverter wn=4u wp=8u")
    lines.append("* CAPACITIVE LOADS")
    measures = [f"meas tran fo4_rise trig v(fo4_in) val={half} fall=1 targ v(fo4_out) val={half} rise=1",
                f"meas tran fo4_fall trig v(fo4_in) val={half} rise=1 targ v(fo4_out) val={half} fall=1"]
    for width in DRIVER_WIDTHS_UM:
        for load in LOADS_FF:
            name = driver_name(width, load)
            lines.append(f"XPRE_{name} input pre_{name} supply inverter wn={width / 4}u wp={width / 2}u")
            lines.append(f"XDRV_{name} pre_{name} out_{name} supply inverter wn={width}u wp={2 * width}u")
            lines.append(f"Cload_{name} out_{name} 0 {load}f")
            node_in, node_out = f"v(pre_{name})", f"v(out_{name})"
            measures += [
                f"meas tran {name}_rise trig {node_in} val={half} fall=1 targ {node_out} val={half} rise=1",
                f"meas tran {name}_fall trig {node_in} val={half} rise=1 targ {node_out} val={half} fall=1",
                f"meas tran {name}_rise_time trig {node_out} val={0.1 * vdd} rise=1 "
                f"targ {node_out} val={0.9 * vdd} rise=1",
                f"meas tran {name}_fall_time trig {node_out} val={0.9 * vdd} fall=1 "
                f"targ {node_out} val={0.1 * vdd} fall=1"]
    lines += [".control", "set num_threads=1", "tran 1p 4n"] + measures + [".endc", ".end"]
    return "\n".join(lines) + "\n"


# RUNS

def kit_root():
    root = os.environ.get("PDK_ROOT", "").strip()
    if not root:
        raise RuntimeError("PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2")
    return Path(root)


def run_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit_root()))
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck}, see {log}")
    return log.read_text()


def parse_values(text, names):
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)(\s|$)", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError("missing from the ngspice output: " + ", ".join(missing))
    return {name: values[name] for name in names}


def parse_wrdata(text):
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) < 3:
        raise ValueError("sweep output has no data")
    names = rows[0]
    columns = {name: [] for name in names}
    for row in rows[1:]:
        if len(row) != len(names):
            raise ValueError("sweep output has a short row")
        for name, value in zip(names, row):
            columns[name].append(float(value))
    return columns


def run_corner(corner, build=BUILD):
    folder = build / corner["name"]
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    kit = kit_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(kit, folder / ".spiceinit")

    run_deck(folder, "gmid", gmid_deck(corner))
    sweep = parse_wrdata((folder / "gmid.dat").read_text())

    currents = parse_values(run_deck(folder, "current", current_deck(corner)),
                            ["nmos_on", "pmos_on", "nmos_off", "pmos_off", "read_current", "read_node"])

    delay_names = ["fo4_rise", "fo4_fall"]
    for width in DRIVER_WIDTHS_UM:
        for load in LOADS_FF:
            name = driver_name(width, load)
            delay_names += [f"{name}_rise", f"{name}_fall", f"{name}_rise_time", f"{name}_fall_time"]
    delays = parse_values(run_deck(folder, "delay", delay_deck(corner)), delay_names)
    return {"corner": corner, "sweep": sweep, "currents": currents, "delays": delays}


# CURVES

def threshold(gate, current, target):
    for k in range(1, len(gate)):
        if current[k - 1] < target <= current[k]:
            low, high = math.log(current[k - 1]), math.log(current[k])
            return gate[k - 1] + (math.log(target) - low) / (high - low) * (gate[k] - gate[k - 1])
    raise ValueError("the threshold current is outside the sweep")


def gm_over_id(gate, current):
    # d ln(ID) / dVGS by central differences, without the end points
    return [(math.log(current[k + 1]) - math.log(current[k - 1])) / (gate[k + 1] - gate[k - 1])
            for k in range(1, len(gate) - 1)]


def current_at_gm_id(gate, current, gm_id):
    # strong-inversion side, past the peak of gm/ID
    ratio = gm_over_id(gate, current)
    start = ratio.index(max(ratio))
    for k in range(start + 1, len(ratio)):
        if ratio[k - 1] >= gm_id > ratio[k]:
            fraction = (ratio[k - 1] - gm_id) / (ratio[k - 1] - ratio[k])
            return current[k] + fraction * (current[k + 1] - current[k])
    raise ValueError("gm/ID does not fall through the given value")


def device_curves(result):
    vdd = result["corner"]["vdd"]
    sweep = result["sweep"]
    gate = sweep[next(name for name in sweep if name.endswith("sweep"))]
    curves = []
    for device in DEVICES:
        for length in LENGTHS_UM:
            current = [abs(value) for value in sweep[f"i(vdrain_{device}_{length_name(length)})"]]
            ratio = gm_over_id(gate, current)
            points = []
            steps = math.floor(vdd / TABLE_STEP_V + 1e-9)
            for step in range(steps + 1):
                target = step * TABLE_STEP_V
                k = min(range(1, len(gate) - 1), key=lambda index: abs(gate[index] - target))
                if abs(gate[k] - target) > SWEEP_STEP_V / 2:
                    raise ValueError(f"no sweep point at {target} V")
                points.append((target, current[k] * 1e6 / WIDTH_UM, ratio[k - 1]))
            curves.append({
                "device": device, "length": length, "points": points,
                "threshold": threshold(gate, current, THRESHOLD_CURRENT_A * WIDTH_UM / length),
                "quoted": current_at_gm_id(gate, current, GM_ID_QUOTED) * 1e6 / WIDTH_UM})
    return curves


# TABLES

def generated_line(comment):
    return f"{comment}Generated by sizing/sweep.py with {COMMAND}\n"


def write_gmid(results, path):
    with open(path, "w") as handle:
        handle.write(generated_line("# "))
        handle.write("corner,device,l_um,vgs_magnitude_v,id_per_w_ua_per_um,gm_per_id_per_v,vt_magnitude_v\n")
        for result in results:
            for curve in result["curves"]:
                for gate, current, ratio in curve["points"]:
                    handle.write(f"{result['corner']['name']},{curve['device']},{curve['length']:.2f},"
                                 f"{gate:.3f},{current:.4g},{ratio:.2f},{curve['threshold']:.3f}\n")


def delay_figures(result):
    currents, delays = result["currents"], result["delays"]
    figures = [("nmos_on_current_per_um", currents["nmos_on"], "uA/um"),
               ("pmos_on_current_per_um", currents["pmos_on"], "uA/um"),
               ("nmos_off_current_per_um", currents["nmos_off"], "nA/um"),
               ("pmos_off_current_per_um", currents["pmos_off"], "nA/um"),
               ("cell_read_current", currents["read_current"], "uA"),
               ("cell_read_node", currents["read_node"], "mV"),
               ("fo4_delay_rise", delays["fo4_rise"] * 1e12, "ps"),
               ("fo4_delay_fall", delays["fo4_fall"] * 1e12, "ps"),
               ("fo4_delay", (delays["fo4_rise"] + delays["fo4_fall"]) * 0.5e12, "ps")]
    for width in DRIVER_WIDTHS_UM:
        for load in LOADS_FF:
            name = driver_name(width, load)
            label = f"inverter_{width}um_{load}ff"
            rise, fall = delays[f"{name}_rise"] * 1e12, delays[f"{name}_fall"] * 1e12
            figures += [(f"{label}_delay_rise", rise, "ps"), (f"{label}_delay_fall", fall, "ps"),
                        (f"{label}_delay", (rise + fall) / 2, "ps"),
                        (f"{label}_rise_time", delays[f"{name}_rise_time"] * 1e12, "ps"),
                        (f"{label}_fall_time", delays[f"{name}_fall_time"] * 1e12, "ps")]
    return figures


def write_delay(results, path):
    with open(path, "w") as handle:
        handle.write(generated_line("# "))
        handle.write("corner,figure,value,unit\n")
        for result in results:
            for name, value, unit in delay_figures(result):
                handle.write(f"{result['corner']['name']},{name},{value:.4g},{unit}\n")


def joined(values, form):
    return " / ".join(form.format(value) for value in values)


def write_summary(results, path):
    lengths = joined(LENGTHS_UM, "{:.2f}")
    loads = joined(LOADS_FF, "{}")
    text = [generated_line(""), "\n# Sizing tables\n\n",
            "The tables come from ngspice runs of the kit's sg13_lv_nmos and sg13_lv_pmos at the "
            "specification's five corners. PMOS figures are magnitudes.\n\n",
            "- The gm/ID curves (gmid.csv) have W = 1 um and the drain at half the supply. gm/ID is the slope "
            "of ln ID over a 1 mV sweep.\n",
            "- The threshold is the gate voltage at a drain current of 100 nA times W/L, with the drain at half "
            "the supply.\n",
            "- On-currents have gate and drain at the supply. Off-currents have the drain at the supply and the "
            "gate at the source. Both are at L = 0.13 um.\n",
            "- The read stack is the cell's access device (0.30/0.13 um) in series with its pull-down "
            "(0.50/0.13 um), with word line, bit line and pull-down gate at the supply. The read node is the "
            "level between the two.\n",
            "- Inverters have L = 0.13 um and a PMOS twice as wide as the NMOS. The FO4 inverter (1/2 um) is "
            "driven by its own size with a fan-out of four, and drives four copies of itself.\n",
            "- Each capacitive load is driven by an inverter whose input comes from one a quarter of its "
            "size. Delays are the mean of the rising and falling output at half the supply. Single edges and "
            "transition times are in delay.csv.\n"]
    for result in results:
        corner = result["corner"]
        curves = {(curve["device"], curve["length"]): curve for curve in result["curves"]}
        figures = {name: value for name, value, _ in delay_figures(result)}
        rows = []
        for device in DEVICES:
            label = device.upper()
            rows.append((f"{label} threshold, L {lengths} um (V)",
                         joined([curves[(device, length)]["threshold"] for length in LENGTHS_UM], "{:.3f}")))
        for device in DEVICES:
            label = device.upper()
            rows.append((f"{label} ID/W at gm/ID of {GM_ID_QUOTED:g}/V, L {lengths} um (uA/um)",
                         joined([curves[(device, length)]["quoted"] for length in LENGTHS_UM], "{:.3g}")))
        rows += [("NMOS / PMOS on-current (uA/um)",
                  joined([figures["nmos_on_current_per_um"], figures["pmos_on_current_per_um"]], "{:.0f}")),
                 ("NMOS / PMOS off-current (nA/um)",
                  joined([figures["nmos_off_current_per_um"], figures["pmos_off_current_per_um"]], "{:.3g}")),
                 ("Cell read current (uA)", f"{figures['cell_read_current']:.1f}"),
                 ("Cell read node (mV)", f"{figures['cell_read_node']:.0f}"),
                 ("FO4 delay (ps)", f"{figures['fo4_delay']:.1f}")]
        for width in DRIVER_WIDTHS_UM:
            rows.append((f"Inverter {width}/{2 * width} um into {loads} fF (ps)",
                         joined([figures[f"inverter_{width}um_{load}ff_delay"] for load in LOADS_FF], "{:.0f}")))
        text.append(f"\n## {corner['name']} ({corner['process']}, {corner['vdd']:.2f} V, {corner['temp']} C)\n\n")
        text.append("| Figure | Value |\n|---|---|\n")
        text += [f"| {name} | {value} |\n" for name, value in rows]
    path.write_text("".join(text))


# MAIN

def main():
    corners = read_corners()
    BUILD.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(run_corner, corners))
    for result in results:
        result["curves"] = device_curves(result)

    TABLES.mkdir(parents=True, exist_ok=True)
    write_gmid(results, TABLES / "gmid.csv")
    write_delay(results, TABLES / "delay.csv")
    write_summary(results, TABLES / "summary.md")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice CPU time: {usage.ru_utime + usage.ru_stime:.1f} s for {len(corners)} corners")
    return 0


if __name__ == "__main__":
    sys.exit(main())
