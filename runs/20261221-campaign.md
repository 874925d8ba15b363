# Run 20261221-campaign

The refined constraint tables of hd dfrtp_1 at tt_025C_1v80 under the push-out criterion (f = 0.10), which CI takes from campaign/tt_025C_1v80_constraints.json. The run was `vilscale char --corner tt_025C_1v80 --run 20261221-campaign --jobs 8 --out build/liberty/campaign --constraints-out campaign/tt_025C_1v80_constraints.json sky130_fd_sc_hd__dfrtp_1` on a fresh clone of commit 0f0fae8, after `make setup`, `vilscale netlist sky130_fd_sc_hd__dfrtp_1` and `vilscale models`, on all 8 cores of the machine, which other work shared for most of the run. It ran from 14:12 to 15:41 UTC. Its progress lines are kept in campaign/20261221-campaign.char.log.

| job | ngspice CPU (s) | ngspice runs | points |
|---|---|---|---|
| constraints (D against CLK: setup and hold, rise and fall) | 24631.8 | 166 | 564 |
| constraints1 (RESET_B against CLK: recovery and removal) | 10506.1 | 82 | 275 |

Each table started on the kit's 3 x 3 index (0.01, 0.5 and 1.5 ns on both axes), took three rounds per axis, then the closing test, then its off-grid check.

| table | final size | off-grid point minus interpolation (ps) | result |
|---|---|---|---|
| D/setup_rising/rise | 12 x 12 | +0.190 | written |
| D/setup_rising/fall | 12 x 12 | -0.018 | written |
| D/hold_rising/rise | 11 x 12 | +0.175 | written |
| D/hold_rising/fall | 12 x 12 | +0.060 | written |
| RESET_B/recovery_rising/rise | 13 x 11 | -0.303 | written |
| RESET_B/removal_rising/rise | 12 x 11 | +1.344 | miss: the closing test found the RESET_B slew interval 0.01 to 0.07125 ns 2.531 ps off the linear interpolation, past the 2 ps bound |

Every off-grid point lay within its 2 ps bound. The removal table's miss made `--constraints-out` refuse to write its file, as it must for a table with errors, so the run kept none of the six tables. The file was then rebuilt from the run's own folders by `python studies/committed_from_run.py 20261221-campaign campaign/20261221-campaign.char.log campaign/tt_025C_1v80_constraints.json`, run in the campaign's checkout with the package of commit 6bd2f7d's parent, whose refinement, constraint deck and constraint search equal those of 0f0fae8. The study replays each table's refinement with the product's own `refine_table`, reading every call's bisected skews from the call's folder instead of running ngspice, and requires each replayed size and off-grid verdict to equal the line the run printed, which all six did. The file holds the five written tables and names the removal table with its reason, so the library leaves the removal group out and `signoff/pending` lists it. The file records commit 0f0fae8 and the hashes of the constraint deck (6e456059f1b2403e), the model copy (39ac28a70f700f01) and the netlist (53869dea9d606171).
