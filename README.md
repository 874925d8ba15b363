# vilscale

vilscale characterises sky130 standard cells in ngspice and writes Liberty for them. The goal is per-die libraries for parts under adaptive voltage scaling: ring-oscillator readings of a die give a MAP estimate of its global process parameters, and the scale command writes late and early libraries for that die at a near-threshold supply. This release holds the nominal sample of that method: hd `inv_8`, `a21oi_2`, `nand2_1`, `buf_1` and `dfrtp_1` and hdll `inv_8` characterised at `tt_025C_1v80`, each library written with its own kit's header conventions, merged into one library, mapped onto by Yosys, timed on a short path in OpenSTA against ngspice, and signed off in CI. The hdll `a21oi_2` layout is refused by `signoff extract`, so the merge takes its hd twin. What is not built yet is listed, a row each, in `signoff/pending`.

## Set up and run

On a fresh machine with the kits, ngspice, OpenSTA, Yosys and `signoff` installed (PDK_ROOT defaults to /opt/pdk in CI):

    make sample     # the main job: extract, characterise the sample, merge hd and hdll, map the counter, time the short path, print the pending list, run signoff
    make check      # the tests: pytest, then the main job

Both make a Python 3.11 virtual environment in build/venv and install the package with its test extras into it. `.ci/run` installs any missing Debian packages and calls `make check`.

## Tools the project needs

| tool | used for |
|---|---|
| ngspice 45 | every simulation |
| `signoff` | extraction of the kit layouts (`signoff extract`) and the sign-off of our libraries (`signoff run`) |
| OpenSTA (`sta`) and Yosys | read our libraries inside `signoff run`, map designs/counter.v (`vilscale map`) and time designs/path_short.v (`vilscale path`) |
| Python 3.11 with numpy and scipy | the package; pytest for the tests |

`signoff run` judges every library the sample writes: signoff/sample.toml the merge, with the planted faults, and signoff/sample_hd.toml and signoff/sample_hdll.toml the hd and hdll libraries as `vilscale char` wrote them. Each run checks logic, Liberty (OpenSTA and Yosys read it), arcs against fresh ngspice runs and the median against the kit's own tables, and its `[[rebuilt]]` entries hold the libraries in examples/ to the ones just built, within 1% or 0.5 ps. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason.

## Commands

| command | what it does | bad input it names besides missing, unreadable and garbled files |
|---|---|---|
| `vilscale netlist CELL... [--config TOML] [--out FOLDER]` | runs `signoff extract` with `parasitics = "c"` and keeps FOLDER/CELL.spice (default build/extracted) | a cell of no installed kit library, or one missing from its library's LEF ("no such cell in sky130_fd_sc_hd"), and an --out that is a file, all before `signoff extract` runs |
| `vilscale models NETLIST... [--device NAME] [--section NAME] [--out FOLDER]` | writes FOLDER/sky130.lib.spice (default build/models), a copy of each given section (default `tt`) of the kit's libs.tech/combined/sky130.lib.spice cut down to the devices the netlists use and the further devices given | a section that the kit's file does not hold or that is given twice |
| `vilscale char CELL... [--corner CORNER] [--run RUN] [--out FOLDER] [--build FOLDER] [--jobs N] [--pending FILE] [--strict] [--criterion push_out\|pass_fail] [--pushout-fraction F] [--constraints FILE] [--constraints-out FILE]` | characterises the cells at CORNER (default `tt_025C_1v80`) with at most N ngspice processes at once (default: the cores the process may run on, as `nproc` counts them) and writes FOLDER/vilscale_LIB__CORNER.lib (default build/liberty/CORNER) for each kit library among them, with a JSON report beside it, printing a line per job as it ends; exits 1 when it leaves out a cell or arc that does not stand in the pending list, or any with --strict | a corner whose process section the model copy lacks (the message gives the `vilscale models` command that writes it), a netlist whose `.subckt` line has no name or lacks a pin of the cell, and an --out that is a file, a push-out fraction outside 0 to 1, a committed constraint file whose hashes, corner or criterion differ from the current ones or that lacks a table of a cell, and both constraint options at once, all before the first ngspice run; when every job fails, the first job's first error, with nothing written |
| `vilscale path --late LIB --early LIB [--design VERILOG] [--corner CORNER] [--extracted FOLDER] [--models FILE] [--out FOLDER] [--jobs N]` | times designs/path_short.v in OpenSTA (tcl/path.tcl, the late library read with -max and the early one with -min, on-chip variation, 5 fF on every net as SPEF), reads the written SDF back in a second session, finds data arrival, setup slack and hold slack for both data edges in ngspice (decks/path.sp) and prints both side by side; exits 1 when any ngspice figure is more than 10% off OpenSTA's | a library without `vilscale_constraint_criterion`, a cell that a library or the extracted folder lacks, and a warning, an error or a missing section in either sta session |
| `vilscale lib roundtrip FILE...` | parses, writes and parses again, and names the first node where the trees differ | |
| `vilscale lib subset FILE --cells CELL... --out OUT` | keeps the listed cells and the templates, bus types and wire loads they use | a cell the library does not hold |
| `vilscale lib edit FILE [--set PATH=VALUE] [--delete PATH] [--rename PATH=NAME] [--scale PATH=FACTOR] --out OUT` | edits by path through the tree, in the order given | a path that reaches nothing and a factor that is not a finite number |
| `vilscale lib merge FIRST SECOND --out OUT [--name NAME] [--cells CELL...] [--refused CELL=REASON] [--twins CSV]` | merges SECOND into FIRST with FIRST's header, converting SECOND's units and slew derate, names the result NAME (default FIRST's name), and replaces each listed cell that is missing, or whose layout `signoff extract` refused, by its twin | headers that can't be merged and a cell without a twin |
| `vilscale pending [--file FILE]` | prints the pending list (default `signoff/pending`) and fails if a row would waive an accuracy gate | a row without a key and a reason, and a key listed twice |
| `vilscale report --run RUN --library-report JSON... [--stages TSV] [--signoff JSON] [--out FILE]` | writes the short run report (default runs/RUN.md) with the core count and --jobs that the char run recorded | a library report of another run, two library reports of different core counts, and a stage named twice in the stage list |
| `vilscale map LIBERTY [--design VERILOG] [--top MODULE] [--sdc SDC] [--out FOLDER]` | maps the design (default designs/counter.v, top `counter`) onto the library with Yosys (tcl/map.tcl) and times it in OpenSTA (tcl/map_sta.tcl) with the clock of the SDC (default designs/counter.sdc), writes the netlist, both logs and map.json into FOLDER (default build/map) and prints the cell counts and the worst path; exits 1 on any warning or error line of either log, a netlist cell that the library does not hold, a line it can't read and a missing report section, each named by file and line | a library without an inverter, an AOI or a flip-flop with an asynchronous clear, all before Yosys runs |

Bad input ends a command with one line on standard error that names the file, and the line where there is one, and exit status 2. Every output is written to a temporary file beside its target and renamed into place when all outputs of the command are complete, so a failed command leaves neither a partial output nor a temporary file. An --out that is an existing folder, or that lies below a file, is refused in the same way.

The stage list build/stages.tsv holds the stages of one make run. Make gives each of its runs an id, and scripts/stage starts the list afresh when a run other than the recorded one starts its first stage. The second `make report` of `.ci/run` starts no stage, so it keeps the list with the total line that `.ci/run` added.

## What is characterised

Every cell is simulated on the netlist that `signoff extract` writes from the kit's layout, with the device models of libs.tech/combined/sky130.lib.spice, section `tt`. The decks load them from the cut-down copy that `vilscale models` writes at set-up, because an ngspice process that loads the kit's section took 7.06 s against 0.19 s with the copy (medians of nine runs each, run 20261221-model-load). The copy is never committed, and every run report gives its content hash and those of the netlists. The method is described in Characterisation method, and the reader, units and library operations in Liberty core.

| figure | how |
|---|---|
| delay, transition | straight input ramps on the kit's index values, 7 x 7 to start, refined by axis midpoints, each tested first by a trial run and run in full where it comes near the bound; a step of a fiftieth of the fastest edge, proven at one point per table against half of it |
| input capacitance | charge over swing during a full-swing ramp, rise and fall apart, with the other inputs at levels that keep the output quiet, so a pin whose output those levels block reads low (`vilscale:method:capacitance-side-state` in `signoff/pending`) |
| delay of side states | one timing group per sensitising state of the side inputs, with `when` and `sdf_cond`, checked against the state the deck held before the library is written |
| clear arc | RESET_B to Q of the flop, `cell_fall` and `fall_transition`, one timing group with the clock low and one with it high while the reset falls (`when` `!CLK` and `CLK`), Q set high by a clock edge and, with the clock high, held through one more edge, at least three clock-to-Q delays before the reset falls |
| setup, hold, recovery, removal | bisection on signed skew inside the deck's control script, push-out criterion (clock-to-Q at most 1.1 times its relaxed value; pass-fail is kept for diagnosis); a step of a fiftieth of the fastest edge, Q's included, and a preparation three clock-to-Q delays before the edge under test, both proven at one point per table; hold searched at that point with Q already at the value it must keep too; Q loaded with 9.35 fF, the middle load of the kit's clock-to-Q index, so the tables hold for that load (a lighter load needs more setup with D rising, more hold with D falling and more recovery, and at 0.5 fF these fail the 2 ps bound); each table refined by axis midpoints with a 1 ps rule and checked off the grid against a direct bisection within 2 ps, recovery's with D low through the clock pulse under reset, as the deck prepares it (with D held high there, recovery at the fastest RESET_B slews fails that bound) |
| minimum pulse width | CLK high, CLK low and RESET_B low bisected on the width; a pulse that still works at the shortest full-swing pulse is written as that width and marked ramp-limited |

The delay and transition step does not yet meet its rule at every point. The delay deck reruns a full run once at a finer step when its output edges turn out faster than the edge its step was set from, and it does not check the rerun's edges again, so the last rerun can leave the step slightly above a fiftieth of that run's own fastest edge. Over the kit's grids of the three sample arcs the step ended at most 0.63% above that (hd dfrtp_1 CLK to Q at 1.5 ns and 1.327 fF, run 20261221-arc-rerun-step), and the row `vilscale:method:arc-rerun-step` of `signoff/pending` stands for it.

Refining the flop's six constraint tables costs hours of CPU, more than CI on two cores can afford, so CI takes them from the committed file campaign/tt_025C_1v80_constraints.json, which `vilscale char --constraints-out` wrote in campaign run 20261221-campaign. `vilscale char --constraints` refuses the file unless the hashes of the constraint deck, the model copy and the netlist equal the current ones, and then bisects a fixed subset again: one grid corner of each table, held to 0.2 ps of the committed value, and each table's off-grid point, held to 2 ps of its interpolation. The rest of the sample, the flop's clock and clear arcs and pulse widths included, is characterised afresh in every CI run.

Leakage and internal power are not characterised in this release. The flip-flops contain `sky130_fd_pr__special_nfet_01v8` devices, a legacy model that does not read the continuous model's global parameters, so they stay at their typical values on every die.

## Measured time

On 2 cores, `.ci/run` took 2114 s in run 20261221-clearci. Its stages took 13 s to make the virtual environment, 652 s for the tests, 1 s for the extraction and 1 s for the model copy, 1211 s for characterisation, under a second each for the merge and the mapping, 80 s for the short timed path, 146 s for `signoff run signoff/sample.toml` with its three planted faults, and 7 s and 3 s for the hd and hdll configurations. They add up to the total. The figures per stage and per job are in Budgets, with the side-by-side measurements of the cost repair, of the model copy and of the Liberty reader against OpenSTA. The run's report is runs/20261221-clearci.md. The libraries in examples/ come from run 20261221-clear, and CI holds its own to them.

## Layout

| path | what |
|---|---|
| vilscale/liberty | reader, tree, writer, units and quantities, kit header and grids, table lookup, edit, subset, merge and twins |
| vilscale/char | cells, arcs, capacitance, constraints, library assembly, the char flow |
| vilscale/spice | the model copy, deck rendering, ngspice runs, measurement parsing |
| vilscale/check | the second simulation of setup and hold, a skew sweep with its own stimulus table, deck and renderer, which shares only the extracted netlist, the device models, ngspice, the runner, the slew thresholds, the load and the pass rule (Q within 10% of its rail) with the bisection; the comparison of two runs' libraries digit for digit, which `[[rebuilt]]` does not do |
| decks | SPICE deck templates, shipped in the package as `vilscale.decks` |
| signoff | the sample configurations (the merge, hd and hdll) and the pending list |
| campaign | results of campaign runs that CI checks by a subset instead of making them afresh |
| designs, tcl | the counter and the short timed path, and the Yosys and OpenSTA scripts that map and time them |
| scripts | stage timing, the merge of the sample, and the rebuild of one cell that the time-unit fault uses |
| studies | probes and measurements whose figures the documents quote, each with its run report in runs/ |
| tests, tests/cases | short tests and their own inputs |
| doc | Liberty core, method, budgets, design review |
| runs | short reports of the runs that documents quote |
