# Sample library

`vilscale_sky130_fd_sc_hd__tt_025C_1v80.lib` and its report were written by
`vilscale char` in run 20261220-repair, the CI flow (`bash .ci/run`) on a fresh
clone of commit 596b4aa, pinned to 2 cores. They are copied here unchanged so
that the format can be read without running the flow; CI never reads them.
The run's summary is runs/20261220-repair.md.
