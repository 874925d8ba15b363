# Run 20261221-example-values

The hd sample library in examples/, written by run 20261221-liberty, compared with the one that run 20261221-cost wrote, as committed in examples/ at commit 2e65aad. The comparison leaves comments and the run name aside.

Commands, from the repository root at commit 1efee90:

    git show 2e65aad:examples/vilscale_sky130_fd_sc_hd__tt_025C_1v80.lib > /tmp/cost_hd.lib
    build/venv/bin/python studies/same_values.py /tmp/cost_hd.lib examples/vilscale_sky130_fd_sc_hd__tt_025C_1v80.lib

Its last line, with exit status 0:

    /tmp/cost_hd.lib against examples/vilscale_sky130_fd_sc_hd__tt_025C_1v80.lib: 0 difference(s) outside comments and the run name

The hdll and merged libraries were not compared, because run 20261221-cost wrote neither.
