"""Writes DFFHQNx1_tt_slew20.json: the min_pulse_width of DFFHQNx1 in state D=1 at a 20 ps clock
slew and 0.72 fF, searched from the wide bracket, then one deck of the width found and 0.25 ps
less for each kind, with its ngspice measures and those of the long-margin reference run.

    PYTHONPATH=src python tests/cases/pulse/record_case.py BUILD_DIR
"""
import json
import sys
from pathlib import Path

from nudge_lib import header as hdr
from nudge_lib import kit
from nudge_lib.char import arcs, pulse
from nudge_lib.spice.run import Runner

CELL = "DFFHQNx1_ASAP7_75t_R"
SLEW, LOAD = 20.0, 0.72


def main(build: Path) -> None:
    head = hdr.project_header("tt")
    iface = hdr.cell_interface("tt", CELL)
    ports = kit.cell_ports(CELL)
    arc = pulse.plan_pulse_arcs(CELL, iface, ports, arcs.plan_edge_arcs(CELL, iface, ports))[0]
    (state,) = arc.states
    netlist, model = kit.cell_netlist(CELL), str(kit.model_path("tt"))
    runner = Runner(build, osdi=str(kit.osdi_path()))
    searcher = pulse.PulseSearcher(head, runner, "cell.sp", netlist, model)

    items = [(state, kind, SLEW) for kind in pulse.KINDS]
    values, _, _, errors = searcher.solve(items, [None] * len(items), LOAD)
    if any(errors):
        sys.exit(f"search failed: {errors}")

    tests = [(state, kind, width) for kind, value in zip(pulse.KINDS, values) for width in (value, value - 0.25)]
    job, infos = pulse.pulse_job(head, tests, SLEW, LOAD, "cell.sp", netlist, model)
    ref = state.reference_arc()
    (ref_job,) = [ref.job(head, SLEW, LOAD, k, "cell.sp", netlist, model) for k in range(ref.n_states)]
    result, ref_result = runner.run([job, ref_job])
    case = {"generator": "tests/cases/pulse/record_case.py", "cell": CELL, "corner": "tt", "state": state.side, "slew_ps": SLEW, "load_ff": LOAD,
            "reference_ps": ref.measure(head, ref_job, ref_result)[state.reference_table()],
            "reference_measures": ref_result["measures"],
            "tests": [{"kind": kind, "width_ps": width} for _, kind, width in tests],
            "infos": [{k: v for k, v in info.items() if k != "warm_up"} for info in infos],
            "measures": result["measures"], "job": job.name}
    out = Path(__file__).with_name("DFFHQNx1_tt_slew20.json")
    out.write_text(json.dumps(case, indent=1) + "\n")


if __name__ == "__main__":
    main(Path(sys.argv[1]))
