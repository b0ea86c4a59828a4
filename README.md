# wavestrike

wavestrike characterises the single-event transient (SET) response of IHP SG13G2
combinational cells below nominal supply. Every number comes from the project's own
ngspice 45 runs on the kit's transistor netlists, with the kit's `.spiceinit` and
`PDK=ihp-sg13g2`. The method follows the IHP workshop talk "Characterization and
Modeling of SET Effects in Standard Combinational Cells".

The first part built is critical charge (Q_CRIT) of the seven cells of the study
(sg13g2_inv_1, sg13g2_nand2_1, sg13g2_nor2_2, sg13g2_a21oi_1, sg13g2_mux2_1,
sg13g2_xnor2_1 and sg13g2_buf_4). A double-exponential current (τ_r = 5 ps,
τ_f = 50 ps) is injected at the struck output for every static input vector and both
strike directions, and Q_CRIT is found by bisection on the collected charge, with the
output crossing VDD/2 as the criterion. The results are written as table models
(`CELL.set`), their grid is proved by direct runs at midpoints, and the library is
played back against fresh ngspice runs by signoff.

The second part is the generated pulse width, built on the CI sample (sg13g2_inv_1
and sg13g2_nand2_1) and in the library. A bias-dependent current model after Kauppila et
al. (2009) strikes the output's reverse-biased drain. The threshold LET_TH is found by
bisection on a grid with every temperature interval cut in thirds, and the
width between the output's two VDD/2 crossings is tabulated against
LET / LET_TH in the same `CELL.set` files.

Both metrics of the library are measured at the five size pairs of the talk's width
model (S_T at S_L = 1, and S_L at S_T = 1). The pairs 2x2, 4x4, 2x4 and 4x2 are served
from 1x1, 1x2 and 2x1 by scaling the multiplier of target and load, C_L and the
deposited charge together by k = 2 or 4, which leaves the struck node's waveform
unchanged. A served pair has its own grid-proof checks and playback at the real
multiplier, and a `serve` line in `CELL.set` names it.

## 1 Main job and tests

The two commands below do the whole set-up on a fresh clone. Each creates `.venv`
and installs the Python packages into it when it is missing.

```
make run
make test
```

`make run` runs the main job on its default, the CI sample, into `build/sample/`.
`make run PLAN=library` builds and proves the library of all seven cells into
`build/lib/`. `make test` runs pytest. The packages (numpy, scipy, lmfit,
scikit-learn, matplotlib and pytest) come from PyPI, and every package the
specification names is served, so none is replaced.

## 2 Tools the project needs

The following tools must be on the machine. They are not installed by the project.

| Tool | Used for |
|---|---|
| ngspice 45 | every simulation |
| OpenSTA (`sta`) | cell functions from the kit's typical Liberty |
| the IHP SG13G2 PDK under `$PDK_ROOT` | cell netlists, device models, `.spiceinit` |
| `signoff` | the project's sign-off: playback of the models against direct runs |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN`
means that what failed stands on the pending list (`signoff/pending`), and is not a
sign-off.

## 3 Commands

The following commands are provided.

| Command | Result |
|---|---|
| `wavestrike characterise --sample` | critical charge, LET_TH and generated width of the CI sample (sg13g2_inv_1 at two size pairs and sg13g2_nand2_1) in `build/sample/` |
| `wavestrike characterise --sample --metrics qcrit` | one metric only (`qcrit` or `generated`), as the planted faults rebuild it, with the other metric kept from the `CELL.set` already in `build/sample/` |
| `wavestrike characterise --sample --metrics propagated` | pass threshold T_TH, propagated width T_OUT, output swing and equivalent output edge of every sensitised pin, side vector and input polarity of the sample, with the other metrics kept; built only on request, because its table model does not meet the sign-off bound yet (datasheet, section 15) |
| `wavestrike characterise` | critical charge, LET_TH and generated width of all seven cells over the library grid at five size pairs, serving four more, each proved and refined, in `build/lib/`, with the proofs' figures in `build/proof/` and the CPU time of every metric |
| `wavestrike characterise --sizes 1x1 2x1` | the library at some of its measured size pairs and the pairs they serve, with `--metrics` as for the sample; a served pair or a pair outside the plan is refused |
| `.venv/bin/python bench/library_budget.py` | the library's CPU time by metric and size pair, from the cost that the cache keeps for every deck, a bench outside CI |
| `wavestrike findings` | the cell ranking and the Q_CRIT trends of `build/lib/`, the talk's statements on generated width and, where a library holds propagation tables, on propagated width, and the worst cases for hardening (least Q_CRIT, least LET_TH and widest pulse at LET 10 and 40 from 0.80 to 1.00 V, with the cells they place differently), in `build/report/` |
| `signoff run signoff/sample.toml` | playback of the sample at off-grid corners, with the planted faults (CI) |
| `signoff run signoff/propagated_sample.toml` | the sample's sign-off with the locked propagated-width rows, played back by `wavestrike playback propagated`, and the nand2_1 polarity fault of the propagation tables, a run outside CI until the model meets them |
| `signoff run signoff/library.toml` | playback of critical charge, LET_TH and generated width of every cell, vector and size pair of `build/lib/` at the library's corners (`make signoff-library`) |
| `wavestrike report` | error histograms of the last playback of the sample (propagated width too, where the signoff folder holds its playback), and the delivered current of single strikes at LET 1, 10 and 80 |
| `.venv/bin/python bench/stop_levers.py --commit HASH` | the sample's critical charge under each transient setting, side by side, a bench outside CI |
| `.venv/bin/python bench/width_levers.py --commit HASH` | the sample's generated width under each step setting, side by side, a bench outside CI |
| `.venv/bin/python bench/propagated_rules.py [--seed N]` | T_TH, T_90, T_OUT and the output edge of the sample under each propagation query rule against direct runs at 16 seeded points off the grid and off the locked points, a bench outside CI |
| `.venv/bin/python bench/propagated_band.py build/signoff/propagated_sample/spec/propagated_playback` | the error that the sample's library would have inside the band it leaves out, from the band points of a propagated playback, a bench outside CI |
| `.venv/bin/python bench/propagated_axes.py CELL PIN SIDE POLARITY VDD TEMP MU` | one arc against direct runs on and off the C_OUT and t_edge nodes, a bench outside CI |
| `.venv/bin/python bench/let_th_grid.py --csv doc/figures/let_th_grid.csv` | LET_TH of the sample on three grids under five interpolants against seeded direct runs off the grid, with the CPU time of each grid, a bench outside CI |
| `.venv/bin/python bench/served_direct.py --csv doc/figures/served_direct.csv` | Q_CRIT, LET_TH and width of sg13g2_inv_1 served at 2x2 and 4x4 from 1x1 tables against direct runs at the real multiplier, a bench outside CI |
| `.venv/bin/python bench/nu_midpoints.py` | widths of 30 sample rows at the midpoints of the ν nodes against the rows' interpolation, a bench outside CI |
| `.venv/bin/python bench/session_vs_process.py` | points per CPU-second of one session against one process per run, a bench outside CI |

The library's sign-off takes the library of the main job, so `make run PLAN=library`
must come first. Both are long runs on eight cores, and their last figures are in the
datasheet with the commit that made them.

Simulation results are cached under `build/cache/` by a hash of the deck, its netlists,
the kit's model files, the ngspice version and the parser version, so a second run
reruns no deck and an interrupted run resumes. Each entry also keeps the CPU and wall
time of the run that filled it, so the cost of a library built over several runs can be
summed. `--jobs N` sets the number of ngspice
runs at once (at least 1, default one per usable core).

## 4 Documents

The method, the study settings and the measured figures are in `doc/datasheet.rst`.
The design review's findings and their fixes are in `doc/design_review.rst`. Parts of
the specification not built yet are listed in `signoff/pending`, which CI prints.
