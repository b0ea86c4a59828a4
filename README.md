# wavestrike

wavestrike characterises the single-event transient (SET) response of IHP SG13G2
combinational cells below nominal supply. Every number comes from the project's own
ngspice 45 runs on the kit's transistor netlists, with the kit's `.spiceinit` and
`PDK=ihp-sg13g2`. The method follows the IHP workshop talk "Characterization and
Modeling of SET Effects in Standard Combinational Cells".

The first part built is critical charge (Q_CRIT). A double-exponential current
(τ_r = 5 ps, τ_f = 50 ps) is injected at the struck output for every static input
vector and both strike directions, and Q_CRIT is found by bisection on the collected
charge, with the output crossing VDD/2 as the criterion. The results are written as
table models (`CELL.set`) and played back against fresh ngspice runs by signoff.

## 1 Set-up and tests

The two commands below do the whole set-up on a fresh machine and run the tests.

```
make setup
make test
```

`make setup` creates `.venv` and installs numpy, scipy, lmfit, scikit-learn,
matplotlib and pytest into it from PyPI. Every package the specification names is
served, so none is replaced. `make test` runs pytest.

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
| `wavestrike characterise --sample` | the CI sample (sg13g2_inv_1 and sg13g2_nand2_1) in `build/sample/` |
| `wavestrike characterise` | critical charge of all seven cells over the library grid in `build/lib/` (not run yet) |
| `signoff run signoff/sample.toml` | playback of the sample at off-grid corners |
| `.venv/bin/python bench/session_vs_process.py` | points per CPU-second of one session against one process per run, a bench run by hand and not part of the tests |

No library of all seven cells has been built yet, so the datasheet's figures are
those of the CI sample.

Simulation results are cached under `build/cache/` by a hash of the deck, its netlists,
the kit's model files, the ngspice version and the parser version, so a second run
reruns no deck and an interrupted run resumes. `--jobs N` sets the number of ngspice
runs at once (at least 1, default one per usable core).

## 4 Documents

The method, the study settings and the measured figures are in `doc/datasheet.rst`.
The design review's findings and their fixes are in `doc/design_review.rst`. Parts of
the specification not built yet are listed in `signoff/pending`, which CI prints.
