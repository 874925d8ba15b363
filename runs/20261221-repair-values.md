# Run 20261221-repair-values

The three sample libraries in examples/, written by run 20261221-repair, compared with those that run 20261221-liberty wrote, as committed in examples/ at commit d3dc4a9. The comparison (studies/same_values.py) leaves comments and the run name (the `vilscale_run` attribute and its `define`) aside and compares every other node's text.

Commands, from the repository root:

    git show d3dc4a9:examples/LIBRARY > /tmp/old/LIBRARY
    build/venv/bin/python studies/same_values.py /tmp/old/LIBRARY examples/LIBRARY

for each of the three libraries. The last lines, each with exit status 0:

    /tmp/old/vilscale_sky130_fd_sc_hd__tt_025C_1v80.lib against examples/vilscale_sky130_fd_sc_hd__tt_025C_1v80.lib: 0 difference(s) outside comments and the run name
    /tmp/old/vilscale_sky130_fd_sc_hdll__tt_025C_1v80.lib against examples/vilscale_sky130_fd_sc_hdll__tt_025C_1v80.lib: 0 difference(s) outside comments and the run name
    /tmp/old/vilscale_merged__tt_025C_1v80.lib against examples/vilscale_merged__tt_025C_1v80.lib: 0 difference(s) outside comments and the run name

So the header change (the run named in the comment only) and the prior-state proof of the hold tables moved no written value.
