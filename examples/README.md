# Sample library

`vilscale_sky130_fd_sc_hd__tt_025C_1v80.lib` and its report were written by
`vilscale char` in run 20261221-cost, the CI flow (`bash .ci/run`) on a fresh
clone of commit ac72623, pinned to 2 cores. They are copied here unchanged so
that the format can be read without running the flow; CI never reads them.
The run's summary is runs/20261221-cost.md. Apart from comments and the run
name, the library holds the same values as that of run 20261220-repair, the
run before the cost repair (runs/20261221-cost-side.md).
