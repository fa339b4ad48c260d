# Review table

Each finding of the design review of the architecture plan, with the test or run that answers it
here. "Open" names the part not built yet; its row stands on signoff/pending.

| finding | what it asks | answered by | state |
|---|---|---|---|
| D1 CI run budget | at most 1,000 ngspice runs in CI, counted, printed, failing when over; long-margin reference, seeded brackets | `.ci/run` counts every ngspice process the project starts (`NUDGE_RUN_LOG`, the fault copies included) and fails above 1,000; the CI sample's count is in reports/ageing-DFFHQNx1-tt.md | met for the delay arcs; the constraint savings are open until setup and hold are built |
| D2 one cell at one corner a unit | the unit of work ends by writing that cell's Liberty | `nudge char --cell C --corner K` writes build/lib/fresh/K/C.lib; `nudge study ageing` works from that record | met; unconditioned constraint groups open with setup and hold |
| D3 direction check | library change against ngspice change at 20%, largest load; rising tables still | `nudge study ageing --direction` (`study.direction_check`); tests/test_ageing.py `test_direction_*`; faults derate_rising and resistor_on_pmos in signoff/ci.toml | met |
| D4 one project header per corner, merge rule | every cell written against the SEQ header; merge tested on SEQ, SIMPLE, INVBUF | `header.project_header` reads the SEQ file; every written cell uses it (`libwrite.library`) | header met; merge open (nudge:merge, nudge:ops) |
| D5 pass rules per kind | flip-flop, latch and output-that-must-not-move rules | flip-flop edge arcs check the output takes the new value (`arcs.edge_values`) | latch and clock-gate rules open with those cells |
| D6 a design mapped onto each library | `nudge map` with Yosys and OpenSTA | — | open (nudge:map) |
| D7 interpolation target 2% or 1 ps | refine until linear interpolation misses by at most 2% or 1 ps, at most 3 splits per axis | `char.grid`, `plan.characterise_edge_arc`; tests/test_char.py `test_refine_*`, `test_miss_bound_*`; the between-point record in reports/ageing-DFFHQNx1-tt.md | met for the edge arc |
| D8 judge before write | the study runs before the aged libraries are written; a miss leaves out only that arc | `build.build_aged` writes aged Liberty only for arcs without a miss; `nudge ci` exits non-zero on any miss | met |
| D9 capacitance fault | ×1000 where the writer converts; rebuilt from stored runs; caught by signoff's capacitance comparison | fault cap_x1000 in signoff/ci.toml (`make lib` rewrites from the run store) | met |
| D10 faults run once | every fault in one configuration, reusing the copied run store | all four faults in signoff/ci.toml; the direction faults run `make direction` only | met |
| D11 the macro's cell set | six sequential cells plus six combinational cells, the rest dont_use | — | open (nudge:cells:*, nudge:macro) |
| D12 aged setup and hold | seeded at the written value ± 3 ps, counted | — | open (nudge:ageing:constraints) |
