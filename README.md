# acscl

Standard cells for SkyWater SKY130 on a 12-track template (row 4.08 um = 12 x 0.34 um tracks,
site 0.46 um), generated from small declarative specs in two styles side by side: static CMOS
(`acscl_cmos__*`) and subthreshold source-coupled logic (`acscl_scl__*`).

## Commands

    make          # creates .venv if missing, builds and checks every cell, writes reports/
    make test     # the test suite (what CI runs through .ci/run)
    make unmet    # the rows of brief.toml not yet built or met, measured by the last run

Needs on PATH: Magic (`magic`), Netgen (`netgen`), ngspice (`ngspice`), KLayout (`klayout`), Icarus
Verilog (`iverilog`, `vvp`), OpenROAD (`openroad`), OpenSTA (`sta`) and `git`; Python 3.11 as `python3`;
and `PDK_ROOT` set to the folder that holds the sky130A kit (`PDK`, if set, must be `sky130A`).
`make tools` checks all of these and names what is missing (`make` and `make test` run it first);
`make` installs the packages in `requirements.txt` into `.venv` (no pip cache needed, nothing read
from HOME). `PYTHONHASHSEED` is pinned by the Makefile and `.ci/run`, every random choice has a fixed
seed, and every ngspice run uses one thread, so a run gives the same numbers on any such machine.

One cell at a time:

    make check CELL=acscl_scl__buf_1     # the whole verification of one cell, one result row
    make netlist|layout|drc|extract|lvs|sim CELL=<name>   # one stage, rerunnable alone
    make list
    make compare                          # reports/kit_compare.md (+ .json): our CMOS cells beside sky130_fd_sc_hd
    make size CELL=<name>                 # the sizing loop of one gate (reports/sizing/<cell>.md)
    make size-unit                        # the STSCL unit: loads, tail and V_SW for the library (reports/sizing/unit.md)
    make views                            # lib/: LEF, Verilog, SPICE netlists, datasheets of the clean cells
    make liberty                          # lib/*.lib: Liberty of the clean cells at every corner, from build/
    make bench-char                       # reports/char.md: characterization time, tables against off-grid simulation
    make bench-flow                       # reports/time.md: the cell flow timed from an empty build, where its time goes
    make block                            # reports/block.md: both 4-bit adders and every cell, routed by OpenROAD and signed off;
                                          #   reports/block_route_c.json: the routing capacitance per STSCL net
    make kitxor                           # reports/kitxor.md: no cell of ours equals a kit cell (XOR search)
    make release VERSION=x.y.z            # only with an empty unmet list: writes VERSION and tags vx.y.z
    make devices | stscl-report           # reports/stscl_devices.md, reports/stscl_cells.md (+ .json)
    make mismatch                         # reports/stscl_mismatch.md (+ .json, .png): STSCL cells under device mismatch

Everything generated goes to `build/` (git-ignored); `reports/cells.md`, `reports/cells.json`,
`reports/time.md` and `reports/pin_access.md` (our access-point count beside OpenROAD's
`pin_access`) are rewritten by `make`, and `reports/kit_compare.md` too when the specs it was made
from change (it records their hash). `make` prints a line per cell and stage (per corner for the
simulation), per device sweep, per STSCL gate and corner and per kit-comparison job as each ends;
`reports/time.md` gives every stage's wall clock on the cores the run had (the committed one: 2
cores). `make bench-flow` runs the cell flow of the whole library from an empty build folder as
`make` and the landing check run it and writes its part of `reports/time.md` (and
`reports/bench_flow.json`): wall clock and cell-seconds per stage, each tool's runs split into
starting (a null run of the tool, timed there) and working, the cost per cell beside that of the
code before (`reports/bench_flow_before.json`, e541a90) and the landing check projected to 70 cells
from the last `make test`. `reports/stscl_report_time.md` measures the STSCL report stage before and after its jobs
shared the bias extraction and the slope fit: 2586 s and 2698 s on 2 cores with ngspice's default
two threads per run, 785 s and 659 s with one thread per run, as every run now has.

## The brief and the unmet list (brief.toml, acscl/brief.py)

Everything the library must build or meet is a row of `brief.toml` at the repository root: every
cell (those built and those the next release adds), each landing check and milestone proof, each
planted fault by the name the test summary prints, each view, each figure with its target (CMOS
width against sky130_fd_sc_hd's cell of the same function and drive, read from the kit's LEF at run
time; CMOS delay at equal input capacitance and leakage against the kit; STSCL width, PDP against
ln2 VDD V_SW C_L, the buffer's FO4 delay), the study, the next-release rows, the sizing loop as the
brief states it and where test inputs live. Each row has an id, a sentence, a kind and a `measure`
that says how it is measured; rows with `each` become one row per cell (a list, or a selector over
the library, so a new cell of that kind is measured without editing the file).

A row is met only when a measurement says so: this run's cell records and test outcomes
(`build/measured/records.json`, written by `make` and `make test`; `build/measured/tests.json`,
written by `make test`; taken only if made from the sources now in the tree), the committed
machine-readable twin of a report too long for CI (`reports/kit_compare.json`,
`reports/stscl_cells.json`, `reports/stscl_devices.json`, `reports/stscl_mismatch.json`) whose spec hash equals the one computed
now, or the kit's files read now. A row with `measure = "none"` has no builder and is listed as not
built; a stale report, a missing record or outcome is listed with the reason. A row leaves the list
only by measurement: build it, give it a builder if it has none, and the next run measures it; a row
is never edited to pass.

- `make unmet`: one line per unmet row: id, sentence, target, what was measured (or "not built")
  and where. `.ci/run` prints it after the test summary of every run.
- `make release VERSION=x.y.z`: refuses (non-zero, printing the list) while the list holds a row;
  otherwise writes `VERSION`, commits it and tags `vx.y.z`.
- Nothing else is skipped: a pytest skip or xfail counts as a failure, and the tests check that
  every row names a measurement that exists and that every cell and planted fault has its row.

Names the next release will use (rows of the brief, not yet built): second drive `acscl_scl__<function>_2`,
source-follower outputs `acscl_scl__<function>sf_1`, the latch `acscl_scl__latch_1`, latch-merged
gates `acscl_scl__<function>lat_1`.

## Library views (lib/, rewritten by `make views`)

For the cells `reports/cells.json` lists as clean (datasheets for every cell):

- `lib/lef/acscl_tech.lef`: our SITE only; read it after the kit's
  `sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef`, then `lib/lef/acscl.lef`: one macro per cell
  from the layout the GDS is written from (li1 signal pins, met1 rails, nwell/pwell pins, OBS,
  antenna areas). VBN/VBP are `USE POWER`, `SHAPE ABUTMENT`: special nets joined along the row
  (`add_global_connection -net VBN -pin_pattern {^VBN$} -power`), left alone by the signal router.
- `lib/verilog/<cell>.v`: the model of `acscl/cells/models/` with a specify block whose delays are the
  typical Liberty's (`tech.TYPICAL`) at the FO4 point of the style's unit cell; none until that
  Liberty exists.
- `lib/spice/<cell>.spice`, `lib/spice/acscl.spice`: the schematic netlists (the LVS references) for
  block LVS.
- `lib/datasheets/<cell>.md`: function, pins, size, transistors, Liberty tables, STSCL swing and I_SS.

The tests check the LEF against Magic's `lef write` of the same GDS, the committed views against
regenerated ones, and the netlists by LVS against the extracted layouts.

## Liberty (lib/*.lib, rewritten by `make liberty`; acscl/char/liberty.py, nldm.py)

One file per corner: `acscl_cmos__tt_025C_1v80.lib`, `acscl_cmos__ss_100C_1v60.lib`, and for STSCL one per
tail current and corner (`acscl_scl__tt_025C_0v65_10nA.lib`, `..._50nA`, and the ss ones). ngspice on
each cell's Magic-extracted R+C netlist: NLDM delay and transition tables of 5 input slews x 5 output
loads per arc, pin capacitance, CMOS internal energy and leakage by input state; STSCL axes in units of
the cell's own tau = (V_SW / I_SS) C_out (tocmos, whose output is an inverter's, takes its input slews
in the buffer's tau), static power VDD x the supply current, arcs on the positive pin of each pair
(A -> Z, A -> Z_N).

Every input is characterized in every state of the other inputs that lets it through (aoi22's A1:
B1 B2 = 00, 01 or 10; mux2's S: A0 A1 = 01 or 10). The unconditional timing group of each arc holds,
per grid point and output edge, the slowest state's delay with its transition (and, for CMOS, its
energy), so a timer that reads no conditions is never optimistic; a pin's capacitance is the largest
over its states. An arc with more than one state also has a group per state (`when`, and `sdf_cond` in
the form the kit's own libraries write), which OpenSTA takes where `set_case_analysis` holds the other
inputs at that state (shown by a test on aoi22_1 and ao22_1). In aoi22_1's tables at tt 1.8 V (`make
liberty` at 49ce830) the slowest state of an arc is up to 1.55 times the fastest over the grid (B1 -> Y
rise), 1.36 times for A1 -> Y rise, where the first state, which the tables held before, is the fastest.

A pair is timed on its differential voltage p - p_N: its 50 % point is where the
two pins cross, which is where the next pair switches, so delays add along a path whatever the shape
of the two edges (timed on the positive pin alone, a table missed driven arcs by up to 30% as the
driver's load changed the edges). Each input is driven with the edges the library cell that drives
such inputs gives it (the buffer for pairs, tocmos for fromcmos's A; recorded once per cell and
corner, scaled to each slew; tocmos, whose delay follows its input edge's shape, takes a recording
at every load of the buffer's own axis and each edge from the one nearest in slew, on a slew axis
of 5-100 of the buffer's tau). VBN / VBP are pg_pins so a timer leaves them alone; tap, fill,
decap, spacer and bias cells with area and pg_pins. Each file's header states its conventions. A
cell's grid runs as loops of small transients in ngspice processes of `ARCS_PER_RUN` (1) arc each,
one job per arc, and a CMOS cell's leakage states in a run of their own, so their femtoampere
currents do not move with the copies beside them (`shares`; the driven check runs the same shares
one after another). A run's time grows faster than its copies: ao22_1's twelve arcs in one run took
294 s at ss 10 nA in `make liberty` on 8 cores on the code of 23d51b9 before its shares; in shares the
whole library took 354 s there at 49ce830. A corner's file is written whole or not at all: `make
liberty` writes no file for a corner where a cell is not clean or its characterization failed, and
exits non-zero naming each such cell.

The Liberty gates (each a verdict of `acscl/verify/verdicts.py` with its cases in reports/gates.md):

- driven (`liberty.driven`): every arc (every input an output depends on, every sensitizing state)
  of every timed cell at every corner, driven by a library cell at off-grid slews and loads, at four
  cases of the driver's and the cell's loads (`CHECK['driven']`); the slowest state's delay of each
  edge within `LIBERTY.driven_max_error` (10%) of the table, either way; a missing table fails.
- regeneration (`liberty.regen`): the committed files against ones regenerated from this run's
  extractions, within `LIBERTY.regen_rel` and `regen_abs`, for a cell of each function kind at
  every corner (CMOS inv_1, buf_2, nand2_1, nor2_1, and2_1, aoi21_1, conb_1; STSCL buf_1, and2_1,
  ao21_1, mux2_1, fromcmos_1, tocmos_1), and at its corner each cell of a planted fault the
  regeneration must catch and aoi22_1 (tt, for its slowest-state test).
- limits, leakage and senses (`liberty.limits`, `liberty.leakage`, `liberty.sense`; read by
  `acscl/verify/libcheck.py`, which shares no code with the writer): each pin's max_transition and
  max_capacitance equal its tables' last index, each CMOS cell_leakage_power the mean of its states'
  leakage_power (the rule the header states), each timing_sense (and each state group's) the one
  its output's function gives.

The tests also read every file with liberty-parser and OpenSTA, check aoi22_1's tables against
each state's simulation (a copy of the characterizer patched to take the fastest state fails
there), and plant the Liberty faults of a planted-fault draw on copies of the files, each caught by
the check its marker names.

## Sizing (`make size CELL=<name>`, acscl/size/)

A seeded discrete search over a gate's sizes (CMOS: WN, WP, fingers; STSCL: the input pair's W and
L from the kit's minimum, 0.42 x 0.15, up; tail and loads stay the replica-bias cell's, so I_SS and V_SW are
the row's). Each candidate is laid out, passes both DRC decks in the three contexts and LVS, is
extracted and simulated in a batched bench (every vector at every corner, driven by copies of
itself, FO4 copies of itself as the load); failing candidates are listed, never scored. An STSCL
candidate that passes the bench also runs the chain of `make mismatch` (four copies of it in series,
each its own draw, on the mismatched replica bias; 40 samples per corner, the floor 4 n U_T of its own
pair) and is scored only when the chain meets the unit loop's yield verdict at every corner (mean - 3
sigma of the least stage, less its sampling error, above the floor; no sample below it or resolving
the wrong way): a smaller pair's larger offset meets its driver's worst swing there. While no
candidate is scored, the search follows the greatest chain margin. Score
S = (t/t0) (w/w0)^0.5 (a0/a)^0.25 (delay, width in sites, access points of the worst pin, against
the start). The bench times each input in its first sensitizing state (the other inputs at the lowest
binary values that let it through; `size/bench.py`): the score sets candidates of one cell against
each other and the start, so one fixed state is a like-for-like yardstick; the slowest state over all
states is what the Liberty holds, and the kit comparison (`make compare`) times every state. Results are cached under `build/sizing/cache/` by content hash. `SIZE_ARGS='--write'`
puts the choice into `acscl/cells/sizes.json` (read by the builders) only if the cell then passes
`check`. Reports: `reports/sizing/<cell>.md`; `make bench-size` writes `reports/sizing/bench.md`.

The STSCL unit (`make size-unit`, acscl/size/unit.py): one VBN and one VBP serve a row, so the
load (model, W, L, and its finger count `load_fingers`), the tail finger (W, L), V_SW, the
replica-bias cell's amplifier mirror (W, L, and `mirror_fingers` per side), its number of replica
loads in parallel (`replicas`, each on two tail fingers of its own) and the input pair (W, L) are
one choice for the library, stored as the `stscl_unit` entry of `acscl/cells/sizes.json` (every
field required but `mirror`: without it the bias cell keeps `MIRROR`, 0.65 x 0.15; the converter's
mirror is not a knob). The unit's pair is every gate's that has no
pair of its own in the table, the converters' and the replica's pair copy; a candidate with
another pair puts every gate on it (the gates' own pairs, sized by the pair loop against the
committed unit, are set aside, and leave the table when such a unit is written). The search starts
from the committed unit and from the speed front's units: the small pair 0.42 x 0.3 with the
grid's quietest replica, at V_SW 0.30 with loads of two fingers of 0.65 x 0.18 on tails of L 2.0, at
V_SW 0.30 with two fingers of 0.5 x 0.18, and at V_SW 0.32 with one of 0.65 x 0.15. The corners
(acscl/corners.py) read V_SW from the unit; the rule table (acscl/tech.py) imports nothing of the
library. A seeded search over their grids rebuilds the bias
cell and a representative set (buf_1, and2_1, ao22_1, maj3_1, tocmos_1) with each candidate, runs
them through the cell flow (both DRC decks in three contexts, LVS, extraction, simulation at every
corner with the candidate's bias cell; every STSCL cell is laid out once per candidate first, as
each cell's DRC array places them all, and a layout drawn before from the same spec, the library's
in build/ or an earlier candidate's, is copied), the sizing bench (FO4 delay, swing) and the Monte Carlo
bench of `make mismatch` at a smaller sample count, each gate alone and in its chain of four
(mean - 3 sigma of the swing, of a chain its least stage, against 4 n U_T, its sampling error stated
in the report, and the count of samples below 4 n U_T or, in a chain, resolving the wrong way). Candidates missing
a check or the 3-sigma floor, or with any sample below 4 n U_T at any gate and corner, are listed
with the reason (where and how many), never scored; the rest are scored as the pair loop scores and shown as a
Pareto front (delay, width, 3-sigma margin) with PDP. `SIZE_ARGS=--write` keeps the choice only if
every STSCL cell is then clean and the full mismatch report meets the figure at every gate and
corner. What the islands hold bounds the load grid: a gate's islands, turned up the row, hold any
W but L at most 0.24 um (at 0.245 the island comes within difftap.9 of the NMOS row, and the gate is
drawn in one row, wider; above 0.21 its ntap comes within licon.14 of the channel's lower
poly-contact row, and a placement with a tail gate's VBN pad under it is passed over); the bias cell's and fromcmos_1's islands across the row hold W 0.66 at most
(the VBP contact licon.9 above the pdiff). A wider load is drawn as `load_fingers` fingers of
W in one island (a turned island: one pdiff stripe per finger under one gate; across the row:
drain, gate, source, gate, drain), and the replica loads of the bias cell join its load's island as
further fingers; two fingers of 0.65 x 0.18 and of 0.5 x 0.18 went through the cell flow clean
(the grid's comments in acscl/size/unit.py name what was run). hvt loads get an hvtp implant around
their diffusion (hvtp.4).

The unit now (reports/sizing/unit.md; a clean clone of 763eb3c: `make size-unit SIZE_ARGS='--budget 24'`
stopped after its first 4 candidates, `--budget 12` (30.0 min on 6 workers) evaluated the other 8,
and `--budget 12 --write` took all 12 from the cache and wrote): unchanged, pfet_01v8 loads 0.65 x
0.15 um, tail fingers 1.29 x 1.0 um, V_SW = 0.35 V, the bias mirror 0.65 x 0.15 um. The search
ended with the chosen unit's whole neighbourhood visited. At V_SW 0.30 V the best 3-sigma margin
was 0.73 of the floor (loads 0.65 x 0.15; 0.55 with 0.5 x 0.2 and tails 0.65 x 2.0), with samples
below the floor; 0.5 x 0.24 with tails 0.65 x 2.0 left buf_1 DRC dirty (Magic licon.14, since
fixed in the generator, e21c08c); the hvt loads failed buf_1's settled swing at ss 100 C 10 nA
(V_SW 0.35) and the bias cell's DC test (V_SW 0.25); a mirror of 0.65 x 0.2 missed the floor (0.91)
where 0.65 x 0.15 met it (1.12). Loads 0.65 x 0.18 raised the margin to 1.22 at 464 ns against 451,
tails 1.0 x 1.0 to 1.18 at 453 ns: both met, both scored worse. The pair loop, rerun on this unit
for every STSCL gate (`make size CELL=stscl SIZE_ARGS=--write`, the same clone), kept every pair but
mux2_1's: 0.8 x 0.65 -> 0.65 x 0.8, 18 -> 17 sites, 481 -> 476 ns. maj3_1's (1.0 x 0.5) is at the
top of the pair_w grid, whose next point (1.3) is wider than a row's finger (1.29): a wider maj3
pair would need two fingers, which the loop's knobs do not have.

A finger is at most as wide as its row holds: its gate's poly.8 endcap must stay poly.2 / 2 from the
cell edge, where the mirrored row's endcap faces it (`TEMPLATE.nfet_w_max` 1.29 um, `pfet_w_max`
1.245 um for CMOS). The generator refuses wider fingers (a lone cell is clean, the array fails
poly.2), and the grids leave such points out: STSCL pair W 1.3 and 1.6, CMOS WP 1.26. A wider pair
would need two fingers; drawn so in a trial, buf_1 routed but and2_1 and ao22_1 did not, so the
pair keeps one finger. Every routing search is bounded by counts, never by time: the channel search
tries `CHANNEL_TRIES` (4000) net choices per placement and takes at most `MAX_ASSIGNMENTS` (40)
complete assignments of one placement; CMOS candidates that do not route within the first 150
placements (`MAX_PLACEMENTS`; every library cell routes within 110) fail at layout: so far every
two-finger candidate of aoi21/oai21/aoi22/oai22. A timeout only guards against a hung tool; one that
fires is reported as "tool hung: <tool> <folder>", never as a check result.

## Cells

CMOS (`acscl/cells/cmos.py` builds series-parallel gates from a pull-down expression; drives are
fingers; `staged` puts an output inverter after one of them, and gives both stages of a row one
width, the geometric mean of the two, where two widths would cost the row a site: buf_1 is 0.52 /
0.80 um in both stages and 3 sites wide): inv_1/2/4/8, buf_1/2, and2_1, or2_1,
nand2_1/2/4, nor2_1/2/4, nand3_1, nor3_1, aoi21_1, oai21_1, aoi22_1, oai22_1, conb_1, tap_1, fill_1/2/4
(and3/or3 and buf_4 in two stages found no channel routing). STSCL (`acscl/cells/stscl.py`, series-gated networks on one tail from an
expression): buf_1, and2_1, or2_1, and3_1, or3_1, ao21_1, oa21_1, ao22_1, oa22_1 (each with both polarities on Z / Z_N;
or2 and oa21 are their own networks, not remapped and2/ao21); mux2_1 (Z = S ? A1 : A0) and maj3_1
(majority) from the reduced ordered decision diagram of their function (`stscl.shared`: one pair per
diagram node, branches that reach the same sub-function join on one node, so maj3 takes four pairs on
three levels); an XOR is a mux2 with A1 = A0 swapped, which is how the block's adder makes its sums
(xor2 as a cell of its own, B on two pairs, found no channel routing), the converters fromcmos_1 (CMOS A
to differential Z/Z_N: an inverter makes A's complement and both steer a pair) and tocmos_1
(differential A/A_N to full-swing X: the pair into a PMOS mirror, an inverter out), the
replica-bias cell bias_1, tap_1, fill_1, decap_4 (NMOS gate capacitance on VBN and VBP) and
spacer_1 (parts STSCL and CMOS row regions).

The replica bias (acscl_scl__bias_1): a reference current I_REF = I_SS flows into VBN, where a
copy of the pair (gate at VPWR) over a copy of the tail makes VBN the gate voltage at which a
tail carries I_REF with the drain voltage it has under a pair (VDS-matched). A replica load
carrying a tail copy's current and a five-transistor amplifier set VBP so the replica's output
sits at the pin VREF = VDD - V_SW. The amplifier's offset moves every gate's swing one for one, so
its input devices are 1.29 x 2.0 um (at 1.0 x 2.0 the channel found no routing); its mirror keeps
0.65 x 0.15 (a longer one leaves it no headroom at 0.65 V, and a second device per side finds no
channel routing). Every STSCL simulation (cell checks, reports) runs with this
cell, extracted, in the loop and a decap cell on VBN/VBP; its own DC test asks a buffer biased by
it for I_SS within 5% and V_SW within 10% (measured by `make` at 2587506: within 0.8% and 2.8%).

## Mismatch (`make mismatch`, acscl/char/mismatch.py)

Monte Carlo of every STSCL logic cell and both converters at every STSCL corner with the kit's
mismatch sections (`tt_mm`, `ss_mm`: each device instance draws its own threshold shift), on the
extracted R+C netlists, 200 samples per cell, corner and mode. Each ngspice run holds 10 samples
(ngspice's time for a run grows faster than its samples) and has its own `.option seed`, derived from the base seed and
the run's cell, corner, mode and index, so a rerun draws the same and no two runs draw alike.
The modes: the cell with the replica-bias cell in the loop, mismatched too (the specification's
figure: DC sweep, and the FO4 delay in a transient); the cell alone with VBN/VBP at their nominal
values; one device group at a time (loads, tail, pair: the others given `mult` = 1e12, which the
kit's models use only to scale mismatch); and the bias cell alone, whose spread every cell of a row
shares. The bias cell's outputs reach only gates, so it draws no DC current from the cells: its
200 copies are solved in operating-point runs of their own and sample k of every cell takes the
VBN/VBP of copy k. A chain mode puts four copies of each gate in series, each instance its own
draw, on the sample's mismatched bias copy: stage k + 1's first pair takes stage k's output, so a
driver's worst swing meets its receiver's offset (a two-point DC sweep of stage 1's input). A
sample fails when a stage's output, times the sign the gate's function gives it, is below
4 n U_T in either state. `make mismatch` builds and checks the STSCL cells first when the build folder
has no extraction of them.

The specification's figure (`fig.mismatch.stscl` in brief.toml): mean - 3 sigma of the swing, in
each output state, at or above 4 n U_T at every corner, 200 samples or more. The chain's
(`fig.mismatch.chain`, a row per gate and corner): mean - 3 sigma of a sample's least stage value at
or above 4 n U_T, and no sample failing (`verdicts.mismatch_chain`). CI reruns a short form
(buf_1 and ao22_1 at tt 10 nA, 50 samples, seeds of its own; buf_1's chain too) and holds its means and sigmas to the
committed report within 3 standard errors (`tests/test_14_mismatch.py`), and checks that identical
devices in one run draw differently, that a seed draws the same twice, and that the spread of V_GS
of 200 devices equals the threshold sigma the kit's model cards give (within 15%).

## The flow per cell

spec (`acscl/cells/`) -> switch-level check against the Verilog model -> Hdl21 schematic ->
stick diagram (networkx Euler trails order the diffusion) -> layout (gdstk) -> Magic DRC
`drc(full)` and the kit's KLayout deck (feol, beol, offgrid) on the lone cell, the cell between two
taps and an array (rows R0/MX/R0, cells N and FN, a seeded mixed row, taps at the latch-up
pitch) ->
Magic extraction (LVS and R+C) -> netgen LVS against the Hdl21 netlist ("match uniquely", no
property errors; the kit's setup with MOS fingers compared one by one, `acscl/verify/netgen_setup.tcl`,
so one finger off by more than the kit's W/L tolerance fails even where the parallel sum would
not), with our own checks beside it: the `.subckt` lines of the extraction and of the schematic list
the ports in the spec's order (inputs, outputs, power: the order of the LEF, Liberty, Verilog and
SPICE views), and a layout netlist with no devices fails against a schematic with any (tap and
fill: equal pins and no device on either side) -> ngspice on the R+C netlist at every corner, checked against the Verilog model
(Icarus evaluates it).

The tap pitch (`acscl/layout/taps.py`) comes from LU.2 and LU.3 as Magic checks them: each tap
licon reaches 15.0 um from its centre as a box (LU.2 within the pwell, LU.3 within its nwell), and
with taps in the same columns of every row the diffusion farthest from a licon lies midway between
two columns, so the pitch is the most whole sites within twice the reach: 65 sites (29.9 um; 66
would be 30.36 um). A mirrored neighbour's taps share the wells and Magic counts them, but in the
same columns they add no reach along the row. `tests/test_19_taps.py` runs Magic on three mirrored
rows of a diffusion strip: clean at 65 sites, LU.2 and LU.3 midway in every row at 66. The block
(`flow/block.json`, 142 sites a row) has tap columns 2, 67, 132 and 139 (the last as far from the
right end as the first from the left); the VGND, VBN, VBP and VPWR straps take one each and the
replica-bias cell sits between VBN's and VBP's.

Run for the whole library (`make`, the landing check: `flow.check_all`), every layout comes first
(each DRC context needs its neighbours'); then DRC, with the three contexts of many cells laid side
by side on one sheet per worker, 20 um apart (beyond the reach of every rule of both decks), so each
deck starts once per sheet: Magic checks each context as a top cell of its own and each KLayout item
goes back to the context whose cell holds it (`acscl/verify/drc.py`); then each cell's other
stages. ngspice is given only the section of the kit's model library its corner needs (the kit's
own lines and files): asked for one section of the kit's whole library it reads all 21 sections'
files, 5-7 s a run against 0.3 s, for the same waveforms. On 2 cores the cell flow takes 4.6 s a
cell, against 23.0 s at e541a90, when most of it was tools starting (reports/time.md); every
record of the 43 cells is the same.

## Template (acscl/tech.py, the one rule table)

- VGND rail at y = 0, VPWR at 4.08: met1 0.48 wide on the cell edges, li1 0.17 under them.
- NMOS below, PMOS (pfet_01v8_hvt) in an nwell band from y = 1.865; nsdm below y = 2.04, psdm and
  hvtp above; bands stop at the cell edge, nwell overhangs it by 0.19.
- Two poly-contact rows (y = 1.80 and 2.28) in a middle channel; signal pins on li1 covering at
  least two site/track crossings where an mcon and a met1 landing fit (counted by code; the landing
  clears every met1 shape of the cell by m1.2, the pin's own in-cell met1 too, which the LEF gives
  as an obstruction: OpenROAD's pin access rejects a landing on it). Where the
  channel has no room, a CMOS cell's N-P join runs out of it over bare diffusion, an input's poly
  contact sits on track 1 under the NMOS diffusion (an npc band there), and an internal series
  node between two gates carries no contact; these come after the channel's own choices, so a
  cell that routes in the channel keeps its layout.
- Width floor (acscl/layout/floor.py, from the rule table alone): per diffusion row a contacted
  poly pitch per gate, two row ends per run of diffusion (Euler trails of the row), a width step
  where widths must meet; the wider row in whole sites and a site column per signal pin. An STSCL
  cell (logic, converters, bias): its NMOS devices over the two rows whose band fits them, the
  least over every split: the lower row across the cell, the upper row among its nwell islands
  (one per PMOS, its W and difftap.8 each side, at least nwell.1, nwell.2a / 2 at each edge),
  beside them (nwell.2a between islands) or between two groups of them, a row end facing an
  island at difftap.9 from its nwell; with the upper row empty, the islands side by side with
  nwell.2a between them. It is a column of reports/cells.md, and a cell more than
  `FLOOR_SLACK_SITES` (1) over it is a row of the unmet list (`fig.width.floor`,
  `fig.width.floor.stscl`).
- STSCL: tail bias VBN on met1 at y = 0.50 and load bias VBP at y = 3.58 (0.19 wide), in every
  STSCL cell, joined by abutment. Each PMOS load has its drain tied to its own nwell island, kept
  0.635 um from the cell edges so islands of neighbours stay nwell.2a apart; other PMOS
  (converters, bias amplifier) sit in islands of their own on VPWR, over the NMOS terminals of
  the nets they join. A gate with two loads is first drawn on the row's height: each load's
  island turned up the row (ntap, drain, gate, source upward, W plus difftap.8 each side wide,
  its poly contact licon.9 outside the pdiff with li1 up to the VBP track) at a cell edge (a
  placement whose own poly contacts, the tail gates' VBN pads, stand within licon.14 of an
  island's ntap or licon.9 of its pdiff is passed over before routing, and the channel keeps its
  poly and poly contacts as far from them), the
  tails and the rest of the pairs in the NMOS row, and the pair devices nearest the outputs in a
  second NMOS row between the islands, over the channel. The splits of the pair devices tried
  (`_upper_sets`): the 8 of least rough width, and beside them the 2 that leave the channel the
  fewest nets (a net with terminals in the lower row and in the upper row or at an output's
  island), narrowest first, among those at most 3 sites wider than the narrowest split (ao22_1,
  oa22_1 and mux2_1 route only with the four devices of the pairs nearest the outputs up, two
  channel nets, the 29th split of ao22_1 by width). The lower row is also mirrored; narrowest
  first, at one width the least crowded channel first, at most 40 placements a width and 160 in
  all. At each width the placements are tried with the channel's own choices and then, where
  the upper row leaves room above it (its diffusion up to 0.865 um: a poly contact licon.14 over
  it keeps its li1 li.3 under the VPWR rail's), again with each lone gate of the upper row taking
  its poly contact above the row (one npc band over them; at most 10 such tries a width and 100
  in all), its pin grown down over the gate to the row's tracks, and pins short of access points
  also grown round a corner (at most 8 such elbows a pin); the second try at a width runs only
  when the first found nothing there, so a cell that routes without it keeps its layout. A gate
  none of these routes gets a last kind of try, the same placements (those with an upper row,
  narrowest first, at most 20 a width and 80 in all) with met1 over the rows (`Channel.bridge`):
  a net of one row's contacts joined on a track over its row, a net joining the rows by a
  landing on a track over each row and a wire up one of its columns, an input whose gates stand
  apart by a pad each in the channel row next to its gate, li1 from the pad over its own gate to
  a landing on a track over the row (not the tracks next to the channel, whose access points it
  would block) and met1 between them; such nets are routed first. A gate none of these routes is
  drawn in one row as above. At 5ed370d (`make`) buf_1 (11 sites), and2_1
  and or2_1 (13), ao21_1 and oa21_1 (16), and3_1 and or3_1 (17), mux2_1 (18), ao22_1 and oa22_1
  (18, their upper row's poly contacts above it) are drawn this way; at 10f3e04 (`make`) maj3_1 (its 1.0 um pair
  devices leave no room above the upper row; none of its first 160 placements routes in the
  channel, where n1/n2/Z_N and the inputs B and B_N, whose gates sit in both rows, find no room) routes with met1
  over the rows at 19 sites (was 25 in one row; none of the 396 such tries at 18 sites routes: the
  search runs out on B and B_N). and3_1 and or3_1
  at 15 and 16 sites, like ao22_1's three-device upper rows at 17, fail on the nets joining the
  two rows (the channel's two li1 rows cannot carry them past each other), not on the pins. A cell
  whose PMOS are all other than loads (tocmos_1) is first drawn in one NMOS row with every island
  turned up the row, upside down against a load's (ntap and its VPWR side
  at the top, the gate, the other side at the bottom over the channel; the gate's poly contact
  beside the pdiff, licon.2 above the channel's upper contact row, on the side of its net's NMOS
  terminals or else the other; the channel keeps its poly off their diffusion, and the npc band
  leaves out their contacts by licon.4), at the narrowest width and up to two sites wider.
  tocmos_1 (17 sites at 7bfa423, `make`) is drawn so; fromcmos_1 and the bias cell, with loads
  beside other PMOS, found no routing so (1224 and 2592 attempts) and are drawn with their islands
  across the row. Magic's extraction includes each island's area capacitance to substrate
  (a lone 2 x 2 um island: 0.51 fF), so it is part of every output's C_L. `make stscl-report`
  also splits each gate's C_L at FO4 (acscl/char/stscl_cap.py, a table of its own in
  reports/stscl_cells.md): C(Z) from 1 V of AC on a source that holds Z at its DC level, at 1 kHz
  (and 10 kHz), pin high, at the
  crossing and low, Simpson-averaged over the swing, VBN/VBP ideal at the bias cell's DC outputs;
  each part measured on a copy of the circuit without it (fanout loads removed; the load's
  VPWR-side junction to its island, the own NMOS drains on Z, the C elements on Z zeroed in an
  edited copy of the extracted subckt), the rest with all four out; parts + rest must give the
  total within 1% in every state (`verdicts.stscl_cap_split`). The older C_L column (C elements on
  Z plus the loads' input charge / V_SW) misses the junctions and the devices' own capacitances.
  Every load and driver of the report's benches is the library buffer's extracted R+C netlist (its
  input wiring with it); a routed column repeats the driven FO4 bench with the routed block's mean
  routing capacitance per STSCL net (`make block` writes it to reports/block_route_c.json, from a
  hierarchical netlist of the block's own extraction) on each driven net, so `make block` runs
  before `make stscl-report` when the block changes. The extracted-load bench is checked against a
  schematic-load one on buf_1 at tt 10 nA: the delay the loads' input wiring adds must be
  4 C_wire V_SW / I_SS within 30% (`verdicts.stscl_load_wiring`).
- Corners: CMOS tt_025C_1v80, ss_100C_1v60; STSCL 0.65 V (four-level stacks keep their swing at
  50 nA, ss 100 C; 0.60 V does not), 10 nA and 50 nA tail current, swing V_SW of the STSCL unit
  (`stscl_unit` in `acscl/cells/sizes.json`, chosen by `make size-unit`: reports/sizing/unit.md),
  tt 25 C and ss 100 C.

## The landing check (`make test`, run by `.ci/run`)

Every cell rebuilt from source through DRC (Magic and the kit's KLayout deck, alone, between taps
and in arrays), LVS against the Hdl21 schematic and simulation of the extracted netlist at every
corner; the views (LEF against Magic's `lef write`, committed equal regenerated), the Liberty
(liberty-parser, OpenSTA, committed equal regenerated, every arc of every cell driven against its
table, pin limits, leakage rule and senses),
the sizing loop (a short run), the routed block (route DRC, antenna, Magic and KLayout DRC of the
merged GDS, LVS, extracted simulation, OpenSTA), the kit XOR and the short form of the mismatch
report (buf_1 and ao22_1 against reports/stscl_mismatch). Each pass/fail verdict of the cell
flow and of the STSCL report is a pure function of the measured numbers in
`acscl/verify/verdicts.py`, its limit a named value of `acscl/tech.py`; a missing or garbled input
is an error naming cell, stage and input, never a pass. `tests/test_16_verdicts.py` tries each on
planted numbers (just inside, just past on each side and term, one item failing while the rest
pass, garbled input, worst values in both orders), `tests/test_15_lvs.py` damages netlist copies
that LVS alone must catch, and `tests/test_17_drc_cases.py` draws spacing, width and enclosure one
grid step past their rules through both decks (the kit's KLayout deck has no licon.5a: that case
is Magic's alone). Such cases carry a `gate` marker; the summary of a full run writes
reports/gates.md (every gate, its limit, where it lives, its cases and their outcomes) and fails
when a gate lacks a required case. Planted faults carry a `fault`
marker; the summary lists each with the check that caught it, the cells checked, the block's
sign-off, time per stage and file, and ends with `N passed, N failed`; `.ci/run` then prints the unmet
list of brief.toml from the measurements this run wrote. Pools are sized by `os.sched_getaffinity`; nothing is cached across
runs (a clean clone builds everything into a temporary folder).

Test inputs we write live in `tests/cases/<topic>/` (string.Template files where the run supplies
values); real tool outputs live in `tests/fixtures/<tool>/`, captured by `tests/capture_fixtures.py`
with the machine's paths replaced by placeholders. `tests/test_00_parsers.py` feeds each fixture
to the one parser of its tool (Magic DRC and extraction, KLayout's report, netgen, ngspice's output
and raw file, OpenROAD's pin access, OpenSTA) without building the library, and checks that every
file under both folders is tracked (`.gitignore` hides `*.log`, `*.raw` and the like elsewhere) and
that no fixture holds a machine path.
