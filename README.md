# Receive channel filter

rx_filter is the baseband channel filter of a UHF RFID reader receiver on IHP SG13G2. It is a fifth-order elliptic low-pass built as a Gm-C filter from a doubly terminated LC ladder. Every resistor and gyrator uses one unit transconductor, gm_cell, which is a self-biased inverter amplifier drawn as two mirrored halves with a common-mode load. One tuning DAC, tune_dac, sets the current of every cell through a shared line, and a successive-approximation loop in the tuner sets its code so that the passband edge holds over process, supply and temperature. The macro uses the 1.2 V core devices only and runs from its own VDDA and VSSA.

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
| rtl | the SAR logic, not built yet (signoff/pending) |
| signoff | rx_filter.toml, the locked limits copy, pending |
| views | symbol, LEF, Verilog-A sources, not built yet (signoff/pending) |
| doc | design review table and study notes, with the datasheet not built yet (signoff/pending) |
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
| gds | builds build/gds/CELL.gds for gm_cell, gm_cell_single and tune_dac from layout/CELL.py and cells/CELL.spice |
| merged | extracts each drawn cell with `signoff extract` and merges its parallel fingers into the schematic's devices, in build/merged, for the simulations of the sign-off |
| check-rings | runs the guard-ring check on every built layout |
| test | fills build/venv, then runs tests/all.tcl |
| venv | makes build/venv with the versions in tests/reference/requirements.txt |
| signoff | builds the layouts and the merged netlists, then runs the sign-off |
| clean | removes build/ |

## Sign-off verdict

The last line that signoff prints is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed is listed in signoff/pending, with the reason it is still open. SIGNOFF FAIL and SIGNOFF ERROR fail the build.

CI runs .ci/run in a fresh clone with an empty home folder. It installs make, tcl, tcl8.6 and tcllib from Debian and the reference's Python packages into build/venv, runs `make test` and `make signoff`, prints signoff/pending and the wall time, and fails on SIGNOFF FAIL, SIGNOFF ERROR or a non-zero exit of the sign-off. The EDA tools and the kit are already on the machine under /usr/local and /opt, and CI does not install them.

## CI time

The whole CI run must end within 60 minutes on two cores, with 30 minutes as the goal, and the plan gives each group of runs a budget on one core (Receive channel filter: architecture, section Sign-off). Each run of a bench uses one core, so we read its core-seconds from the times of its deck and its log in build/signoff/rx_filter/spec, and for the command of lpf5_supply from the times of its header and its log. A run's time so read may include a wait before it starts, and the runs of the spec check add up to 863 core-seconds against its 452 s of wall time on two cores. The tables hold the latest measured run, the two-core CI run of commit 5dceffa (`taskset -c 0,1 bash .ci/run` in a clean clone with an empty home folder), and each new measured run replaces them.

### Whole run

| Step | Wall time |
|---|---|
| apt and build/venv | 27 s |
| make test, 393 cases and 5 listed misses | 486 s |
| make signoff, drc, lvs and pex 18 s, the spec check 452 s and the faults 60 s | 512 s |
| whole run | 1,025 s (17.1 minutes) |

### Cell benches

All cell benches of gm_cell and tune_dac have a budget of 15 core-minutes. They run on the extracted cells with their fingers merged (section Merged fingers), and they take 9.7 core-minutes.

| Bench | Runs | Core-seconds per run | Core-seconds |
|---|---|---|---|
| gm_powerup, corners, crossings and samples | 97 | 2.1 | 203 |
| tune_dac_code, samples | 30 | 3.9 | 116 |
| gm_code, corners and crossings | 7 | 14.8 | 104 |
| gm_matching, samples and crossings | 92 | 0.8 | 77 |
| gm_small_signal, corners, samples and crossings | 97 | 0.6 | 55 |
| gain | 5 | 2.9 | 15 |
| gm_cm_loop | 7 | 1.0 | 7 |
| tune_dac_settling | 2 | 3.2 | 6 |
| gm_headroom | 7 | 0.4 | 3 |
| all cell benches | 344 | 1.7 | 584 (9.7 minutes) |

The same benches took 17.0 core-minutes in the two-core CI run of commit 2ddaeeb, whose spec check took 578 s of wall time. We know of no change to the benches, the cells or the sign-off configuration between that run and the run of commit 0ecd2e5, which gave 10.4 core-minutes, so we read the difference as the load of the machine, and a run on a busier machine may again exceed the budget.

### Filter benches

One run of lpf5 at a held code, with its operating point, the AC analyses from the input and from VDDA and the noise, has a budget of 5 s. benches/lpf5_op.sp took 4.6 s to 5.2 s in three runs (lpf5 at its best code, section Run time).

| Bench | Runs | Core-seconds per run | Core-seconds |
|---|---|---|---|
| best, corners and crossings | 7 | 5.1 | 36 |
| lpf5_powerup, corners and crossings | 7 | 7.5 | 52 |
| lpf5_supply, samples at tt, slow and fast | 90 | 2.1 | 191 |

### Faults

The fault check took 60 s of wall time for both faults.

| Fault | Runs | Core-seconds |
|---|---|---|
| half_mis_sized, the cell drawn and extracted again and gm_small_signal over 30 samples at tt, slow and fast | 90 | 93 |
| guard_ring_removed, the layouts built again and make check-rings | no simulation | not measured |

## The gmc tool

`bin/gmc` synthesises the filter from a specification in design/ and writes the cell schematics from the cell specification and the device tables. Its steps so far are the ladder and the Gm-C form, each with an ideal reference deck, the gm/ID tables, the cell netlists and benches, and the filter netlist. doc/gmc.rst describes the method, the range of orders, ripples and stopbands that the ladder synthesis covers, the element values and the capacitor table of design/lpf5.tcl, the reference runs against scipy, the tables and the sizing limits.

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
| `signoff extract signoff/rx_filter.toml gm_cell` then `$PYTHON_EXE layout/twin_coupling.py build/extracted/gm_cell.spice gm_cell` | lists the extracted coupling between twin nets of the cell's two halves, the ten pairs of largest difference with both values |

doc/gm_cell.rst and doc/lpf5_best.rst name the run behind each of their figures.

## Ring check

Every NMOS row lies in a closed p+ ring tied to vssa and every PMOS row in a closed n+ ring in its NWell, tied to vdda. layout/check_rings.py finds every MOS device of a layout and checks that it lies in a closed ring of the right kind, with contacts, tied to the right supply label of the top cell.

```
$PYTHON_EXE layout/check_rings.py build/gds/gm_cell.gds gm_cell
```

It exits 0 with a summary line, 1 with one line for each device or ring that fails, and 2 on a missing or unreadable layout or one without a MOS device. The sign-off plants a fault that removes one ring and expects this check to catch it.

## Merged fingers

Magic extracts every finger of a transistor as a device of its own, so the extracted gm_cell has 150 devices and tune_dac 807 against 25 and 53 in their schematics, and every simulation of the rows costs about six times as much. layout/merge_fingers.py reads Magic's netlist of a cell and merges the fingers of one width and length on the same nets into one instance of as many fingers, with their drain and source areas and perimeters added on the nets they lie on. It drops dummies whose four pins share one net and keeps every capacitor and other device. With --schematic it gives each merged device the name and the drain of the one schematic device on the same nets, so benches read its operating point by name. The sign-off then simulates build/merged/CELL.spice, named by `extracted` in signoff/rx_filter.toml, and checks that it matches the schematic and holds Magic's capacitance. Magic's netlist comes from signoff/extract.toml, which lists the drawn cells without that key.

```
make merged
```

tests/merge_fingers.test compares gm_cell and tune_dac from Magic's netlists and from the merged ones at tt. The supply current, the line and Gm at 1 MHz agree within 0.01%.

## Twin coupling

layout/twin_coupling.py reads a flat extracted netlist, adds up the capacitors between each pair of nets of one subcircuit, and pairs each with its twin, where a net ending in a has its twin ending in b and outp, inp have outn, inn. Nets without a twin, such as the supplies, are their own. It prints the twin pairs of largest difference, both values in fF. It exits 2 on a missing file, a missing subcircuit, a line it cannot read, or a netlist without coupling between twins.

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
