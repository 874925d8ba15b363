# Sample libraries

The libraries and reports here were written in run 20261221-clear, the sample flow (`make merge map path`) on a fresh clone, on 6 cores, after hd dfrtp_1's clear arc gained a timing group for each clock level. The constraint tables are the committed ones of campaign run 20261221-campaign. They are copied here unchanged so that the format can be read without running the flow, and every CI run since holds its libraries to them.

| file | written by |
|---|---|
| vilscale_sky130_fd_sc_hd__tt_025C_1v80.lib, .report.json | `vilscale char`: hd inv_8, a21oi_2, nand2_1, buf_1 and dfrtp_1, with the hd kit's header conventions (slew derate 1.0) |
| vilscale_sky130_fd_sc_hdll__tt_025C_1v80.lib, .report.json | `vilscale char`: hdll inv_8, with the hdll kit's header conventions (slew derate 0.75) |
| vilscale_merged__tt_025C_1v80.lib | `vilscale lib merge` (scripts/merge_sample): the two above, hdll's transitions times 0.75 |
| twins.csv | the same merge: hdll a21oi_2, whose layout `signoff extract` refuses, is replaced by its twin hd a21oi_2 |

The flow never reads these files, but the tests do. `tests/test_liberty_kits.py` requires exactly the three libraries here and round-trips each of them in every CI run. The sign-off holds them to the libraries that the same CI run has just built, through `[[rebuilt]]` entries in signoff/sample.toml (the merge and twins.csv), signoff/sample_hd.toml and signoff/sample_hdll.toml, which allow a Liberty figure to differ by 1% or 0.5 ps. So after a change that moves a value, the examples are written again from a run of the sample flow. The run is named in the header comment only, because `[[rebuilt]]` compares every attribute.

Our own comparison, vilscale/check/same.py with studies/same_values.py, does what `[[rebuilt]]` does not. It compares two runs' libraries digit for digit, outside comments, and is used to show that a change meant to keep every value (a refactoring, a cost repair) kept them. CI runs only its own tests, on small cases of ours.
