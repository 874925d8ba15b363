# vilscale

vilscale characterises sky130 standard cells in ngspice and writes Liberty for them. The goal is per-die libraries for parts under adaptive voltage scaling: ring-oscillator readings of a die give a MAP estimate of its global process parameters, and the scale command writes late and early libraries for that die at a near-threshold supply. This release holds the first slice of that method: hd `inv_8`, hd `dfrtp_1` and hdll `inv_8` characterised at `tt_025C_1v80`, each library written with its own kit's header conventions, merged into one library and signed off in CI. What is not built yet is listed, a row each, in `signoff/pending`.

## Set up and run

On a fresh machine with the kits, ngspice, OpenSTA, Yosys and `signoff` installed (PDK_ROOT defaults to /opt/pdk in CI):

    make sample     # the main job: extract, characterise the sample, merge hd and hdll, print the pending list, run signoff
    make check      # the tests: pytest, then the main job

Both make a Python 3.11 virtual environment in build/venv and install the package with its test extras into it. `.ci/run` installs any missing Debian packages and calls `make check`.

## Tools the project needs

| tool | used for |
|---|---|
| ngspice 45 | every simulation |
| `signoff` | extraction of the kit layouts (`signoff extract`) and the sign-off of our libraries (`signoff run`) |
| OpenSTA (`sta`) and Yosys | read our libraries inside `signoff run` |
| Python 3.11 with numpy and scipy | the package; pytest for the tests |

`signoff run signoff/sample.toml` judges the merged sample library: logic, Liberty, arcs against fresh ngspice runs, and the median against the kit's own tables. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason.

## Commands

| command | what it does |
|---|---|
| `vilscale netlist CELL...` | runs `signoff extract` with `parasitics = "c"` and keeps build/extracted/CELL.spice |
| `vilscale models NETLIST...` | writes build/models/sky130.lib.spice, a copy of section `tt` of the kit's libs.tech/combined/sky130.lib.spice cut down to the devices the netlists use |
| `vilscale char CELL... --corner tt_025C_1v80` | characterises the cells with at most `--jobs` ngspice processes at once and writes build/liberty/CORNER/vilscale_LIB__CORNER.lib for each kit library among them, with a JSON report beside it, printing a line per job as it ends; exits 1 when it leaves out a cell or arc that does not stand in `signoff/pending` |
| `vilscale lib roundtrip FILE...` | parses, writes and parses again, and names the first node where the trees differ |
| `vilscale lib subset FILE --cells CELL... --out OUT` | keeps the listed cells and the templates, bus types and wire loads they use |
| `vilscale lib edit FILE --set PATH=VALUE --delete PATH --rename PATH=NAME --scale PATH=FACTOR --out OUT` | edits by path through the tree, in the order given |
| `vilscale lib merge FIRST SECOND --out OUT [--cells CELL...] [--twins CSV]` | merges SECOND into FIRST with FIRST's header, converting SECOND's units and slew derate, and replaces missing cells by their twins |
| `vilscale pending` | prints `signoff/pending` and fails if a row would waive an accuracy gate |
| `vilscale report --run RUN --library-report JSON...` | writes the short run report runs/RUN.md |

## What is characterised

Every cell is simulated on the netlist that `signoff extract` writes from the kit's layout, with the device models of libs.tech/combined/sky130.lib.spice, section `tt`, loaded from the cut-down copy that `vilscale models` writes at set-up (the cost profile of the first landing measured 5.4 to 9.7 s for a load of the full section, 0.07 s for the copy). The copy is never committed, and every run report gives its content hash and those of the netlists. The method is described in doc/method.rst, and the reader, units and library operations in doc/liberty.rst.

| figure | how |
|---|---|
| delay, transition | straight input ramps on the kit's index values, 7 x 7 to start, refined by axis midpoints, each tested first by a trial run and run in full where it comes near the bound; a step of a fiftieth of the fastest edge, proven at one point per table against half of it |
| input capacitance | charge over swing during a full-swing ramp, rise and fall apart |
| setup, hold | bisection on signed skew inside the deck's control script, pass-fail criterion; a step of a fiftieth of the fastest edge, Q's included, and a preparation three clock-to-Q delays before the edge under test, both proven at one point per table |

Leakage and internal power are not characterised in this release. The flip-flops contain `sky130_fd_pr__special_nfet_01v8` devices, a legacy model that does not read the continuous model's global parameters, so they stay at their typical values on every die.

## Measured time

On 2 cores, `.ci/run` took 1736 s in run 20261221-liberty: 20 s to make the virtual environment, 672 s of tests, 822 s of characterisation, 218 s of `signoff run` with its two planted faults, and 3 s for the extraction and the model copy together, and the stages add up to the total. The figures per stage and per job are in doc/budgets.rst, with the side-by-side measurement of the cost repair and of the Liberty reader against OpenSTA, and the run's summary is in runs/20261221-liberty.md. The libraries that run wrote are in examples/.

## Layout

| path | what |
|---|---|
| vilscale/liberty | reader, tree, writer, units and quantities, kit header and grids, table lookup, edit, subset, merge and twins |
| vilscale/char | cells, arcs, capacitance, constraints, library assembly, the char flow |
| vilscale/spice | the model copy, deck rendering, ngspice runs, measurement parsing |
| vilscale/check | the second simulation of setup and hold, a skew sweep with its own stimulus table, deck and renderer, which shares only the extracted netlist, the device models, ngspice, the runner, the slew thresholds, the load and the pass rule (Q within 10% of its rail) with the bisection; the comparison of two libraries' values |
| decks | SPICE deck templates, shipped in the package as `vilscale.decks` |
| signoff | the sample configuration and the pending list |
| scripts | stage timing, the merge of the sample, and the rebuild of one cell that the time-unit fault uses |
| studies | probes whose figures the design review quotes |
| tests, tests/cases | short tests and their own inputs |
| doc | Liberty core, method, budgets, design review |
| runs | short reports of the runs that documents quote |
