# hazel-ring

hazel-ring is a SKY130 standard-cell library, drawn by its own layout engine, and
a test-structure macro that measures exact and approximate full adders after
extraction. The cells sit in the 2.72 um rows of sky130_fd_sc_hd and abut its cells.

## Commands

On a fresh machine, from the project's root:

    make          # set up .venv, then build every view of every listed cell
    make test     # set up, rebuild, characterise, route the block, run pytest and signoff,
                  # print the pending list

`make views` copies the built views to the committed folders (layout/, lef/, lib/,
verilog/). The cells are characterised with ngspice on the netlists that
`signoff extract` writes, at the three corners of signoff/cells.limits.toml, in one
queue of single-copy units over every core (doc/cells.rst, section 5), and
`signoff run signoff/kitref.toml` checks the characteriser on two kit cells. The
signoff benches between_CELL run `python -m hazel_ring.between CELL`, which holds
each delay and slew table between its load points to 5% or 2 ps (section 5.4).
`python -m hazel_ring.libdiff OLD.lib NEW.lib` prints the largest change in delay
and slew between two Liberty files, such as a rebuilt library and the committed one.
`make block` places and routes a block of every listed cell with
OpenROAD-flow-scripts (doc/block.rst). The ring-oscillator benches in benches/ are
signoff [[bench]] rows, and `make rings` prints each ring's frequency beside the one
that the Liberty delays of one lap predict. `make beside` writes ha_fa_ema_1 beside
sky130_fd_sc_hd__fa_1 from the two characterisations (doc/cells.rst, section 8.4),
and `make beside-axa3`, after a signoff run, ha_fa_axa3_1 beside both with its
swing (section 9.8). `make levels` writes signoff/levels.toml, the logic levels
of that cell, from its swing bench's run in the last signoff run, and
`python -m hazel_ring.drive`
compares one of its arcs with an inverter-driven bench (section 9.5).
The cell list is `cells` in
signoff/cells.toml, and every other reader takes it from there.
CI runs `.ci/run`, which installs what it uses and calls `make test` with an empty HOME.

## Sign-off

The library is judged by `signoff`, the sign-off command installed on the machine
(`signoff help`). Only a run whose last line is `SIGNOFF PASS` is signed off.
Everything not yet met stands in signoff/pending with its reason.

## Tools

The flow needs these on PATH, with the sky130A kit in $PDK_ROOT and
OpenROAD-flow-scripts in $FLOW_HOME:

| tool | use |
|---|---|
| Python 3.11 | the engine, the characteriser, the Liberty and Verilog writers, and their tests (OR-Tools CP-SAT, pytest) |
| Magic 8.3 | GDS and LEF from the generated .mag files |
| signoff | DRC, LVS, extraction, LEF, abutment and every other sign-off check |
| ngspice 45 | characterisation, with the kit's models from libs.tech/combined |
| Icarus Verilog | tests of the Verilog models |
| OpenROAD, Yosys, KLayout | the routed block, through OpenROAD-flow-scripts on its sky130hd platform |
| netgen | used by signoff |
