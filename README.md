# Receive channel filter

rx_filter is the baseband channel filter of a UHF RFID reader receiver on IHP SG13G2. It is a fifth-order elliptic low-pass built as a Gm-C filter from a doubly terminated LC ladder. Every resistor and gyrator uses one unit transconductor, gm_cell, which is a self-biased inverter amplifier drawn as two mirrored halves with a common-mode load. A successive-approximation loop in the tuner sets the transconductor bias so that the passband edge holds over process, supply and temperature. The macro uses the 1.2 V core devices only and runs from its own VDDA and VSSA.

The binding rows hold after tuning at the typical and both extreme corners. The locked limits file of the sign-off holds them, and we never revise it.

| Row | Limit |
|---|---|
| passband_edge (1 dB point) | 1.3 to 1.5 MHz |
| passband_ripple, 10 kHz to 1.3 MHz | at most 1 dB |
| stopband_attenuation, 2.5 MHz to 20 MHz | at least 50 dB |
| supply_rejection at 1 MHz | at least 40 dB |
| power of the whole macro | at most 3 mW |

The plan (Receive channel filter: architecture) gives the corners, the cell rows and the budgets behind these figures.

## Repository

| Folder | Holds |
|---|---|
| bin, lib/gmc | the Tcl tool and its packages |
| design | filter and cell specifications that the tool reads |
| cells | schematics as SPICE subcircuits, one file per cell |
| layout | KLayout Python generators (one per cell, shared helpers in layout/lib), the ring check and the port check |
| benches | ngspice decks and the tuned command |
| rtl | the SAR logic |
| signoff | rx_filter.toml, the locked limits copy, pending |
| views | symbol, LEF, Verilog-A sources |
| doc | datasheet, design review table, study notes |
| tests | tcltest suites, cases/ (our own inputs), fixtures/ (from elsewhere), faults/ (deliberate test bugs), reference/ (scipy and sympy) |

Built files go to build/ and are never committed. Layout scripts take device sizes from the schematic netlist, so a size lives in one place.

## Set-up

Two commands do all the set-up on a fresh machine, run from the top of the repository.

```
make signoff
make test
```

`make signoff` builds every layout and netlist from source into build/ and then runs `signoff run signoff/rx_filter.toml`. `make test` runs every tcltest suite under tests/ and ends with a line of the form `N passed, N failed`. A test that needs a build product, such as a GDS, builds it through make.

We need these tools on the machine. signoff and the EDA tools are on the PATH, and none of them is kept in the repository.

| Tool | Used for |
|---|---|
| signoff | DRC, LVS, extraction and the specification rows |
| ngspice 45 | every simulation, in batch mode |
| KLayout | layout generators with the kit's SG13_dev PCells |
| Magic | parasitic extraction |
| netgen | LVS |
| tclsh 8.6 with tcllib | the gmc tool and the tests |
| $PYTHON_EXE | a Python with the klayout module, for the port check and the test cases |
| numpy, scipy, sympy and matplotlib from PyPI | the references of the filter synthesis and of the gain equations, and the gm/ID charts, in build/venv |

PDK_ROOT must name the folder that holds ihp-sg13g2, and PYTHON_EXE the Python above.

| Target | Does |
|---|---|
| gds | builds build/gds/CELL.gds for gm_cell and gm_cell_single from layout/CELL.py and cells/CELL.spice |
| check-rings | runs the guard-ring check on both built layouts |
| test | fills build/venv, then runs tests/all.tcl |
| venv | makes build/venv with the versions in tests/reference/requirements.txt |
| signoff | builds the layouts, then runs the sign-off |
| clean | removes build/ |

## Sign-off verdict

The last line that signoff prints is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed is listed in signoff/pending, with the reason it is still open. SIGNOFF FAIL and SIGNOFF ERROR fail the build.

CI runs .ci/run in a fresh clone with an empty home folder. It installs make, tcl, tcl8.6 and tcllib from Debian and the reference's Python packages into build/venv, runs `make test` and `make signoff`, prints signoff/pending and the wall time, and fails on SIGNOFF FAIL, SIGNOFF ERROR or a non-zero exit of the sign-off. The EDA tools and the kit are already on the machine under /usr/local and /opt, and CI does not install them.

## CI time

The whole CI run must end within 60 minutes on two cores, and the cell benches may take at most 40 core-minutes of it (Receive channel filter: architecture, section Sign-off). Each run of a bench uses one core, so we read its core-seconds from the times of its deck and its log in build/signoff/rx_filter/spec.

In the sign-off run of commit 9d53a08 on eight cores, the runs of the cell benches add up to 144 core-minutes, and the whole sign-off used 132 minutes of user time, since eight runs at once slow each other. Most of it went into a code search of nine AC analyses, with two more analyses repeated at the codes it had found, in each of the 90 mismatch samples of gm_conductance and again in those of gm_psrr.

| Bench | Runs | Core-seconds per run | Core-seconds |
|---|---|---|---|
| gm_code, corners and crossings | 7 | 254 | 1,776 |
| gm_conductance, samples and crossings | 92 | 23 | 2,127 |
| gm_psrr, samples and crossings | 92 | 23 | 2,159 |
| gm_powerup | 7 | 169 | 1,186 |
| gm_cm_loop | 7 | 103 | 719 |
| gm_large | 7 | 49 | 342 |
| gain | 5 | 42 | 211 |
| gm_gain | 7 | 21 | 145 |

We changed how the benches measure and kept every row, corner, crossing, seed, sample count and limit.

- Every bench finds the code nearest target with benches/code_search.inc. Each trial lies where a line in log Gm through the nearest measured codes meets the target, so the search takes two AC analyses at tt and four or five at slow and fast, and it measures no code twice.
- gm_small_signal measures the rows gm_conductance and gm_psrr in one run for each sample. A seed draws the same mismatch in both rows, as it did in two benches.
- gm_code scans every code, so it also measures gm_gain and gm_large at the code nearest target, with no search.
- gm_cm_loop searches with its gyrator loop open and closes it for the measurement. An operating point of the closed pair took 21 s at slow, against about 4 s for the three open cells.
- gm_powerup crosses the 1 us ramp in steps of at most 10 ns through breakpoints and may then step by up to 100 ns, where a limit of 10 ns held for all 101 us. Limits of 200 ns and 1 us after the ramp stopped the transient at ss_cold just after the ramp, so we kept 100 ns.
- The decks whose first Newton pass ends in NaN start with gmin stepping (option noopiter). gain.sp keeps the Newton pass, because without it its open-loop operating point gave no positive gain at any corner.

Every figure that the benches print agrees with the run of 9d53a08 at every corner and sample, except those of the chord Gm, which move by up to 0.004 points of a percentage, and those of the power-up, which move by under 0.001 points.

We measured the result as a two-core machine sees it, with `taskset -c 0,1 bash .ci/run` in a clean clone of commit 9dab4bf and an empty home folder. The whole CI run took 1,490 s (24.8 minutes) of wall time and 47.1 minutes of user time. The spec check took 1,424 s, and its runs add up to 46.7 core-minutes, which misses the 40 core-minutes of the plan (signoff/pending, ci:cell_bench_time).

| Bench | Runs | Core-seconds per run | Core-seconds |
|---|---|---|---|
| gm_code, with the gain and large-signal rows | 7 | 209 | 1,465 |
| gm_small_signal, samples and crossings | 92 | 8.3 | 760 |
| gm_powerup | 7 | 34 | 240 |
| gm_cm_loop | 7 | 32 | 227 |
| gain | 5 | 22 | 109 |

gm_code now takes more than half. Its 896 AC analyses each need an operating point from gmin stepping, and ngspice starts every one from scratch. We tried other solver settings on single operating points and on whole runs of the extracted cell. Other gmin factors helped at some codes and hurt at others, a larger gmin floor saved no iterations, the default relative tolerance saved no time, node damping alone took twice the iterations, and KLU, faster at one code, made the first runs of a sign-off no faster, so none is kept.

The two tables come from different loads. The first had eight runs at once and the second two. The deck of gm_code from 9d53a08 at tt, run alone on one core, took 218 s of user time beside one other run just after the first table's run and 232 s alone after the second, so the machine itself changed by about 6% between them.

The decks whose operating points start with gmin stepping now lower gmin by a factor of 2.5 per step in place of ngspice's 10 (gm_code, gm_small_signal and gm_cm_loop). A step that fails costs up to 50 iterations and a retry, and the smaller factor fails less often. Run alone on the extracted cell of commit 4891117 with six runs beside it, gm_code took 185 s in place of 259 s at tt, 165 s in place of 253 s at fast and 179 s in place of 284 s at ss_cold. The figures of gm_code moved only in the chord Gm, by at most 0.005 points of a percentage, and three samples of gm_small_signal at tt, slow and fast gave the same figures to the digit.

In the two-core CI run of commit ee3f2a0 (`taskset -c 0,1 bash .ci/run` in a clean clone with an empty home folder), the whole run took 1,416 s (23.6 minutes) of wall time and the spec check 1,340 s. The runs of the cell benches add up to 44.0 core-minutes, which still misses the 40 core-minutes of the plan (signoff/pending, ci:cell_bench_time). Every figure of its report equals that of the run of commit 4891117 except gm_large, which moved by at most 0.005 points of a percentage, and every verdict is the same.

| Bench | Runs | Core-seconds per run | Core-seconds |
|---|---|---|---|
| gm_code, with the gain and large-signal rows | 7 | 186 | 1,305 |
| gm_small_signal, samples and crossings | 92 | 8.1 | 749 |
| gm_powerup | 7 | 41 | 284 |
| gm_cm_loop | 7 | 27 | 187 |
| gain | 5 | 23 | 117 |

gm_powerup is unchanged since the run of commit 9dab4bf and still took 41 s a run in place of 34 s, so two runs on the same machine differ by up to about 20% for one bench. We tried three more ways to cut the operating points of gm_code and kept none.

- The first Newton pass from all nodes at zero never converges on the extracted cell at code 64, with 100, 300 or 1,000 iterations, with a 1 ohm short, without the nodeset or with the inputs held at a fixed common mode.
- A nodeset of all 298 nodes taken from the solution at code 63 converges in 6 iterations at code 63 itself, but at the codes around it the first pass fails and the nodeset slows gmin stepping, so eight codes took 10.3 s in place of 6.2 s on the schematic.
- A limit of 20 iterations for each gmin step cut gm_code by 3.5% at tt and fast and by 7% at ss_cold.

The code search of gm_small_signal then took Gm, the output conductance and the supply current from one S-parameter analysis at each trial, with the input, the output short and the supply as its three ports, so a sample needs no analysis after its search (commit 5f663a7). In the two-core CI run of commit 6db1260 (`taskset -c 0,1 bash .ci/run` in a clean clone with an empty home folder), the whole run took 989 s (16.5 minutes) of wall time and the spec check 876 s. The runs of the cell benches add up to 28.8 core-minutes, within the 40 core-minutes of the plan.

| Bench | Runs | Core-seconds per run | Core-seconds |
|---|---|---|---|
| gm_code, with the gain and large-signal rows | 7 | 127 | 890 |
| gm_small_signal, samples and crossings | 92 | 4.5 | 411 |
| gm_powerup | 7 | 29 | 202 |
| gm_cm_loop | 7 | 21 | 145 |
| gain | 5 | 15 | 77 |

gm_code is the same deck as in the run of commit ee3f2a0 and took 127 s a run in place of 186 s, and the other unchanged benches ran about 25% to 35% faster too, so most of the gain over that run is the machine's, not the benches'. At the speed of the run of ee3f2a0 the cell benches would take about 40 core-minutes, on the limit. gm_small_signal is the one bench that changed, and at that speed it would take about 9.5 minutes in place of 12.5.

Every figure of the report of 6db1260 agrees with the sign-off run of commit 9d53a08, the start of this work, at every corner, crossing and sample, and every verdict is the same. The chord Gm moved by at most 0.0044 points of a percentage, the power-up errors by at most 0.00075 points, gm_conductance by 0.000003 points and gm_psrr by 0.0001 dB. All other figures are equal to the digit.

With the filter benches, the two-core CI run of commit 4b603a9 (`taskset -c 0,1 bash .ci/run` in a clean clone with an empty home folder) took 2,947 s (49.1 minutes) of wall time and ended SIGNOFF OPEN with every row as listed in signoff/pending.

| Bench | Runs | Core-seconds per run | Core-seconds |
|---|---|---|---|
| gm_code, with the gain, large-signal and low-frequency rows | 7 | 196 | 1,372 |
| gm_small_signal, samples and crossings | 92 | 6.4 | 586 |
| gm_powerup | 7 | 42 | 292 |
| gm_cm_loop | 7 | 26 | 184 |
| gain | 5 | 19 | 94 |
| best | 5 | 277 | 1,384 |
| lpf5_powerup | 5 | 235 | 1,175 |

The cell benches add up to 42.1 core-minutes, over the 40 of the plan (signoff/pending, ci:cell_bench_time). Only gm_code changed among them, by one AC analysis at the code found, one operating point of one cell in each of its 7 runs, and it took 196 s a run against 127 s in the run of 6db1260. gm_powerup, gm_cm_loop and gain are the same decks as in that run and took 24% to 41% longer a run, and lpf5_powerup, unchanged since the run of 72ee832, took 30% longer than there. best now steps gmin by 1.5 and took 277 s a run in place of 360 s.

A second two-core CI run, of commit 8d289e6, took 2,614 s (43.6 minutes). There lpf5_powerup took 172 s a run, close to the run of 72ee832, but the cell benches again added up to 42.1 core-minutes, with gm_code at 188 s and gm_small_signal at 6.8 s a run. So the rise is not the machine alone, and we have not found its cause. gm_small_signal did not change since the run of 72ee832.

## The gmc tool

`bin/gmc` synthesises the filter from a specification in design/ and writes the cell schematics from the cell specification and the device tables. Its steps so far are the ladder and the Gm-C form, each with an ideal reference deck, the gm/ID tables, the cell netlists and benches, and the filter netlist. doc/gmc.rst describes the method, the element values and the capacitor table of design/lpf5.tcl, the reference runs against scipy, the tables and the sizing limits.

| Command | Does |
|---|---|
| `bin/gmc ladder design/lpf5.tcl` | elliptic prototype, predistorted for the node loss, and the ladder's element values, with ladder.sp |
| `bin/gmc gyrator design/lpf5.tcl` | capacitor table, transconductors and replica ratio of the Gm-C form, with gyrator.sp |
| `bin/gmc gmid CORNER -lengths 4.92` | gm/ID, ID/W, gm/gds and fT tables of both core devices at a corner of the locked limits, in build/gmid |
| `bin/gmc netlist design/gm_cell.tcl` | cells/gm_cell.spice and cells/gm_cell_single.spice from the cell specification, checked against the tables of slow and fast, and the cell benches from design/benches |
| `bin/gmc characterise CORNER` | Gm, output conductance and pin capacitances of gm_cell at the code nearest target, Gm over frequency and the cell's differential two-port, in build/gmc/gm_cell/CORNER.txt |
| `bin/gmc compensation design/lpf5.tcl` | the filter built from the measured cells of every corner with no compensation, lead resistors and fitted elements, in build/gmc/lpf5/compensation.txt |
| `bin/gmc netlist design/lpf5.tcl` | cells/lpf5.spice, the Gm-C ladder of 11 gm_cell instances with its MIM pairs, from the filter specification, the characterisation at tt and the compensation fitted against every corner |
| `bin/gmc simulate DECK -out FOLDER` | runs a deck in ngspice in a folder of its own |

Both synthesis steps write into build/gmc/lpf5 unless given `-out FOLDER`. `gmc netlist` reads the tables of slow and fast from build/gmid, so both `gmc gmid` runs come first, and the filter netlist reads the characterisations, so `gmc characterise` at tt, slow, fast, sf and fs comes before it. A bad specification or a missed sizing limit stops the tool with a message and exit status 1, and nothing is written.

## Runs outside sign-off

Some runs of the cell benches are studies rather than sign-off rows, and they run on the schematic outside CI.

| Command | Does |
|---|---|
| `tclsh benches/standalone.tcl BENCH ?CONDITION ...?` | runs a bench at the corners of the locked limits and at the crossings ss_cold and ff_hot, in build/standalone |
| `tclsh benches/psrr_groups.tcl ?SAMPLES?` | splits the cell's supply rejection by device group, with mismatch in one group at a time |
| `build/venv/bin/python tests/reference/gain_equations.py` | derives the gains of gm_cell and gm_cell_single and compares them with a run at tt |
| `build/venv/bin/python doc/lpf5_study.py response cells compensation` | runs best at tt for doc/lpf5_response.png, the supply rejection of lpf5 with one cell skewed at a time, and best at tt with and without the fitted elements for doc/lpf5_compensation.png, in build/study |
| `build/venv/bin/python doc/gm_cell_frequency.py` | Gm of gm_cell from 1 kHz to 20 MHz at every corner and crossing, and the runs that trace its lag and its low-frequency step, in build/study/frequency |
| `signoff sim signoff/rx_filter.toml best --corner CORNER --samples 30` | runs best over 30 mismatch samples at a corner, for the supply rejection that the sign-off run leaves out |

doc/gm_cell.rst and doc/lpf5_best.rst name the run behind each of their figures.

## Ring check

Every NMOS row lies in a closed p+ ring tied to vssa and every PMOS row in a closed n+ ring in its NWell, tied to vdda. layout/check_rings.py finds every MOS device of a layout and checks that it lies in a closed ring of the right kind, with contacts, tied to the right supply label of the top cell.

```
$PYTHON_EXE layout/check_rings.py build/gds/gm_cell.gds gm_cell
```

It exits 0 with a summary line, 1 with one line for each device or ring that fails, and 2 on a missing or unreadable layout or one without a MOS device. The sign-off plants a fault that removes one ring and expects this check to catch it.

## Port check

Every layout labels its pins on metal in its top cell. layout/check_ports.py checks this against the schematic.

```
$PYTHON_EXE layout/check_ports.py build/gds/gm_cell.gds cells/gm_cell.spice gm_cell
```

It reads the port list of the subcircuit from the netlist and needs a top cell of the same name in the GDS. Each port needs a label of exactly its name in that top cell, on a pin or text layer of a metal, and over drawn metal of the same metal. A label in a subcell alone does not count. The metal under a label may come from a subcell.

| Metal | Drawing | Pin | Text |
|---|---|---|---|
| Metal1 | 8/0 | 8/2 | 8/25 |
| Metal2 | 10/0 | 10/2 | 10/25 |
| Metal3 | 30/0 | 30/2 | 30/25 |
| Metal4 | 50/0 | 50/2 | 50/25 |
| Metal5 | 67/0 | 67/2 | 67/25 |
| TopMetal1 | 126/0 | 126/2 | 126/25 |
| TopMetal2 | 134/0 | 134/2 | 134/25 |

| Exit | Meaning |
|---|---|
| 0 | every port is labelled on its metal |
| 1 | one line for each missing or misplaced port, or no top cell of that name |
| 2 | a missing or unreadable file, a garbled netlist, or a netlist without that subcircuit |
