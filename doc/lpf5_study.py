import argparse
import math
import os
import queue
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy

ROOT = Path(__file__).resolve().parent.parent
STUDY = ROOT / "build" / "study"
BENCH = ROOT / "benches" / "best.sp"
CELL = ROOT / "cells" / "gm_cell.spice"
MERGED_CELL = ROOT / "build" / "merged" / "gm_cell.spice"
DAC = ROOT / "cells" / "tune_dac.spice"
MERGED_DAC = ROOT / "build" / "merged" / "tune_dac.spice"
FILTER = ROOT / "cells" / "lpf5.spice"
PICTURE = ROOT / "doc" / "lpf5_response.png"
COMPENSATION_PICTURE = ROOT / "doc" / "lpf5_compensation.png"
SPECIFICATION = ROOT / "design" / "lpf5.tcl"
CHARACTERISATION = ROOT / "build" / "gmc" / "gm_cell" / "tt.txt"
CORES = (4, 5)
CODE = 122
SKEW = 1.01
# The best codes of the three corners on the schematic, from best on this commit.
CORNERS = {"tt": ("mos_tt", "res_typ", "cap_typ", 27, 1.2, 121),
           "slow": ("mos_ss", "res_wcs", "cap_wcs", 85, 1.08, 192),
           "fast": ("mos_ff", "res_bcs", "cap_bcs", -40, 1.32, 49)}
INSTANCES = ("xinput", "xsource", "xl2_left_in", "xl2_right_in", "xl2_left_out", "xl2_right_out",
             "xl4_left_in", "xl4_right_in", "xl4_left_out", "xl4_right_out", "xload")
REFERENCE = "xreference"
BENCH_FIGURES = ("code", "passband_edge_mhz", "ripple_db", "stopband_db", "psrr_db", "power_mw", "noise_uvrms")
EDGE_BOUNDS = (1.3e6, 1.5e6)
STOPBAND_START = 2.5e6
STOPBAND_DEPTH = 50.0
GAIN_LINE = "let gain = db(v(outp) - v(outn))"


class StudyError(Exception):
    pass


# RUNS
def simulate(folder, deck, core):
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise StudyError("PDK_ROOT is not set")
    init = Path(kit) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise StudyError(f"no ngspice start-up file at {init}")
    for program in ("ngspice", "taskset"):
        if shutil.which(program) is None:
            raise StudyError(f"{program} is not on the PATH")
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text(init.read_text() + "\nset num_threads=1\n")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    start = time.monotonic()
    # ngspice writes its notes to stderr, which would break the lines of figures if merged.
    with open(folder / "run.log", "w") as log, open(folder / "notes.log", "w") as notes:
        status = subprocess.run(["taskset", "-c", str(core), "ngspice", "-b", "deck.sp"], cwd=folder,
                                env=environment, stdin=subprocess.DEVNULL, stdout=log, stderr=notes).returncode
    seconds = time.monotonic() - start
    if status:
        raise StudyError(f"ngspice ended with status {status}, see {folder / 'run.log'} and notes.log")
    return folder / "run.log", seconds


def number(path, line, text):
    try:
        value = float(text)
    except ValueError:
        raise StudyError(f"{path}: cannot read '{line}'") from None
    if not math.isfinite(value):
        raise StudyError(f"{path}: cannot read '{line}'")
    return value


def figures(path, names):
    """The figures echoed as 'name = value'; a missing, repeated or unreadable one is an error."""
    texts = {}
    values = {}
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if not match or match[1] not in names:
            continue
        if match[1] in values:
            raise StudyError(f"{path}: {match[1]} is given twice")
        texts[match[1]] = match[2]
        values[match[1]] = number(path, line, match[2])
    missing = [name for name in names if name not in values]
    if missing:
        raise StudyError(f"{path}: no {', '.join(missing)}")
    return texts, values


# RESPONSE
def response_deck():
    lines = BENCH.read_text().splitlines()
    marks = [index for index, line in enumerate(lines) if line.strip() == GAIN_LINE]
    if not marks:
        raise StudyError(f"{BENCH} has no line '{GAIN_LINE}'")
    lines.insert(marks[-1] + 1, "wrdata response.txt gain")
    # The run folder lies elsewhere, so the bench's relative includes point at the checkout.
    text, count = re.subn(r"(?m)^\.include \.\./", f".include {ROOT}/", "\n".join(lines) + "\n")
    if count == 0:
        raise StudyError(f"{BENCH} has no include of ../")
    return text


def read_curve(path):
    if not path.is_file():
        raise StudyError(f"the bench wrote no {path}")
    rows = []
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise StudyError(f"{path}: cannot read '{line}'")
        rows.append([number(path, line, field) for field in fields])
    if len(rows) < 2:
        raise StudyError(f"{path} has too few points")
    curve = numpy.array(rows)
    if abs(curve[0, 0] / 10e3 - 1) > 1e-6 or abs(curve[-1, 0] / 20e6 - 1) > 1e-6:
        raise StudyError(f"{path} does not run from 10 kHz to 20 MHz")
    return curve[:, 0], curve[:, 1]


def plot_response(frequency, gain, code, edge_mhz):
    passband = (frequency >= 10e3) & (frequency <= 2e6)
    peak = gain[passband].max()
    floor = peak - STOPBAND_DEPTH
    figure, (whole, detail) = plt.subplots(1, 2, figsize=(12, 4.5))
    whole.semilogx(frequency / 1e6, gain, color="tab:blue", label="differential gain")
    for bound in EDGE_BOUNDS:
        whole.axvline(bound / 1e6, color="tab:green", linestyle="--", linewidth=1)
    whole.axvspan(EDGE_BOUNDS[0] / 1e6, EDGE_BOUNDS[1] / 1e6, color="tab:green", alpha=0.1,
                  label="edge bounds")
    whole.axvline(STOPBAND_START / 1e6, color="tab:red", linestyle="--", linewidth=1)
    whole.hlines(floor, STOPBAND_START / 1e6, 20, color="tab:red",
                 label=f"stopband, maximum - {STOPBAND_DEPTH:.0f} dB")
    whole.axhline(floor, color="tab:red", linestyle=":", linewidth=1)
    whole.plot(edge_mhz, peak - 1, "o", color="black", label=f"edge {edge_mhz:.3f} MHz")
    whole.set(xlim=(0.1, 20), ylim=(min(gain[frequency >= 100e3].min(), floor) - 5, peak + 5),
              xlabel="frequency (MHz)", ylabel="gain, outp - outn over input (dB)", title="Response")
    detail.semilogx(frequency / 1e6, gain, color="tab:blue")
    detail.axhline(peak, color="gray", linestyle=":", linewidth=1, label=f"passband maximum {peak:.2f} dB")
    detail.axhline(peak - 1, color="black", linestyle="--", linewidth=1, label="1 dB under the maximum")
    detail.axvline(EDGE_BOUNDS[0] / 1e6, color="tab:green", linestyle="--", linewidth=1,
                   label="1.3 MHz, end of the ripple range")
    detail.plot(edge_mhz, peak - 1, "o", color="black")
    detail.set(xlim=(0.01, 1.5), ylim=(peak - 2, peak + 0.5), xlabel="frequency (MHz)",
               ylabel="gain (dB)", title="Passband, 10 kHz to 1.5 MHz")
    for axis, corner in ((whole, "center left"), (detail, "lower left")):
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(loc=corner, fontsize=8)
    figure.suptitle(f"lpf5 at tt, code {code}, passband edge {edge_mhz:.3f} MHz")
    figure.tight_layout()
    figure.savefig(PICTURE, dpi=80, metadata={"Description": "Written by doc/lpf5_study.py from benches/best.sp at tt"})
    plt.close(figure)
    size = PICTURE.stat().st_size
    if size >= 150e3:
        raise StudyError(f"{PICTURE} has {size} bytes, over 150 kB")
    return peak, size


def response():
    folder = STUDY / "response"
    log, seconds = simulate(folder, response_deck(), CORES[0])
    texts, values = figures(log, BENCH_FIGURES)
    code = values["code"]
    if code != int(code) or not 0 <= code <= 255:
        raise StudyError(f"{log}: the code {texts['code']} is not one of 0 to 255")
    frequency, gain = read_curve(folder / "response.txt")
    peak, size = plot_response(frequency, gain, int(code), values["passband_edge_mhz"])
    print("figure             value")
    for name in BENCH_FIGURES:
        print(f"{name:<18} {texts[name]}")
    print(f"passband maximum   {peak:.3f} dB over {len(frequency)} points from 10 kHz to 20 MHz")
    print(f"run time           {seconds:.0f} s on core {CORES[0]}")
    print(f"picture            {PICTURE.relative_to(ROOT)}, {size / 1e3:.0f} kB")


# WITH AND WITHOUT COMPENSATION
# The filter without compensation is the committed design predistorted for the characterised loss
# alone, written by the tool's own netlist step into the study folder.
def uncompensated_filter():
    if not CHARACTERISATION.is_file():
        raise StudyError(f"no characterisation at {CHARACTERISATION}; run bin/gmc characterise at every corner first")
    folder = STUDY / "compensation"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "lpf5_none.spice"
    script = f"""
lappend auto_path {{{ROOT / 'lib'}}}
package require gmc
set spec [lindex [::gmc::lpf5::specification {{{SPECIFICATION}}} {{{CHARACTERISATION}}}] 0]
set spec [dict replace $spec compensation none]
set elements [dict get [::gmc::synthesis $spec] design elements]
set stream [open {{{path}}} w]
puts -nonewline $stream [::gmc::lpf5::netlist $spec study $elements]
close $stream
"""
    status = subprocess.run(["tclsh"], input=script, text=True, capture_output=True)
    if status.returncode != 0 or not path.is_file():
        raise StudyError(f"the tool wrote no filter without compensation: {status.stderr.strip()}")
    return path


def compensated_run(name, filter_path, core):
    deck = response_deck().replace(f".include {ROOT}/cells/lpf5.spice", f".include {filter_path}")
    if f".include {filter_path}" not in deck:
        raise StudyError(f"{BENCH} has no include of cells/lpf5.spice")
    log, seconds = simulate(STUDY / "compensation" / name, deck, core)
    _, values = figures(log, BENCH_FIGURES)
    frequency, gain = read_curve(STUDY / "compensation" / name / "response.txt")
    return values, frequency, gain, seconds


def compensation():
    filters = {"committed": FILTER, "none": uncompensated_filter()}
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(compensated_run, name, path, core)
                for (name, path), core in zip(filters.items(), CORES)}
        results = {name: job.result() for name, job in jobs.items()}
    figure, (whole, detail) = plt.subplots(1, 2, figsize=(12, 4.5))
    for name, colour in (("none", "tab:orange"), ("committed", "tab:blue")):
        values, frequency, gain, _ = results[name]
        label = f"{name}, code {int(values['code'])}, ripple {values['ripple_db']:.3f} dB"
        whole.semilogx(frequency / 1e6, gain, color=colour, label=label)
        detail.semilogx(frequency / 1e6, gain, color=colour, label=label)
    whole.set(xlim=(0.1, 20), ylim=(-75, 0), xlabel="frequency (MHz)", ylabel="gain, outp - outn over input (dB)",
              title="Response")
    detail.axvline(EDGE_BOUNDS[0] / 1e6, color="tab:green", linestyle="--", linewidth=1,
                   label="1.3 MHz, end of the ripple range")
    detail.set(xlim=(0.01, 1.5), ylim=(-8.5, -5.5), xlabel="frequency (MHz)", ylabel="gain (dB)",
               title="Passband, 10 kHz to 1.5 MHz")
    for axis, corner in ((whole, "lower left"), (detail, "lower left")):
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(loc=corner, fontsize=8)
    figure.suptitle("lpf5 at tt, each at its best code, as committed and without compensation")
    figure.tight_layout()
    figure.savefig(COMPENSATION_PICTURE, dpi=80,
                   metadata={"Description": "Written by doc/lpf5_study.py from benches/best.sp at tt"})
    plt.close(figure)
    size = COMPENSATION_PICTURE.stat().st_size
    if size >= 150e3:
        raise StudyError(f"{COMPENSATION_PICTURE} has {size} bytes, over 150 kB")
    print("filter   " + " ".join(f"{name:>18}" for name in BENCH_FIGURES) + "  run time")
    for name in ("none", "committed"):
        values, _, _, seconds = results[name]
        print(f"{name:<8} " + " ".join(f"{values[figure]:>18.6g}" for figure in BENCH_FIGURES) + f"  {seconds:.0f} s")
    print(f"picture  {COMPENSATION_PICTURE.relative_to(ROOT)}, {size / 1e3:.0f} kB")


# SKEWED CELL
def skewed_cell():
    lines = []
    counts = {"subckt": 0, "ends": 0, "device": 0}
    for line in CELL.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "gm_cell"]:
            counts["subckt"] += 1
            line = " ".join([words[0], "gm_cell_skewed"] + words[2:])
        elif words[:2] == [".ends", "gm_cell"]:
            counts["ends"] += 1
            line = ".ends gm_cell_skewed"
        elif words[:1] == ["XM4a"]:
            counts["device"] += 1
            line, found = re.subn(r"\bw=([0-9.]+)u\b", lambda match: f"w={float(match[1]) * SKEW:.6g}u", line)
            if found != 1:
                raise StudyError(f"{CELL}: XM4a has no single width in um")
        lines.append(line)
    if any(count != 1 for count in counts.values()):
        raise StudyError(f"{CELL}: expected one subcircuit gm_cell with one XM4a, found {counts}")
    header = "* cells/gm_cell.spice with the output nmos XM4a of half a 1% wider, written by doc/lpf5_study.py"
    if lines[0].startswith("* Written by"):
        lines[0] = header
    else:
        lines.insert(0, header)
    return "\n".join(lines) + "\n"


# LADDER
def ladder():
    """Each gm_cell instance of lpf5 with the node its outputs drive, and whether its pairs are swapped."""
    nodes = {}
    swapped = {}
    for line in FILTER.read_text().splitlines():
        words = line.split()
        if len(words) < 5 or not words[0].startswith("x") or words[-1] != "gm_cell" or words[0] == REFERENCE:
            continue
        first, second = words[3], words[4]
        if first[:-1] == second[:-1] and {first[-1], second[-1]} == {"p", "n"}:
            nodes[words[0]] = first[:-1]
            swapped[words[0]] = first[-1] == "n"
        else:
            nodes[words[0]] = f"{first}/{second}"
            swapped[words[0]] = False
    if sorted(nodes) != sorted(INSTANCES):
        raise StudyError(f"{FILTER}: the gm_cell instances are {sorted(nodes)}")
    return nodes, swapped


def plain_filter():
    """cells/lpf5.spice with the swapped pairs of its alternated cells put back."""
    _, swapped = ladder()
    lines = []
    for line in FILTER.read_text().splitlines():
        words = line.split()
        if words and swapped.get(words[0]):
            words = [words[0], words[2], words[1], words[4], words[3]] + words[5:]
            line = " ".join(words)
        lines.append(line)
    if not any(swapped.values()):
        raise StudyError(f"{FILTER} has no cell with its pairs swapped")
    return "\n".join(lines) + "\n"


def skewed_filter(instance):
    lines = []
    found = 0
    for line in FILTER.read_text().splitlines():
        words = line.split()
        if words and words[0] == instance and words[-1] == "gm_cell":
            found += 1
            line = " ".join(words[:-1] + ["gm_cell_skewed"])
        lines.append(line)
    if found != 1:
        raise StudyError(f"{FILTER}: {instance} is not a single gm_cell instance")
    return "\n".join(lines) + "\n"


# AC DECK AT THE FIXED CODE
def fixed_deck(title, filter_path, skewed_path, corner="tt", cell_path=CELL, dac_path=DAC, code=CODE):
    text = BENCH.read_text()
    if text.count("\n.control\n") != 1:
        raise StudyError(f"{BENCH} has no single control block")
    lines = text.split("\n.control\n")[0].splitlines()[1:]
    mos, res, cap, temperature, vdd, _ = CORNERS[corner]
    swaps = {".include ../cells/gm_cell.spice": [f".include {cell_path}"]
             + ([f".include {skewed_path}"] if skewed_path else []),
             ".include ../cells/tune_dac.spice": [f".include {dac_path}"],
             ".include ../cells/lpf5.spice": [f".include {filter_path}"],
             ".lib cornerMOSlv.lib mos_tt": [f".lib cornerMOSlv.lib {mos}"],
             ".lib cornerRES.lib res_typ": [f".lib cornerRES.lib {res}"],
             ".lib cornerCAP.lib cap_typ": [f".lib cornerCAP.lib {cap}"],
             ".param vdd=1.2": [f".param vdd={vdd}", f".temp {temperature}"],
             "vcode code 0 0": [f"vcode code 0 {code}"]}
    body = []
    used = {line: 0 for line in swaps}
    for line in lines:
        if line.strip() in swaps:
            used[line.strip()] += 1
            body += swaps[line.strip()]
        else:
            body.append(line)
    if any(count != 1 for count in used.values()):
        raise StudyError(f"{BENCH}: expected each of {list(swaps)} once, found {used}")
    for needed in (".option reltol=1e-4 noopiter keepopinfo",):
        if needed not in body:
            raise StudyError(f"{BENCH} has no line '{needed}'")
    control = [".control",
               "ac lin 1 1meg 1meg",
               "let input_gain = abs(v(outp) - v(outn))",
               'echo "input_gain = $&input_gain"',
               "destroy all",
               "alter vdiff ac = 0",
               "alter vdd ac = 1",
               "ac lin 1 1meg 1meg",
               "let supply_gain = abs(v(outp) - v(outn))",
               'echo "supply_gain = $&supply_gain"',
               ".endc",
               ".end"]
    return "\n".join([f"* {title}"] + body + control) + "\n"


def rejection(name, deck, cores, part="cells"):
    core = cores.get()
    try:
        log, seconds = simulate(STUDY / part / name, deck, core)
    finally:
        cores.put(core)
    _, values = figures(log, ("input_gain", "supply_gain"))
    for figure in ("input_gain", "supply_gain"):
        if values[figure] <= 0:
            raise StudyError(f"{log}: {figure} is not positive")
    return 20 * math.log10(values["input_gain"] / values["supply_gain"]), seconds, core


def cells():
    nodes, _ = ladder()
    folder = STUDY / "cells"
    folder.mkdir(parents=True, exist_ok=True)
    skewed_path = folder / "gm_cell_skewed.spice"
    skewed_path.write_text(skewed_cell())
    decks = {"matched": fixed_deck(f"lpf5 at code {CODE}, matched, supply rejection at 1 MHz", FILTER, None)}
    for instance in INSTANCES:
        filter_path = folder / f"lpf5_{instance}.spice"
        # The copy keeps the name lpf5, so the bench's xdut line stays as it is.
        filter_path.write_text(skewed_filter(instance))
        decks[instance] = fixed_deck(f"lpf5 at code {CODE} with {instance} skewed, supply rejection at 1 MHz",
                                     filter_path, skewed_path)
    cores = queue.Queue()
    for core in CORES:
        cores.put(core)
    results = {}
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=len(CORES)) as pool:
        jobs = {pool.submit(rejection, name, deck, cores): name for name, deck in decks.items()}
        try:
            for job in as_completed(jobs):
                name = jobs[job]
                results[name] = job.result()
                print(f"{name:<14} done in {results[name][1]:5.1f} s on core {results[name][2]}", flush=True)
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    total = time.monotonic() - start
    print()
    print("instance       node  psrr_db")
    for instance in sorted(INSTANCES, key=lambda name: results[name][0]):
        print(f"{instance:<14} {nodes[instance]:<5} {results[instance][0]:7.2f}")
    print(f"{'matched':<14} {'-':<5} {results['matched'][0]:7.2f}")
    print()
    print(f"{len(decks)} runs in {total:.0f} s, two at a time on cores {CORES[0]} and {CORES[1]}")


# Each deck's supply rejection, two at a time on the study's cores.
def rejections(decks, part):
    cores = queue.Queue()
    for core in CORES:
        cores.put(core)
    results = {}
    with ThreadPoolExecutor(max_workers=len(CORES)) as pool:
        jobs = {pool.submit(rejection, name, deck, cores, part): name for name, deck in decks.items()}
        try:
            for job in as_completed(jobs):
                results[jobs[job]] = job.result()
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    return results


# SUPPLY REJECTION WITHOUT MISMATCH
def supply():
    """Supply rejection at 1 MHz without mismatch, schematic and extracted cell, with and without the alternation."""
    for path in (MERGED_CELL, MERGED_DAC):
        if not path.is_file():
            raise StudyError(f"no {path}; run make merged")
    folder = STUDY / "supply"
    folder.mkdir(parents=True, exist_ok=True)
    plain_path = folder / "lpf5_plain.spice"
    plain_path.write_text(plain_filter())
    views = {"schematic": (CELL, DAC), "extracted": (MERGED_CELL, MERGED_DAC), "dac": (CELL, MERGED_DAC)}
    filters = {"alternated": FILTER, "plain": plain_path}
    decks = {}
    for corner in CORNERS:
        for view, (cell_path, dac_path) in views.items():
            for variant, filter_path in filters.items():
                decks[(corner, view, variant)] = fixed_deck(
                    f"lpf5 {variant}, {view} cells, at {corner} and code {CORNERS[corner][5]}, supply rejection at 1 MHz",
                    filter_path, None, corner, cell_path, dac_path, CORNERS[corner][5])
    results = rejections({"_".join(key): deck for key, deck in decks.items()}, "supply")
    results = {key: results["_".join(key)] for key in decks}
    # The view dac holds the schematic gm_cell with the extracted tune_dac.
    print("corner code cell       plain_db alternated_db")
    for corner in CORNERS:
        for view in views:
            print(f"{corner:<6} {CORNERS[corner][5]:>4} {view:<10} {results[(corner, view, 'plain')][0]:8.1f}"
                  f" {results[(corner, view, 'alternated')][0]:13.1f}")


def extracted_cell():
    """build/merged/gm_cell.spice with its subcircuit renamed gm_cell_extracted."""
    lines = []
    counts = {"subckt": 0, "ends": 0}
    for line in MERGED_CELL.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "gm_cell"]:
            counts["subckt"] += 1
            line = " ".join([words[0], "gm_cell_extracted"] + words[2:])
        elif words[:2] == [".ends", "gm_cell"]:
            counts["ends"] += 1
            line = ".ends gm_cell_extracted"
        lines.append(line)
    if any(count != 1 for count in counts.values()):
        raise StudyError(f"{MERGED_CELL}: expected one subcircuit gm_cell, found {counts}")
    return "\n".join(lines) + "\n"


def placed():
    """Supply rejection at tt without mismatch with the extracted gm_cell in one instance at a time."""
    if not MERGED_CELL.is_file():
        raise StudyError(f"no {MERGED_CELL}; run make merged")
    nodes, _ = ladder()
    folder = STUDY / "placed"
    folder.mkdir(parents=True, exist_ok=True)
    cell_path = folder / "gm_cell_extracted.spice"
    cell_path.write_text(extracted_cell())
    decks = {}
    for instance in INSTANCES + (REFERENCE,):
        lines = []
        for line in FILTER.read_text().splitlines():
            words = line.split()
            if words and words[0] == instance and words[-1] == "gm_cell":
                line = " ".join(words[:-1] + ["gm_cell_extracted"])
            lines.append(line)
        filter_path = folder / f"lpf5_{instance}.spice"
        filter_path.write_text("\n".join(lines) + "\n")
        decks[instance] = fixed_deck(f"lpf5 at tt and code 121 with {instance} extracted, supply rejection at 1 MHz",
                                     filter_path, cell_path, "tt", CELL, DAC, CORNERS["tt"][5])
    results = rejections(decks, "placed")
    print("instance       node  psrr_db")
    for instance in sorted(decks, key=lambda name: results[name][0]):
        print(f"{instance:<14} {nodes.get(instance, 'vcm'):<5} {results[instance][0]:7.2f}")


def main(arguments):
    parser = argparse.ArgumentParser(prog="lpf5_study.py")
    parser.add_argument("parts", nargs="+", choices=("response", "cells", "compensation", "supply", "placed"),
                        help="response: the bench at its code with the picture; cells: supply rejection by instance;"
                        " compensation: the bench with the committed filter and without compensation;"
                        " supply: supply rejection without mismatch, each cell view with and without the alternation;"
                        " placed: supply rejection with the extracted cell in one instance at a time")
    options = parser.parse_args(arguments)
    try:
        for part in options.parts:
            {"response": response, "cells": cells, "compensation": compensation, "supply": supply,
             "placed": placed}[part]()
    except StudyError as error:
        print(f"lpf5_study.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
