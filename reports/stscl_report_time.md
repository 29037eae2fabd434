# STSCL report stage

`make stscl-report` (acscl/char/stscl_report.py): 11 gates x 4 STSCL corners = 44 jobs, each
one gate at one corner. All runs below: 2 cores (`taskset -c 4,5`, so 2 workers), the same
build/ of the library, the SKY130 models, ngspice-45, one run at a time on those cores. Seconds
per job: the sum of the tool calls in build/cells/<cell>/stscl_report/<corner>/log, mean over
the 44 jobs. The one-thread rows ran the same code with a copy of the kit whose spinit has
`set num_threads=1` appended, which is what the one ngspice runner (verify/sim.py `ngspice`) now writes.

| | before | after |
|---|---|---|
| what runs once per job | Magic extraction of the bias cell; 3 ngspice (transient, DC gain sweep, slope-factor fit) | 2 ngspice (transient, DC gain sweep) |
| what runs once per run | - | 1 Magic extraction of the bias cell (0.8 s); 4 slope-factor fits, one per corner (8.5 to 8.8 s each, one thread) |
| ngspice processes per job | 3 | 2 |
| wall clock on 2 cores, ngspice as started today (its default, 2 OpenMP threads) | 2586 s (43 min 6 s) | 2698 s (44 min 58 s) |
| seconds per job, same | 117.0 | 121.1 |
| wall clock on 2 cores, one thread per ngspice (`set num_threads=1`, as every run now is) | 785 s (13 min 5 s) | 659 s (11 min 0 s) |
| seconds per job, same | 35.2 | 28.8 |

## Where a job's time goes

Before, two threads (mean s per job): Magic 0.6, transient deck 26.8, gain deck 78.5, fit deck
11.2. After, two threads: transient 32.9, gain 88.2. Before, one thread: Magic 0.7, transient
16.1, gain 10.8, fit 7.5. After, one thread: transient 17.1, gain 11.7.
Loading the kit models and the netlist is about 9 to 10 s per ngspice process (elapsed minus
analysis time of the transient deck; 8.8 s "netlist loading" reported for the gain deck run
alone), so with one thread a job is now about 2 x 9.5 s of loading and 10 s of analysis
(before: 3 loads).

With two threads, 2 processes x 2 threads on 2 cores contend for the cores: the gain deck alone
on the 2 cores takes 8.3 s, in the pool 78 to 88 s. Its sweep is 81 points, each of which
falls back to dynamic gmin stepping (16.8k Newton iterations in all; itl2 raised to 1000 does
not avoid it), and every iteration pays for the contention. So removing one load and the
extraction per job did not shorten the two-thread run: it went from 2586 s to 2698 s (4% slower;
one run each, not repeated to measure the spread), the gain deck's mean from 78.5 to 88.2 s, the
contention in the sweeps growing by more than the load saved. With one thread per process the
change is 785 s to 659 s (35.2 to 28.8 s per job).

## Batching measured

One gate at one corner (acscl_scl__buf_1, tt_025C_0v65_10nA), one process alone on the 2 cores,
one thread:

| decks | wall s |
|---|---|
| two decks, two processes (kept) | 13.2 + 11.2 = 24.4 |
| one deck, one circuit: the gain bench in a subcircuit with a bias of its own, one .control running the transient then the DC sweep | 67.9 |
| one process, two circuits (the gain netlist read with `source` from the transient deck's .control; two threads) | 36.9 (22.7 s netlist loading) |

The one-circuit deck gives the same numbers (power within 2e-7 relative, the rest equal), but the DC sweep then solves the transient bench
(9 gates, 28 loads, R+C) at every gmin step of every point; a second circuit in one process
loads the model library again. The slope-factor fit is the library buffer's pair, the same for
every gate, so it runs once per corner instead of 44 times; the bias cell's extraction does not
depend on the corner, so it runs once per run and each job copies the files into its own folder.

## Numbers unchanged

Every entry of each new run (after, two threads; after, one thread) against the committed
reports/stscl_cells.json (44 entries in both), largest relative difference per field:

| field | largest relative difference | at |
|---|---|---|
| swing | 0 | |
| floor | 7.4e-16 | acscl_scl__buf_1@tt_025C_0v65_10nA |
| delay | 3.0e-7 | acscl_scl__or2_1@ss_100C_0v65_10nA |
| tau | 0 | |
| c_out | 2.3e-16 | acscl_scl__maj3_1@tt_025C_0v65_10nA |
| c_load | 0 | |
| power | 1.0e-7 | acscl_scl__oa21_1@tt_025C_0v65_10nA |
| gain | 0 | |
| chain_swing | 4.2e-7 | acscl_scl__oa22_1@tt_025C_0v65_10nA |
| swing_ok, chain_ok, gain_ok, ok | the same in every entry | |

The before run on this machine shows exactly these differences against the committed file, and
the new runs' entries equal the before run's: they come from the run that made the committed
file, not from this change. The thread count does not move them either: the four runs (before and
after, two threads and one) give the same 44 entries to the last digit.
