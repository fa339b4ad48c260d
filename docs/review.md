# Review table

Each finding of the design review of the architecture plan, with the test or run that answers it
here. "Open" names the part not built yet; its row stands on signoff/pending.

| finding | what it asks | answered by | state |
|---|---|---|---|
| D1 CI run budget | at most 1,000 ngspice runs in CI, counted, printed, failing when over; long-margin reference, seeded brackets | `.ci/run` counts every ngspice process the project starts (`NUDGE_RUN_LOG`, the fault copies included) and fails above 1,000; setup and hold take the long-margin reference from the clock-edge delay run at the same clock slew, seed each search from a solved neighbour (± 8 ps), confirm both ends in its first run, and run the tests of all four searches at one pair of slews in one deck (char/constraints.py); tests/test_constraints.py | met; the count of the CI run is in reports/ageing-DFFHQNx1-tt.md |
| D2 one cell at one corner a unit | the unit of work ends by writing that cell's Liberty | `nudge char --cell C --corner K` writes build/lib/fresh/K/C.lib; `nudge study ageing` works from that record; `nudge merge` joins the cells | met; unconditioned constraint groups (when variants) open with SDFHx1 and ICGx2 |
| D3 direction check | library change against ngspice change at 20%, largest load; rising tables still | `nudge study ageing --direction` (`study.direction_check`) at every input slew at the largest and the smallest load: the change rule, the sign where ngspice's change exceeds 0.5 ps, rising tables within a quarter of the falling change or 0.5 ps; tests/test_ageing.py `test_direction_*`; faults derate_rising and resistor_on_pmos in signoff/ci.toml | met |
| D4 one project header per corner, merge rule | every cell written against the SEQ header; merge tested on SEQ, SIMPLE, INVBUF | `header.project_header` reads the SEQ file; every written cell uses it; interfaces from the one file the platform configuration names (`header.cell_library`); `ops.merge` with tests/test_ops.py (tt and ff, both orders, threshold difference, cell in two inputs); `nudge merge`, tests/test_ops_cli.py | met at tt; ff and ss libraries open (nudge:corners) |
| D5 pass rules per kind | flip-flop, latch and output-that-must-not-move rules | flip-flop: edge arcs check that the output takes the new value (`arcs.edge_values`); setup and hold by the flip-flop rule (`constraints.judge`: new value and CLK->Q at most 10% above the long-margin value), tests/test_constraints.py | latch and clock-gate rules open with those cells (nudge:cells) |
| D6 a design mapped onto each library | `nudge map` with Yosys and OpenSTA | `nudge map` (src/nudge_lib/map.py) on the merged fresh library and every aged one in `nudge ci`; tests/test_map.py (no inverter: named error). `abc -liberty` refuses fewer than three combinational cell classes, so the CI sample maps through `abc -g NAND` and a techmap onto its inverter and NAND2 | met |
| D7 interpolation target 2% or 1 ps | refine until linear interpolation misses by at most 2% or 1 ps, at most 3 splits per axis | `char.grid`, `plan.characterise_edge_arc`; tests/test_char.py `test_refine_*`, `test_miss_bound_*`; the between-point record in reports/ageing-DFFHQNx1-tt.md | met for the edge arc |
| D8 judge before write | the study runs before the aged libraries are written; a miss leaves out only that arc | a cell with any miss is left out whole, fresh (`build.build_fresh`) or aged (`build.build_aged`); each aged file is read back and must hold the judged change (`build.readback_fails`); `nudge ci` exits non-zero when a left-out cell is not listed on signoff/pending, or a listed one was written (`cli.listing_mismatch`) | met |
| D9 capacitance fault | ×1000 where the writer converts; rebuilt from stored runs; caught by signoff's capacitance comparison | fault cap_x1000 in signoff/ci.toml (`make lib` rewrites from the run store) | met |
| D10 faults run once | every fault in one configuration, reusing the copied run store | all four faults in signoff/ci.toml; the direction faults run `make direction` only | met |
| D11 the macro's cell set | six sequential cells plus six combinational cells, the rest dont_use | — | open (nudge:cells:*, nudge:macro) |
| D12 aged setup and hold | seeded at the written value ± 3 ps, counted | `study.constraint_held_out` at 7.5% and 15% on three held-out points of each table, the aged delay run as reference; gate 3 ps | met; the rows are in reports/ageing-DFFHQNx1-tt.md |

## Second review of the plan (cases 1 to 5)

| case | state | answered by |
|---|---|---|
| 1 gates pass a derate wrong by a factor of 2 | fixed | the change rule is an accuracy gate at every held-out point, every direction point and the largest load at 5% and 10% (`study.change_fails`, `build.build_aged`); the derate acts on the load-dependent part of each falling table or takes the ramp model's change (`derate.change`, `quasistatic.ramp_fall`); tests/test_ageing.py `test_change_rule_limits_both_signs_and_orders`, `test_derate_form_*`, tests/test_quasistatic.py `test_ramp_model_*`; run: `nudge ci` (reports/ageing-DFFHQNx1-tt.md) |
| 2 internal NMOS stay fresh | not built yet, listed (nudge:ageing:internal_nmos) | — |
| 3 stacked pull-downs | fixed | every NMOS of the conducting stack gets its resistor on the output-side terminal (`devices.output_driving_nmos`); R3 and R5 of the output's whole network by DC sweep (`dcsweep.network_job`, tests/test_ageing.py `test_network_deck_follows_the_cell_connectivity`); NAND2xp5's x is 0.336 against 0.302 for one device; held-out and direction checks pass (reports/ageing-DFFHQNx1-tt.md) |
| 4 run store key omits the netlist | already handled | the key hashes the deck, the text of every file it includes, included model files, .spiceinit, the OSDI binary and the ngspice version (`spice.run.Runner.key`); tests/test_char.py `test_store_key_covers_included_files` |
| 5 a left-out arc removes paths silently | fixed for the libraries; the macro is not built yet | a cell with any table left out is left out whole, fresh and at every aged level (`build.build_fresh`, `build.build_aged`), so `nudge map` cannot use it; tests/test_ageing.py `test_fresh_cell_with_any_table_missing_is_left_out_whole`; the macro's check that its netlist uses no missing cell is part of nudge:macro |
