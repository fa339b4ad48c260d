# nudge-lib

A Python Liberty toolkit with an ngspice characteriser and a hot-carrier ageing step for ASAP7
R-flavour cells. It reads and writes Liberty, characterises cells against the kit's extracted
netlist, and writes aged libraries at ΔR3/R3 = 5, 10 and 20% after the triode/pentode delay model
of the hot-carrier delay paper (VLSI Circuit Reliability under AC Hot-carrier Stress, section
"Model for Circuit Degradation"). The ageing is an emulation: a series resistor of (ΔR3/R3)·R3 on
each output-driving NMOS, proved against direct ngspice runs on that emulation netlist.

## Set-up on a fresh machine

    make          # creates .venv, runs the main job: the written library at tt, fresh and aged, into build/
    make test     # the tests

`make` builds the whole written library into build/ and never writes libs/. Each setup, hold and
min_pulse_width search starts with a bracket of ± 1 ps around the committed library's value
(libs/tt/fresh/nudge_tt.lib) and is confirmed by simulation, as in CI. The seed places only that
first bracket: every table starts on the template's grid (delay tables with their low load
point) and its between-point probes decide the splits again, so a build never inherits a grid
from an earlier one. A seed library whose operating conditions are not the corner's is refused.
build/ then holds the fresh Liberty (build/lib/fresh/tt/), the emulation netlists
(build/emul/LEVEL/), the aged Liberty (build/lib/aged/LEVEL/tt/), the merged libraries
(build/lib/all/), the study records (build/char/, build/age/), the ageing report
(build/reports/) and the run store (build/runs/). It ends with a table of what was written and
what was left out. The time of `make` from an empty store on this machine has not been measured
yet (signoff/pending, nudge:main_job:make_time); the seeded build behind the committed library
took 5936 s on six cores with a store that held its delay runs (What is built).

`make all` searches every constraint from scratch. `make libs` copies the merged libraries of
the last finished build of the whole library, seeded or not, into libs/tt/, and refuses a failed
one; each merged library's comment says how its searches started. `make ci-libs` copies the CI
sample's libraries of the last `nudge ci` (`make ci-build`), which CI's seeded rebuild must
reproduce to within 1% ([[rebuilt]]).
`make signoff-all` judges the committed libraries with signoff, maps and times the fixed design
on each, and writes reports/signoff-tt.md.

The command is `.venv/bin/nudge` (or `make` targets, which call it); it is not put on PATH.
Every build prints a progress line at least every ten finished ngspice runs: the group, runs done
of its total, results read from the store, the time since the start and an estimate of the time
left in the group from the mean run time so far. Ctrl-C (SIGINT) or SIGTERM stops a build: the
queued runs are dropped, the running ngspice processes are killed (each runs in a session of its
own, so the terminal's Ctrl-C reaches only nudge), nothing of an unfinished run is stored or
recorded, and nudge exits with status 130 (143 for SIGTERM), saying how many results the store
holds. The same command run again resumes: every result in build/runs/ is read, not run.

## CI

`.ci/run` installs what it needs, runs `make test`, then `make ci-build` (the CI sample, fresh and
aged, the ageing study and `nudge map`), `make paths` (the path playback and its gates), then
`signoff run` on signoff/ci.toml and on signoff/ci_aged.toml at each of the five levels. A signoff
run whose only failing items stand on signoff/pending ends SIGNOFF OPEN, which CI accepts: the
capacitance items of the flip-flops' CLK and INVx1 A do (rows starting 'tool:'). It prints the cores it may use (the ngspice pool
is sized to them, not to the machine), the wall time of each step, the number of ngspice runs
(at most 1,000) and signoff/pending.

CI seeds every setup, hold and min_pulse_width search at the value of the committed library
(libs/tt/fresh/nudge_ci_tt.lib). It was built seeded at the whole library's values (`nudge ci
--seed-library libs/tt/fresh/nudge_tt.lib` at 4ff67cd, every run read from the store of the
whole library's build) and then once more at its own (`nudge ci --seed-library
libs/tt/fresh/nudge_ci_tt.lib` at c3e0b96, 102 runs), which moved one DFFHQNx1 min_pulse_width
value by 0.11 ps (86.346 to 86.457 ps at a 320 ps clock slew); it holds the same tables as the
whole library's three cells but that value. The first run of a
search tests the value, the value less 0.25 ps and both ends of a ± 1 ps bracket, so a value
that still holds is confirmed by simulation in that run; a bracket that does not hold is widened
and counted in the report. A seeded search thus keeps any value that passes while 0.25 ps less
fails, and a search from scratch may end anywhere in that step: DFFHQNx1 searched from scratch
at d881586 differs from the whole library's in 10 of its 186 constraint values, by at most
0.21 ps. Every table
starts on the template's grid, and the between-point probes decide each split again; a split
point that the committed table holds is seeded at its value. Every value in the CI libraries
comes from an ngspice run of that CI run. The cells of the
sample build side by side on one pool, and the ageing study starts the point runs of each cell as
one batch.

Measured with `taskset -c 0,1 bash .ci/run` on a clean clone of commit e4717ac with an empty
HOME (two cores, while a library build ran on the other six): 1801 s wall time in all (install
42 s, tests 260 s, build 1112 s, path playback 82 s, signoff of signoff/ci.toml with its six
faults 210 s, each aged level 16 to 23 s) and 704 ngspice runs started by the project. Every
signoff run ended SIGNOFF OPEN on the capacitance rows only. CI has 60 minutes, and the budget of
the plan is 45 minutes on two cores.

## Tools it needs

- Python 3.11 with NumPy, pytest, Hypothesis and Matplotlib (from PyPI, into .venv by `make`).
- ngspice 45 with the OSDI BSIM-CMG model (`$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi`) and the
  kit's model cards `$PDK_ROOT/asap7/models/ngspice/7nm_{TT,FF,SS}.pm`.
- The kit's extracted netlist `$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp` and its Liberty under
  `$FLOW_HOME/platforms/asap7/lib/NLDM` (the project header and cell interfaces are read from it).
- OpenSTA (`sta`), Yosys, OpenROAD.
- `signoff`, the project's sign-off command. Its last line is the verdict: only `SIGNOFF PASS` is
  signed off. `SIGNOFF OPEN` means every failing item stands on signoff/pending.

Each wrapper checks that its tool is on PATH and stops with a named error if not. Yosys,
yosys-abc and OpenSTA run from one module (src/nudge_lib/tools.py) with an environment built
there (TERM=xterm and a short TMPDIR, because the abc exchange of Yosys 0.69 stalls when TERM is
unset or dumb and TMPDIR is long) and a time-out (300 s a run in `nudge map`, 900 s for a Liberty
read in the round trip); a time-out is an error naming the tool and its log.

## Commands

    nudge char --cell DFFHQNx1_ASAP7_75t_R --corner tt     fresh Liberty of one cell at one corner
    nudge study ageing --cell DFFHQNx1_ASAP7_75t_R         R3/R5, emulation netlists, derate choice,
                                                          held-out and direction checks, aged Liberty
    nudge study ageing --cell ... --direction              the direction check (D3) alone
    nudge lib [--corner tt] [--seed-library LIB]          the written library, merged per level, nudge map
    nudge ci [--seed-library LIB]                         the CI sample, merged libraries, nudge map;
                                                          LIB seeds the constraint searches
    nudge merge                                           merge the CI sample's per-cell Liberty
    nudge map LIB [LIB ...] [--merged]                    map the fixed design, time it in OpenSTA
    nudge paths --fresh LIB --aged 20=LIB --emul 20=DIR --report FILE
                                                          path playback of the gated designs and its gates
    nudge study capacitance --library LIB --records DIR   the choice of the written input capacitance
    nudge subset IN -o OUT --cells A,B                    the edit operations (architecture section 5);
    nudge merge -o OUT --name NAME IN [IN ...]            each writes nothing on an error, and an
    nudge rename-corner IN -o OUT --name NAME             OUT that is one of its inputs (by any path
    nudge scale IN -o OUT --class delay_fall --factor 1.1 or link) is an error
    make roundtrip-all                                    round trip of every kit NLDM file, with
                                                          OpenSTA's second opinion: reports/roundtrip.md

## What is built

The written library at tt (`make`, `nudge lib`) is DFFHQNx1, DFFHQNx3, SDFHx1, DHLx2, DLLx1,
INVx1 and NAND2xp5 (`_ASAP7_75t_R`), each characterised as a unit and merged into one library per level
(`nudge merge`, the header rule of architecture section 5). The CI sample (`nudge ci`) is
DFFHQNx1, INVx1 and NAND2xp5.

The committed library (libs/tt/*/nudge_tt*.lib) comes from `nudge lib --corner tt --jobs 6
--seed-library libs/tt/fresh/nudge_tt.lib` (`make`, then `make libs`), seeded at the library
before it. The build started from an empty store at fca6be1 and was stopped and resumed three
times, for the clock-edge decks' largest step, the row decks of the combinational arcs and the
operating-point rule of the runner; its files were written at 10b0bf5 by a run that started 7
ngspice runs and read 5369 results from the store. The longest of the runs took 5441 s and
started 2062 ngspice runs; the store holds the results of 5661 runs in all, abandoned deck texts
included. The first load of 0.18 fF and the bench load it sets moved values against the library
before it (interpolated at the new points, below 0.36 fF by extrapolation): rise_constraint 46 of
1082 and fall_constraint 67 of 1066 by more than 0.25 ps, and 68 to 95 of the 550 values of each
delay and slew table kind by more than 0.25 ps. DLLx1 is left out: its setup and hold decks at a
320 ps clock slew stop on "Timestep too small" (signoff/pending). `make signoff-all` at commit
75fd81c judged the fresh library and the levels 5, 10 and 20%: SIGNOFF OPEN each, with only the
capacitance items of the four clock pins and INVx1 A failing (rows starting 'tool:'), and put the
constraints at 17.24% from the kit's tables at the median and delays and slews at 4.04%
(reports/signoff-tt.md). The ageing report of that build is reports/ageing-library-tt.md, and
`make paths-all` played the gated paths back on it (reports/paths-tt.md).

- Flip-flops: the CLK→QN `rising_edge` arc (`cell_rise`, `cell_fall`, `rise_transition`,
  `fall_transition`) over every side state its `when` allows, the slowest written; every
  `setup_rising` and `hold_rising` group (`rise_constraint`, `fall_constraint`) by search on the
  data-to-clock offset with the other data inputs held at the state its `when` names, and an
  unconditioned group as the worst of its `when` groups point by point; CLK `min_pulse_width`
  under each `when` by search on the pulse width; input capacitance. Setup, hold and pulse runs
  load the output with the first load of its written delay table, as signoff's own decks do.
  DFFHQNx3's high pulse at a 5 ps clock slew is 64.1 ps at 1.44 fF (the kit's first load), which
  a trial signoff of a four-cell scratch library failed, and 68.73 ps at 0.36 fF, which signoff
  passed before the first load moved to 0.18 fF.
- Latches: the transparent level is read from the latch group's `enable` (DHLx2 is transparent
  while CLK is 1, DLLx1 while it is 0), and the kit's opening-edge arc and setup and hold edges
  must agree with it. The CLK→Q arc (`rising_edge` or `falling_edge`) is run on the opening edge
  with the data set while the latch is closed. The D→Q `combinational` arc is run with CLK held at
  the transparent level. Setup and hold are searched on the closing edge under the latch rules:
  setup passes where D→Q is at most 10% above the transparent D→Q at the same data slew and the
  new value is still stored at the end of the closed phase; hold passes where Q stays within 10%
  of VDD of its rail through the closed phase and takes the new value in the next transparent
  phase. `min_pulse_width` is the transparent pulse only, as in the kit's groups. DLLx1 is
  characterised by the same code but left out of the written library (signoff/pending).
- Clock gate ICGx2 (`latch_posedge_precontrol`), characterised by `nudge char` but not yet in
  the written library (signoff/pending): the next state IQ is read from the kit cell's
  `statetable`. Every run sets IQ in an earlier phase of the clock (ENA = 1 while CLK is low),
  then moves the side inputs to the `when` values while CLK is high, so the CLK→GCLK
  `combinational_fall` arc under `(!ENA * !SE)` still sees a GCLK edge. The CLK→GCLK arcs are
  run in every state their `when` allows and the slowest is written. ENA and SE `setup_rising`
  and `hold_rising` under `!SE` and `!ENA` are searched with two rules: where the captured value
  enables the gate (setup rise, hold fall), GCLK must follow CLK through the next high phase with
  CLK→GCLK at most 10% above its long-margin value; where it disables the gate (setup fall, hold
  rise), GCLK must stay within 10% of VDD of ground through the high phase and take the right
  value in the next one. The unconditioned groups are the worst of those. CLK `min_pulse_width`
  judges GCLK inside the pulse (its highest or lowest level), because a runt ends at the same rail
  as a full pulse. The enabled low pulse is also run from IQ = 0, where the latch must take the
  enable inside the pulse, and the larger width is written.
- INVx1 A→Y and NAND2xp5 A→Y, B→Y: combinational arcs over every sensitising side state; input
  capacitance.
- Every setup, hold and pulse deck starts with a warm-up test: the deck's first test with the
  data edge half a phase from the clock edge, or a pulse as wide as the gap between clock edges,
  judged by the same rule (a fail is an error). A test measured again alone gets the same
  warm-up. Without it the first test of a deck ran from the DC operating point, where DFFHQNx1's
  CLK→QN came out 1.05 ps slower than in the tests after it; with it the first, a later and a
  lone test agree within 0.01 ps (tests/test_constraints.py).
- Input capacitance is the capacitance that times the driving stage. It matches the driver's
  delay, not its output slew. The pin takes the rest of its charge after the delay threshold, so
  OpenSTA gives a driver of many such pins too short a slew, and paths clocked from many clock
  pins on one weak driver (DFFHQNx1 CLK pins on one INVx1) are timed early. That case is taken
  to fail the 10% path limit, and no run here measures it. Each input is measured in every side
  state of the other inputs, and the largest is written as `rise_capacitance` and
  `fall_capacitance` (`capacitance` the larger of the two), with `rise_capacitance_range` and
  `fall_capacitance_range` over the states. In each state a written INVx1 drives the pin with
  the header's driver waveform at 20 ps on its own input, and the charge into the pin while the
  INVx1 moves from its input's to its output's delay threshold, over the pin's voltage change in
  that window, is the value. A lumped capacitor of that value gives the INVx1 the same delay to
  0.001 fF, and every build checks each pin that way: an INVx1 into a lumped load of the written
  rise and fall value must give the delay it gives into the pin within 1%, else the cell is left
  out. The same deck measures the charge over a full swing from an ideal source (over VDD),
  which the window charge is 0.66 to 0.8 of on most pins; both are kept in the build's records.
  A warm-up rise and fall come first, because the first rise after the DC operating point takes
  extra charge (2.3% on DFFHQNx1 D).
- The choice between the two was made on paths that are not the gate's: `nudge study
  capacitance` writes the CI library on each basis from the same records, maps two chains of
  eight INVx1 and NAND2xp5 stages between flip-flops (tests/cases/paths/chain8.v) and plays
  their paths back (reports/capacitance-tt.md). signoff compares the written capacitance with the
  charge over a full swing within a factor of 1.35, which the clock pins of the flip-flops and
  the latch (0.33 against 0.47 fF) and INVx1 A (0.44 against 0.61 fF) miss; those items stand on
  signoff/pending with a reason that starts 'tool:', and the delay-matched run of each pin stands
  in for the comparison.
- Delay and slew tables start on the kit template's index with a first load of 0.18 fF where the
  template starts above it, so a stage that drives a gate input (0.33 fF on a clock pin, 0.24 fF
  on NOR2xp33 B) is timed inside the table; every written input capacitance must lie at or above
  that load.
- A table whose index differs in length from its kit template's (the first load, a split
  interval) names a template of its own shape, added to the header after the kit's and named
  after it and the table's sizes: a 9x10 table under `delay_template_7x7` names
  `delay_template_7x7_9x10`, an 8-point `min_pulse_width` table
  `mpw_constraint_template_7x7_8`. The new template has the kit template's variables and the
  index of the first table of that shape; the kit's templates are written unchanged. ABC's
  Liberty reader, which Yosys's `abc -liberty` and `dfflibmap` flows use, stops on an assertion
  (`sclLiberty.c`) at any table whose index is longer or shorter than its template's. Merging
  keeps a template once where two cells bring the same one and renames the second where they
  differ (`delay_template_7x7_9x10_2`).
- Aged at 5, 7.5, 10, 15 and 20% (ΔR3/R3), output stage only: each falling table changes by the
  paper's discharge model acting on its load-dependent part, k·δ·C·∂T/∂C, with k from the closed
  forms of the output network's R3/R5 or from the same model on its measured I-V; or by the same
  discharge run on the network's measured I-V family with the switching gate driven by the
  library's driver waveform (the ramp model, for arcs whose related pin drives the network). C is
  the load, or the load plus the output's own capacitance. Option and load are chosen per table on
  grid points at 5, 10 and 20%. Held-out levels (7.5, 15%) and points judge the values (5% or
  2 ps) and the change (within a quarter of ngspice's change or 0.5 ps); the direction check
  judges every slew at the largest and smallest load at 20%; the change rule also runs at 5% and
  10%. Each aged file is read back and must hold exactly the judged change. Constraints are
  written fresh and checked on the emulation netlist at the held-out levels.
- Review points are points that review draws found, each a cell, arc, level and point: NAND2xp5
  A→Y at 12.5% and DFFHQNx3 CLK→QN at 25%. Every build measures them against ngspice on an
  emulation netlist at their own level, which only the cells with such a point get, and the
  ageing report lists them with a note where a miss has been explained. They join no choice and
  no gate, and a miss stands on signoff/pending. Levels above 20% are not judged, and no aged
  file is written for them.
- A cell with any table that misses (a failed run, the between-point target, a gate) is left out
  whole at that corner, fresh or aged; `nudge ci` fails unless it stands on signoff/pending as
  `nudge:cells:CELL` with a reason that starts "left out".
- `nudge map` maps a 4-bit register with enable (tests/cases/map/reg4_en.v) onto the merged fresh
  library and every aged one, and OpenSTA times it with no warning. Each library is first read
  with ABC's Liberty reader (`yosys-abc -c "read_lib -w FILE"`), whatever route the mapping then
  takes; a file it cannot read fails the run, named with its log.

Libraries at 5, 10 and 20% are committed in libs/tt (nudge_ci_tt*.lib for the CI sample and
nudge_tt*.lib for the written library); 7.5 and 15% are built and judged, not committed.
Each level must be read in an OpenSTA session of its own, because OpenSTA links a cell held by
two libraries of one session to the library read first and times it with the tables of the one
read last, without a warning. With nudge_tt.lib read before nudge_tt_hci20.lib, `report_dcalc`
on INVx1 named nudge_tt and printed the 20% fall delay (19.649 ps at 20 ps and 2.88 fF, against
19.518 ps fresh).
Everything not built yet stands on signoff/pending. The ageing report of the CI sample is
reports/ageing-DFFHQNx1-tt.md and that of the written library reports/ageing-library-tt.md
(`make` writes it into build/reports/). `make signoff-all` judges the written library with
signoff/seq.toml and signoff/seq_aged.toml and writes reports/signoff-tt.md.

Where the plan names a package that is not served, the nearest served one is used; none was
needed so far. Yosys's `abc -liberty` refuses a library of fewer than three combinational cell
classes, so on the CI sample `nudge map` maps through `abc -g NAND` and a techmap onto the
library's inverter and NAND2 (src/nudge_lib/templates/map_cells.v).

## Path playback

`nudge paths` maps each gated design once onto the fresh library, times the same netlist in
OpenSTA against the fresh library and each aged one (each in a session of its own), and plays the
two worst setup paths of each library back in ngspice at transistor level. The gated designs are
the fixed design of `nudge map` (tests/cases/map/reg4_en.v) and a 4-bit counter
(tests/cases/paths/count4.v), whose eleven-stage paths can tell a library written with the
full-swing pin charge: with it the counter's paths come out 13.2% and 10.8% slow, the fixed
design's four-stage ones 8.9%. A path is chosen where its launch and capture are rising
edge-triggered flip-flops whose clock pins sit on the clock port's net; latch and gated-clock paths
are not played back.

Each path is one deck (src/nudge_lib/spice/templates/path_playback.sp). Every cell on the path is
its transistor subcircuit (the kit netlist fresh, the emulation netlist of the level aged), every
gate on a path net is a real load with its other inputs in a sensitising state, the launching
flip-flop's state is set two clock edges earlier, and the capturing flip-flop is an instance of
its own whose output must take the new value after the capture edge. The clock is ideal, with the
header's driver waveform at 20 ps, and OpenSTA is given the same clock slew
(`set_clock_transition`). Whole paths are proven with the clock port on the flip-flops' clock
pins, and a clock driven through the library's cells is not played back. The deck stops 200 ps
after the capture edge.

| gate | limit |
|---|---|
| arrival at the capturing pin, per path and level | OpenSTA within 10% of ngspice |
| aged change (aged minus fresh arrival), per path | within a quarter of ngspice's change or 0.5 ps, whichever is larger |

Both are accuracy gates: `nudge paths` exits non-zero and prints `path gate failed` when one
misses, and CI runs them on the CI libraries fresh and at 20% (`make paths`, eight decks).
`make paths-all` runs them on the committed whole library and writes reports/paths-tt.md. A
one-stage path (a flip-flop into one INVx1 into a flip-flop, tests/test_paths.py) checks the
decks against the library's own tables: the CLK->QN stage, driven by the library's waveform,
agrees within 0.7%, while the INVx1 stage, driven by the flip-flop's own output, runs 10.5% faster
than its table and stands on signoff/pending as a listed miss.

## Layout

    src/nudge_lib/liberty/   Liberty object model: parse, write, Table, compare, edit operations
    src/nudge_lib/kit.py     kit paths, netlists per cell (ready for OSDI)
    src/nudge_lib/header.py  the project header of a corner, read from the kit's SEQ file
    src/nudge_lib/tools.py   Yosys, yosys-abc and OpenSTA runs, each with its environment and time-out
    src/nudge_lib/spice/     ngspice runner and deck templates
    src/nudge_lib/char/      characterisation: arcs, capacitance, grids, Liberty writing
    src/nudge_lib/ageing/    output-driving NMOS, DC sweeps, closed forms, derate, emulation, study
    src/nudge_lib/macro/     path playback and its gates, the choice of the written capacitance
    signoff/                 signoff configurations, locked limits, pending
    tests/                   tests; tests/cases (inputs the project writes), tests/faults (planted faults)
    libs/                    the written libraries (generated)
    reports/                 short reports, each naming the command and commit that made it
    doc/design_review.rst    the design reviews' findings, their fixes and the test or run covering each
