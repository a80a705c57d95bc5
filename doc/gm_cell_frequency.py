import argparse
import cmath
import math
import os
import queue
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
STUDY = ROOT / "build" / "study" / "frequency"
CELL = ROOT / "cells" / "gm_cell.spice"
LIMITS = ROOT / "signoff" / "rx_filter.limits.toml"
PLAN = ROOT / "signoff" / "rx_filter.toml"
CORES = (6, 7)
POINTS = (1e3, 10e3, 45e3, 200e3, 1e6, 1.4e6, 2e6, 5e6, 20e6)
SWEEP = "sp dec 40 1k 20meg"
# One farad holds a bias node still down to 1 kHz without moving the operating point.
HOLD_CAPACITANCE = "1"
DOUBLET_TOP = 2e6
OUTPUT_DEVICES = {"a": ("XM3a", "XM4a"), "b": ("XM3b", "XM4b")}
REPORTED = ("XM1a", "XM2a", "XM3a", "XM4a", "XM3b", "XM4b", "XLXaP", "XLXaN")
OPERATING_FIGURES = ("cdg", "cgdol", "cgd", "cgg", "gm", "gds")
EXPERIMENTS = ("base", "held", "loaded", "ideal_links", "split_output", "split_input", "cancel_overlap",
               "cancel_intrinsic", "cancel_total", "held_cancel_total", "nqs")
TEMPLATE_LINES = (".lib cornerMOSlv.lib mos_tt", ".temp 27", ".param vdd=1.2", "vcode code 0 0",
                  "einp inp common diff 0 0.5", "einn inn common diff 0 -0.5")


class StudyError(Exception):
    pass


# CONDITIONS
def conditions():
    """The corners of the locked limits, then the crossings of the sign-off plan."""
    limits = tomllib.loads(LIMITS.read_text())
    corners = {}
    for corner in limits.get("corner", []):
        corners[corner["name"]] = (corner["process"], float(corner["vdd"]), float(corner["temp"]))
    if not corners:
        raise StudyError(f"{LIMITS} has no corner")
    crossings = {}
    for spec in tomllib.loads(PLAN.read_text()).get("spec", []):
        if "at" not in spec:
            continue
        if len(spec.get("corners", [])) != 1 or spec["corners"][0] not in corners:
            raise StudyError(f"{PLAN}: {spec['name']} has 'at' without one corner of the limits")
        process, vdd, temp = corners[spec["corners"][0]]
        condition = (process, float(spec["at"].get("vdd", vdd)), float(spec["at"].get("temp", temp)))
        crossings.setdefault(condition, []).append(spec["name"])
    table = dict(corners)
    for condition, names in crossings.items():
        suffix = os.path.commonprefix([name[::-1] for name in names])[::-1]
        name = suffix[suffix.find("_") + 1:] if "_" in suffix else ""
        if not name or name in table:
            raise StudyError(f"{PLAN}: cannot name the crossing of {names}")
        table[name] = condition
    return table


# RUNS
def simulate(folder, deck, core, files):
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise StudyError("PDK_ROOT is not set")
    init = Path(kit) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise StudyError(f"no ngspice start-up file at {init}")
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(deck)
    for name, text in files.items():
        (folder / name).write_text(text)
    (folder / ".spiceinit").write_text(init.read_text() + "\nset num_threads=1\n")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    start = time.monotonic()
    with open(folder / "run.log", "w") as log, open(folder / "notes.log", "w") as notes:
        status = subprocess.run(["taskset", "-c", str(core), "ngspice", "-b", "deck.sp"], cwd=folder,
                                env=environment, stdin=subprocess.DEVNULL, stdout=log, stderr=notes).returncode
    if status:
        raise StudyError(f"ngspice ended with status {status}, see {folder / 'run.log'}")
    return folder, time.monotonic() - start


def run_all(decks):
    """Runs the decks, each a text or a text with files beside it, two at a time on the study cores."""
    cores = queue.Queue()
    for core in CORES:
        cores.put(core)

    def job(name, deck):
        text, files = deck if isinstance(deck, tuple) else (deck, {})
        core = cores.get()
        try:
            return simulate(STUDY / name, text, core, files)
        finally:
            cores.put(core)

    folders = {}
    with ThreadPoolExecutor(max_workers=len(CORES)) as pool:
        jobs = {pool.submit(job, name, deck): name for name, deck in decks.items()}
        try:
            for done in as_completed(jobs):
                folders[jobs[done]], seconds = done.result()
                print(f"{jobs[done]:<28} {seconds:5.1f} s", file=sys.stderr, flush=True)
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    return folders


def figures(folder):
    values = {}
    for line in (folder / "run.log").read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                raise StudyError(f"{folder / 'run.log'}: cannot read '{line}'") from None
    return values


def curve(path):
    if not path.is_file():
        raise StudyError(f"the run wrote no {path}")
    rows = numpy.loadtxt(path, ndmin=2)
    if rows.shape[1] != 3:
        raise StudyError(f"{path} does not hold frequency, real and imaginary columns")
    # Gm is minus Y21, so that it is positive at low frequency.
    return rows[:, 0], -(rows[:, 1] + 1j * rows[:, 2])


# DECKS
def template():
    """The characterisation deck of gmc at tt, written afresh into the study folder."""
    folder = STUDY / "characterise"
    shutil.rmtree(folder, ignore_errors=True)
    status = subprocess.run(["taskset", "-c", str(CORES[0]), "tclsh", str(ROOT / "bin" / "gmc"), "characterise", "tt",
                             "-out", str(folder)], cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if status.returncode:
        raise StudyError(f"gmc characterise failed: {status.stderr.strip()}")
    text = (folder / "tt.sp").read_text()
    lines = text.splitlines()
    for needed in TEMPLATE_LINES:
        if lines.count(needed) != 1:
            raise StudyError(f"{folder / 'tt.sp'} has not one line '{needed}'")
    searches = [index for index, line in enumerate(lines) if line.endswith("benches/code_search.inc")]
    if len(searches) != 1 or lines[searches[0] - 4:searches[0]] != [".control", "let target = 50.0",
                                                                    "let search_ports = 1", ".endc"]:
        raise StudyError(f"{folder / 'tt.sp'} has not the one code search of target 50 uS")
    return lines[:searches[0] + 1]


def condition_lines(lines, name, process, vdd, temp, code, changes):
    swaps = {".lib cornerMOSlv.lib mos_tt": f".lib cornerMOSlv.lib mos_{process}", ".temp 27": f".temp {temp:g}",
             ".param vdd=1.2": f".param vdd={vdd:g}"}
    swaps.update(changes)
    if code is not None:
        swaps["vcode code 0 0"] = f"vcode code 0 {code}"
        lines = lines[:-5]
    body = [f"* gm_cell over frequency at {name}, from the characterisation deck of gmc"]
    used = set()
    for line in lines[1:]:
        if line in swaps:
            used.add(line)
        body.append(swaps.get(line, line))
    if used != set(swaps):
        raise StudyError(f"the characterisation deck lacks {', '.join(sorted(set(swaps) - used))}")
    return body


def measurement(search, prints):
    control = [".control"]
    if search:
        control += ["echo \"code = $&target_code\"", "echo \"gm_search_us = $&target_gm\""]
    control += [SWEEP, "let gm_real = real(Y_2_1)", "let gm_imaginary = imag(Y_2_1)", "set wr_singlescale",
                "wrdata sweep.txt gm_real gm_imaginary", "destroy", "set appendwrite",
                "foreach point " + " ".join(f"{point:g}" for point in POINTS),
                "  sp lin 1 $point $point", "  let gm_real = real(Y_2_1)", "  let gm_imaginary = imag(Y_2_1)",
                "  wrdata points.txt gm_real gm_imaginary", "  destroy", "end"]
    return control + prints + [".endc", ".end"]


def devices():
    """Each device of the cell by name, as (kind, drain, gate, source)."""
    table = {}
    for line in CELL.read_text().splitlines():
        words = line.split()
        if len(words) >= 6 and words[0].startswith("X") and words[5] in ("sg13_lv_pmos", "sg13_lv_nmos"):
            table[words[0]] = (words[5].replace("sg13_lv_", ""), words[1], words[2], words[3])
    for name in REPORTED:
        if name not in table:
            raise StudyError(f"{CELL} has no device {name}")
    return table


def probe(name, kind, figure):
    return f"@n.xdut.{name.lower()}.nsg13_lv_{kind}[{figure}]"


def operating_point(table):
    """Capacitances and conductances of the inverters and cross loads, and each bias node's capacitance."""
    lines = ["op"]
    for name in REPORTED:
        kind = table[name][0]
        for figure in OPERATING_FIGURES:
            lines.append(f"let {figure}_{name.lower()} = {probe(name, kind, figure)}")
            lines.append(f"echo \"{figure}_{name.lower()} = $&{figure}_{name.lower()}\"")
    for half in "ab":
        node = f"bias{half}"
        lines.append(f"let capacitance_{node} = 0")
        for name, (kind, drain, gate, source) in table.items():
            for terminal, figure in ((gate, "cgg"), (drain, "cdd"), (source, "css")):
                if terminal == node:
                    lines.append(f"let capacitance_{node} = capacitance_{node} + {probe(name, kind, figure)}")
        lines.append(f"echo \"capacitance_{node} = $&capacitance_{node}\"")
    return lines


def split_cell():
    """gm_cell with the gates of its output inverters on ports of their own."""
    lines = []
    found = 0
    gates = {name: "inn_output" for name in OUTPUT_DEVICES["a"]} | {name: "inp_output" for name in OUTPUT_DEVICES["b"]}
    for line in CELL.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "gm_cell"]:
            line = " ".join([".subckt", "gm_cell_split"] + words[2:] + ["inp_output", "inn_output"])
        elif words[:2] == [".ends", "gm_cell"]:
            line = ".ends gm_cell_split"
        elif words and words[0] in gates:
            found += 1
            words[2] = gates[words[0]]
            line = " ".join(words)
        lines.append(line)
    if found != 4:
        raise StudyError(f"{CELL}: found {found} of the four output inverter devices")
    lines[0] = "* cells/gm_cell.spice with the output inverter gates on inp_output and inn_output, by doc/gm_cell_frequency.py"
    path = STUDY / "gm_cell_split.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def nqs_models():
    """The kit's low-voltage MOS libraries with the non-quasi-static PSP model in the cards that the cell uses."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise StudyError("PDK_ROOT is not set")
    folder = Path(kit) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    files = {path.name: path.read_text() for path in [folder / "cornerMOSlv.lib"] + sorted(folder.glob("sg13g2_moslv_*.lib"))}
    text = files.get("sg13g2_moslv_parm.lib", "")
    for kind in ("nmos", "pmos"):
        card = f".model sg13g2_lv_{kind}_psp psp103va "
        if text.count(card) != 1:
            raise StudyError(f"{folder / 'sg13g2_moslv_parm.lib'} has not one card starting '{card}'")
        # The kit's RF cards use this model with 5 collocation points, and so do we.
        text = text.replace(card, f".model sg13g2_lv_{kind}_psp pspnqs103va\n+ swnqs = 5.0\n+ ")
    files["sg13g2_moslv_parm.lib"] = text
    return files


# READING
def at(frequency, gm, point):
    index = int(numpy.argmin(abs(frequency / point - 1)))
    if abs(frequency[index] / point - 1) > 1e-6:
        raise StudyError(f"no point at {point:g} Hz")
    return gm[index]


def lag(value):
    return -math.degrees(cmath.phase(value))


def feed_forward(frequency, value):
    return -value.imag / (2 * math.pi * frequency)


def doublet(frequency, ratio):
    """Fits ratio = K (1 + s/wz) / (1 + s/wp) by linear least squares over its real and imaginary parts."""
    keep = frequency <= DOUBLET_TOP
    f, h = frequency[keep], ratio[keep]
    # h = K + j f c - j f h a, with a = 1/fp and c = K/fz, is linear in K, a and c.
    matrix = numpy.zeros((2 * len(f), 3))
    target = numpy.concatenate([h.real, h.imag])
    jh = -1j * f * h
    matrix[:len(f), 0] = 1
    matrix[:len(f), 1], matrix[len(f):, 1] = jh.real, jh.imag
    matrix[len(f):, 2] = f
    (gain, inverse_pole, slope), *_ = numpy.linalg.lstsq(matrix, target, rcond=None)
    pole, zero = 1 / inverse_pole, gain / slope
    fit = gain * (1 + 1j * f / zero) / (1 + 1j * f / pole)
    return gain, pole, zero, float(numpy.max(abs(fit / h - 1)))


# STUDY
def study(names):
    table = conditions()
    for name in names:
        if name not in table:
            raise StudyError(f"no condition {name} (there are {', '.join(table)})")
    names = names or list(table)
    STUDY.mkdir(parents=True, exist_ok=True)
    lines = template()
    cell = devices()
    prints = operating_point(cell)

    # BASE RUNS
    decks = {}
    for name in names:
        decks[f"{name}_base"] = "\n".join(condition_lines(lines, name, *table[name], None, {})
                                          + measurement(True, prints)) + "\n"
    folders = run_all(decks)
    base = {}
    for name in names:
        values = figures(folders[f"{name}_base"])
        needed = ["code"] + [f"{figure}_{device.lower()}" for device in REPORTED for figure in OPERATING_FIGURES] \
            + ["capacitance_biasa", "capacitance_biasb"]
        missing = [key for key in needed if key not in values]
        if missing:
            raise StudyError(f"{folders[name + '_base'] / 'run.log'}: no {', '.join(missing)}")
        base[name] = values

    # EXPERIMENTS
    split_path = split_cell()
    models = nqs_models()
    decks = {}
    for name in names:
        values = base[name]
        code = int(values["code"])
        cdg = {half: sum(values[f"cdg_{device.lower()}"] for device in OUTPUT_DEVICES[half]) for half in "ab"}
        overlap = {half: sum(values[f"cgdol_{device.lower()}"] for device in OUTPUT_DEVICES[half]) for half in "ab"}
        holds = [f"cholda xdut.biasa 0 {HOLD_CAPACITANCE}", f"choldb xdut.biasb 0 {HOLD_CAPACITANCE}"]
        loads = [f"cloada xdut.biasa 0 {values['capacitance_biasa']:.6g}",
                 f"cloadb xdut.biasb 0 {values['capacitance_biasb']:.6g}"]

        def cancel(capacitance):
            return [f"ccancela inn outp {-capacitance['a']:.6g}", f"ccancelb inp outn {-capacitance['b']:.6g}"]

        total = {half: cdg[half] + overlap[half] for half in "ab"}
        links = ["vlinkp xdut.topa xdut.topb 0", "vlinkn xdut.bottoma xdut.bottomb 0"]
        added = {"held": holds, "loaded": loads, "ideal_links": links, "cancel_overlap": cancel(overlap),
                 "cancel_intrinsic": cancel(cdg), "cancel_total": cancel(total),
                 "held_cancel_total": holds + cancel(total)}
        for experiment, elements in added.items():
            body = condition_lines(lines, name, *table[name], code, {})
            body.insert(body.index("vshort outp outn 0 portnum 2 z0 0.01") + 1, "\n".join(elements))
            decks[f"{name}_{experiment}"] = "\n".join(body + measurement(False, [])) + "\n"
        for experiment, (inputs, outputs) in {"split_output": (0, 0.5), "split_input": (0.5, 0)}.items():
            changes = {
                "einp inp common diff 0 0.5": f"einp inp common diff 0 {inputs}\neinpo inp_output common diff 0 {outputs}",
                "einn inn common diff 0 -0.5": f"einn inn common diff 0 {-inputs}\neinno inn_output common diff 0 {-outputs}",
                f".include {CELL}": f".include {split_path}",
                f"xdut inp inn outp outn coarse1 coarse0 fine4 fine3 fine2 fine1 fine0 vdda 0 gm_cell":
                    "xdut inp inn outp outn coarse1 coarse0 fine4 fine3 fine2 fine1 fine0 vdda 0 inp_output inn_output gm_cell_split"}
            body = condition_lines(lines, name, *table[name], code, changes)
            decks[f"{name}_{experiment}"] = "\n".join(body + measurement(False, [])) + "\n"
        # ngspice finds libraries in the run folder before the kit's path, so the copies there replace the kit's.
        body = condition_lines(lines, name, *table[name], code, {})
        decks[f"{name}_nqs"] = ("\n".join(body + measurement(False, ["showmod all : swnqs"])) + "\n", models)
    folders.update(run_all(decks))
    for name in names:
        log = (folders[f"{name}_nqs"] / "run.log").read_text()
        if "PSPNQS103VA models" not in log or "PSP103VA models" in log:
            raise StudyError(f"{folders[name + '_nqs'] / 'run.log'} does not show the non-quasi-static model alone")

    # TABLES
    report(names, table, base, folders)


def report(names, table, base, folders):
    curves, points = {}, {}
    for run, folder in folders.items():
        curves[run] = curve(folder / "sweep.txt")
        points[run] = curve(folder / "points.txt")
        if points[run][1][0].real <= 0:
            raise StudyError(f"{folder}: Gm at 1 kHz is not of the usual sign")

    def value(run, point):
        return at(*points[run], point)

    def half(name, figures, side):
        return sum(base[name][f"{figure}_{device.lower()}"] for figure in figures for device in OUTPUT_DEVICES[side]) / 2

    print("CONDITIONS, schematic, code nearest 50 uS at 1 MHz")
    print("condition  process  vdd    temp   code  gm_us")
    for name in names:
        process, vdd, temp = table[name]
        print(f"{name:<10} {process:<8} {vdd:<6g} {temp:<6g} {int(base[name]['code']):<5d} {base[name]['gm_search_us']:.3f}")

    for title, form in (("GM MAGNITUDE, uS", lambda gm: f"{abs(gm) * 1e6:8.2f}"),
                        ("GM LAG AGAINST THE 1 KHZ SIGN, degrees", lambda gm: f"{lag(gm):8.2f}")):
        print()
        print(title)
        print("frequency  " + "".join(f"{name:>8}" for name in names))
        for point in POINTS:
            print(f"{point:<10g} " + "".join(form(value(f"{name}_base", point)) for name in names))

    print()
    print("SUMMARY, Cff in fF from -Im(Gm)/w, device sums are (cdg + cgdol) of M3 and M4 over 2")
    print("condition  lag_1.4M  ratio_1k_1M  ratio_1k_200k  Cff_5M  Cff_20M  Cff_20M_held  devices_a  devices_b"
          "  lag_20M  rise_20M_%")
    for name in names:
        run = f"{name}_base"
        print(f"{name:<10} {lag(value(run, 1.4e6)):8.2f}  {abs(value(run, 1e3) / value(run, 1e6)):11.4f}"
              f"  {abs(value(run, 1e3) / value(run, 200e3)):13.4f}"
              f"  {feed_forward(5e6, value(run, 5e6)) * 1e15:6.1f}  {feed_forward(20e6, value(run, 20e6)) * 1e15:7.1f}"
              f"  {feed_forward(20e6, value(f'{name}_held', 20e6)) * 1e15:12.1f}"
              f"  {half(name, ('cdg', 'cgdol'), 'a') * 1e15:9.1f}  {half(name, ('cdg', 'cgdol'), 'b') * 1e15:9.1f}"
              f"  {lag(value(run, 20e6)):7.2f}  {(abs(value(run, 20e6) / value(run, 1e6)) - 1) * 100:10.2f}")

    print()
    print("OPERATING POINT, capacitances in fF, gm and gds in uS, bias node capacitance in pF")
    print("condition  device  " + "  ".join(f"{figure:>8}" for figure in OPERATING_FIGURES))
    for name in names:
        for device in REPORTED:
            row = [base[name][f"{figure}_{device.lower()}"] * (1e6 if figure in ("gm", "gds") else 1e15)
                   for figure in OPERATING_FIGURES]
            print(f"{name:<10} {device:<7} " + "  ".join(f"{number:8.2f}" for number in row))
        print(f"{name:<10} biasa {base[name]['capacitance_biasa'] * 1e12:.3f}, biasb {base[name]['capacitance_biasb'] * 1e12:.3f}")

    print()
    print("EXPERIMENTS, lag in degrees, Gm in uS, Cff at 20 MHz in fF")
    print("condition  run                lag_45k  lag_1.4M  lag_20M   gm_1k    gm_1M   gm_20M   ratio   Cff_20M")
    for name in names:
        for experiment in EXPERIMENTS:
            run = f"{name}_{experiment}"
            low, high = value(run, 1e3), value(run, 1e6)
            print(f"{name:<10} {experiment:<18} {lag(value(run, 45e3)):7.3f}  {lag(value(run, 1.4e6)):8.3f}"
                  f"  {lag(value(run, 20e6)):7.3f}  {abs(low) * 1e6:7.3f}  {abs(high) * 1e6:7.3f}"
                  f"  {abs(value(run, 20e6)) * 1e6:7.3f}"
                  f"  {abs(low / high):6.4f}  {feed_forward(20e6, value(run, 20e6)) * 1e15:8.1f}")
        frequency, whole = curves[f"{name}_base"]
        split = curves[f"{name}_split_output"][1] + curves[f"{name}_split_input"][1]
        print(f"{name:<10} split runs summed against base, largest error {numpy.max(abs(split / whole - 1)) * 100:.2g}%")

    print()
    print("DOUBLET, fit of K (1 + s/wz) / (1 + s/wp) to Gm over Gm with the bias nodes held, 1 kHz to 2 MHz")
    print("The loaded run adds the summed bias node capacitance once more. The acting capacitance is the one that")
    print("the shift of the pole implies, and the RC pole is the output conductance of M1a and M2a over it.")
    print("condition  run      K        pole_kHz  zero_kHz  fit_error_%  deepest_lag  at_kHz  shift  acting_pF  rc_pole_kHz")
    for name in names:
        frequency, held = curves[f"{name}_held"]
        fits = {}
        for experiment in ("base", "loaded"):
            ratio = curves[f"{name}_{experiment}"][1] / held
            fits[experiment] = doublet(frequency, ratio)
            gain, pole, zero, error = fits[experiment]
            lags = numpy.array([lag(number) for number in ratio])
            deepest = int(numpy.argmax(lags))
            line = (f"{name:<10} {experiment:<8} {gain:7.4f}  {pole / 1e3:8.2f}  {zero / 1e3:8.2f}  {error * 100:11.3f}"
                    f"  {lags[deepest]:11.3f}  {frequency[deepest] / 1e3:6.1f}")
            if experiment == "loaded":
                shift = fits["base"][1] / pole
                acting = base[name]["capacitance_biasa"] / (shift - 1)
                conductance = base[name]["gds_xm1a"] + base[name]["gds_xm2a"]
                line += f"  {shift:5.3f}  {acting * 1e12:9.2f}  {conductance / (2 * math.pi * acting) / 1e3:11.2f}"
            print(line)


def main(arguments):
    parser = argparse.ArgumentParser(prog="gm_cell_frequency.py")
    parser.add_argument("conditions", nargs="*", help="corners or crossings, all of them if none")
    options = parser.parse_args(arguments)
    try:
        study(options.conditions)
    except StudyError as error:
        print(f"gm_cell_frequency.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
