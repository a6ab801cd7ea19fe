# rapid-reset

rapid-reset is a Python library (`rapid_reset`) that draws IHP SG13G2 layout primitives for 3.3 V analog front ends with klayout.db and the kit's SG13_dev PCells. It is proven on one block, a charge-sensitive preamplifier on sg13_hv devices for a 5 pF silicon pad with a fast-reset range booster. This release holds the guard ring, the differential pair (in one row or several), the common-centroid mirror, the cap_cmim unit array, the rppd string, device rows and via-stack routes, checked by `signoff` on their test cells and on nine pairs across the pair generator's accepted range, and the project's own guard-ring rule (`make ringcheck`). The front end's charge amplifier and the range booster's Schmitt-trigger comparator and constant-current reset sink are laid out from these primitives (`rapid_reset/csa.py`, `rapid_reset/comparator.py`, `rapid_reset/sink.py`), and `signoff/frontend.toml` judges them on their extracted netlists, the reset-width linearity with the three cells side by side. The bias block is not built yet, and the open items stand in `signoff/pending`.

## On a fresh machine

```
make signoff   # build every layout from source and sign off the primitives and the front end
make test      # run the tests
```

Both first install the package and its test extra with pip into a virtual environment under `build/venv`, because the distribution's Python refuses system-wide installs, and every later step (tests, writers, the post scripts that signoff runs) uses that environment.

## Tools

| tool | use |
|---|---|
| `signoff` | the sign-off: DRC, LVS, extraction and the benches against the specification table. Only a run whose last line is SIGNOFF PASS is signed off. |
| ngspice, Magic, Netgen, KLayout | run by `signoff` |
| Python 3.11 or newer with venv; klayout, numpy, optuna and pytest come from PyPI into `build/venv` | the generators, post scripts, the sizing search and the tests |
| the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` | PCells, layer table, rule values, models |

The input pair and the bias of the amplifier were sized by an Optuna search on its schematic, `build/venv/bin/python -m rapid_reset.sizing` (doc/sizing.rst). It takes about 20 minutes on eight idle cores, so it runs outside CI, and its committed result is in `sizing/`. After extraction the compensation was set again outside the search with `build/venv/bin/python -m rapid_reset.sizing adjust`, which records the change and its reason in the same result. `make sizecheck` holds the input pair drawn in `build/gds/csa.gds` to that result, and `make picture` renders the amplifier's layout to `doc/csa_layout.png` for the datasheet (both after `make gds`).

## Layout

| folder | contents |
|---|---|
| `rapid_reset/` | the generators (`python -m rapid_reset build [CELL ...]` writes `build/gds/CELL.gds`) |
| `cells/` | schematics, one subcircuit per signed-off cell, hand-written or written by `cells/write_pairs.py` (which says so in their first line) |
| `benches/` | ngspice decks; their post scripts are `rapid_reset.noise` (the second ENC method), `rapid_reset.linearity` (the INL fit, and the reset-width fit of `reset.sp`) and `rapid_reset.insweep` (the zeros of the current into IN over a DC sweep of IN), and `rapid_reset.loopgain` runs the loop testbench (phase and gain margin by double injection); the comparator's decks (`threshold.sp`, `comparator_delay.sp`, `comparator_modes.sp`) and the sink's (`sink.sp`, `reset_pair.sp`) print their figures themselves. signoff runs a deck only when a row uses it, and `signoff sim` runs the others for the datasheet |
| `signoff/` | configurations, the locked limits, and `pending` |
| `tests/` | pytest, with `faults/` for deliberate test bugs |
| `sizing/` | the sizing search's trials, result and worker scaling, written by `rapid_reset.sizing` (which says so in their first line) |
| `doc/` | the reference manual (`library.rst`), the datasheet (`datasheet.rst`), the sizing study (`sizing.rst`) and the review table (`design_review.rst`) |

CI runs `.ci/run`, which runs the tests, builds every layout and schematic, runs the guard-ring rule and the pair size check, `signoff run signoff/primitives.toml` and `signoff run signoff/frontend.toml`, prints `signoff/pending`, and fails when either check or either signoff run fails. The front end's run ends in SIGNOFF PASS on its three cells, whose testbenches still take VREF, VBASE, the ladder's taps and the bias currents from ideal sources. The bias block, the layout of the whole front end, the studies and the stretch rows stay in `signoff/pending`, and no release is cut while it holds a row.
