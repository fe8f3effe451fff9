# censize

censize sizes analog blocks on IHP SG13G2 and writes their SPICE netlists and gridded layouts. It is built for two blocks of an X-ray pixel timing readout. The first, `ring_osc`, the current-starved ring oscillator of a Vernier time-to-digital converter (1.2 V, sg13_lv devices), is sized, laid out and signed off at the specification's corners. The second, `ldo`, the capless regulator that feeds the oscillator domain from 3.3 V, is not built yet and stands on signoff/pending. Sizes live in design/*.toml. The schematic netlists in cells/ and the layouts in build/gds/ are both generated from them, separately, so that LVS compares two independent views.

## Commands

On a fresh machine, from the repository's root:

| command | what it does |
|---|---|
| `make` | creates the virtual environment .venv, installs censize into it (pip prints each package), builds the netlists, the bench parameter files and the layouts from design/*.toml into build/, and the gm/ID tables of the ring's devices at the specification's corners into build/lut (`make luts`, which counts the tables as it writes them) |
| `make test` | the test command: `make`, then pytest, then `make antenna`, `make predict` and `make check`, then `make calibrate`, `signoff run signoff/osc_domain.toml` and signoff/pending, then `make bank-pex` |

`make update` rewrites the committed views (cells/*.spice and benches/*/params.spice) after a change of design/*.toml. `make calibrate` extracts the oscillator (`signoff extract`) and runs `censize calibrate`, which writes build/ring_osc/calibration.spice: the bias for 1.00 GHz at the nominal codes, the mid-code frequency at that bias, the trim's gain and the global codes of a Vernier pair at 1.00 and 1.02 GHz, all at tt_27 without mismatch. The Monte Carlo benches trim_mc, vernier_mc and startup_mc read it. `make ring-gds` builds only build/gds/ring_osc.gds. `make antenna` runs the kit's antenna deck, which `signoff` leaves aside, on every built GDS and fails on any violation. `make bank-pex` runs the capacitor bank's capbank bench on the extracted netlist with and without the extraction's misread of the bank's diffusion, and fails when the two steps differ by more than 5%; it stands in for a signoff item that stays open (signoff/pending). `make headroom`, `make startup`, `make startup-mismatch`, `make bank`, `make trim-study`, `make trim-band` and `make timing` run the studies behind the sizing and the bench settings (study/ring_osc/), which the ring_osc design note tables.

`make` installs the command `censize` into .venv/bin, and `python -m censize` runs the same command line. `censize vernier --f-slow HZ --f-fast HZ --coarse-bits BITS` prints the resolution, conversion time, counter length, range and ToT resolution of a Vernier pair (doc/vernier.rst). `censize lut --device DEVICE --corner CORNER [--temp C]` sweeps one kit device in ngspice and writes its gm/ID table to build/lut/DEVICE_CORNER_TEMP.npz (doc/lut.rst), and with `--gm-id 10 --length 0.5 --vds 0.6` it reads a built table at that point and prints VGS, the current density, fT and the intrinsic gain. Its sweep files under build/lut/run are removed once the table is written, unless `--keep-runs` is given, and a table that it replaces is named with the command that made it, and `make lut-checks` compares the tables of the ring's devices at tt_27 with second runs of the same devices. `censize check` (`make check`, after `make predict`) checks the guard ring and the isolated p-well of every GDS in build/gds, compares the sizing model's predictions in build/ring/prediction.csv with the simulated figures, where a miss past 15% must stand on signoff/pending, and exits 0 only when every row of its table passes. `make predict` writes that file: it runs the sizing model of censize.ring.model and `signoff sim --schematic` of the tune and power benches at the 8 corners, for the committed design. `censize ring --f F1:F2 --vdd V` works out the analytic sizes of the oscillator from the tables (the mirror, its trim units, the bank unit and the global bias range, with the committed core) and writes build/ring/ring_osc.toml and build/ring/report.txt. The sizes depend on the wiring on the phase nodes, which comes from the last extraction after `make calibrate` and is otherwise the plan's 30% of the node, and the first line printed says which. The report gives every bound of the sizes as met or missed, and the command exits 1 when one is missed (the file is still written, as a start point for a search). A result whose inputs have not changed is used again. With `--trials N --seed S` it refines those sizes on schematic ngspice with optuna, after `make calibrate`, because the trials carry the wiring of the last extraction: the analytic and the committed design are the first two of N trials, each trial runs the tune, power, capbank and startup benches and the project's own decks for the current with `en` low in a folder of its own under build/ring/search, two trials run at once (`--jobs`), and a line is printed at least every two minutes. SIGINT or SIGTERM stops the search with every simulation it started, and the same command resumes it from the journal there, running again the trials that were cut short. The best feasible trial that passes the trim bench at sf_75 and fs_m25 is written to design/ring_osc.toml, after which `make update ring-gds calibrate` builds it. `--cold` runs the same search without the two start points into build/ring/cold and writes nothing. `make ring-search TRIALS=N SEED=S JOBS=J` runs `make calibrate` and then the search. Every command's `--help` gives its options with their units and defaults.

## Tools

The project needs these on PATH: `signoff` (the sign-off command of this machine), ngspice, Magic, netgen and KLayout, with PDK_ROOT naming the folder that holds ihp-sg13g2. `signoff run` prints its verdict on the last line, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on signoff/pending, the list of figures and parts that are not met or not built yet.

The Python packages come from PyPI as the plan names them: numpy, scipy, optuna, jinja2, spicelib, laygo2 with gdspy for its GDS writer, klayout and pytest. Every one of them is served, so no substitute is used.

## Repository

| folder | contents |
|---|---|
| censize/ | the package: the shared modules (kit, design, netlist, simulate, lut, vernier, search, check, cli), ring/ for the oscillator's model, sizing, search problem, prediction and bench post scripts, layout/ for the layout generator (ring_osc/ by section over shared routing helpers), and templates/ for the jinja2 netlist templates |
| design/ | sizing results, one TOML file per cell |
| cells/ | schematic netlists, generated from design/ and committed |
| benches/ring_osc/ | ngspice testbenches of the oscillator and their generated parameter file |
| signoff/ | osc_domain.toml, the locked osc_domain.limits.toml and the pending list |
| study/ | the schematic sweeps and simulation studies behind the sizing and the bench settings, ring_osc/ for the oscillator, and lut_checks.py and lut_floor.py for the gm/ID tables (second runs, and the current floor) |
| doc/ | per block a datasheet (ring_osc.rst) and a design note with the studies and searches (ring_osc_design.rst), lut.rst, vernier.rst and the table of the plan review's findings |
| tests/ | pytest, with cases/ for own inputs, fixtures/ for files from elsewhere and faults/ for planted bugs |
