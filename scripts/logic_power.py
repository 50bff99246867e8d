#!/usr/bin/env python3
"""Active power of the macro: the analog and boundary power that the power deck printed, plus the
controller's power from its synthesised netlist with the activity of frames at the deck's carrier.

The controller runs as RTL through d_cosim in the transistor decks and draws no current there, so
its share comes from Yosys, a gate-level run of the model in Icarus and OpenSTA at the typical
Liberty.
"""

import argparse
import os
import re
import subprocess
import sys

import measure
import model_bench

ROOT = model_bench.ROOT
CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell"
TYPICAL_LIB = "lib/sg13g2_stdcell_typ_1p20V_25C.lib"
TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)")


class PowerError(Exception):
    pass


def run(command, log, cwd):
    with open(log, "w") as handle:
        status = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise PowerError(f"{command[0]} exited with {status}, see {log}")


def total_watts(text):
    """Total power of OpenSTA's report_power, in W."""
    rows = [TOTAL.match(line.strip()) for line in text.splitlines()]
    rows = [row for row in rows if row]
    if len(rows) != 1:
        raise PowerError(f"{len(rows)} Total rows in the power report")
    try:
        return float(rows[0].group(4))
    except ValueError:
        raise PowerError(f"no number in the Total row: {rows[0].group(0)}")


def controller_mw(folder, period_ns, frames, params):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    liberty = os.path.join(pdk, CELLS, TYPICAL_LIB)
    models = [os.path.join(pdk, CELLS, "verilog", name) for name in ("sg13g2_udp.v", "sg13g2_stdcell.v")]
    netlist = os.path.join(folder, "controller_netlist.v")
    vcd = os.path.join(folder, "controller.vcd")

    # synthesis on the typical Liberty
    run(["yosys", "-q", "-p",
         f"read_slang {ROOT}/rtl/controller.sv; hierarchy -top controller; synth -top controller -flatten; "
         f"dfflibmap -liberty {liberty}; abc -liberty {liberty}; opt_clean; "
         f"hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; opt_clean; "
         f"write_verilog -noattr {netlist}"], os.path.join(folder, "yosys.log"), folder)

    # activity of the netlist inside the model, timing checks off
    image = os.path.join(folder, "gate_level.vvp")
    run(["iverilog", "-g2012", "-gno-specify", "-o", image] + models
        + [netlist, f"{ROOT}/model/weatherband.sv", f"{ROOT}/benches/model_tb.sv"],
        os.path.join(folder, "iverilog.log"), folder)
    codes = os.path.join(folder, "gate_level_codes.txt")
    run(["vvp", "-n", image, f"+params={params}", f"+codes={codes}", f"+period={period_ns}",
         f"+frames={frames}", f"+vcd={vcd}"], os.path.join(folder, "gate_level.log"), folder)
    converted = measure.read_rows(codes, 3)
    if len(converted) != frames or not all(valid == 1 for _, _, valid in converted):
        raise PowerError(f"the gate-level controller converted {len(converted)} of {frames} frames with VALID")

    script = os.path.join(folder, "power.tcl")
    with open(script, "w") as handle:
        handle.write(f"read_liberty {liberty}\nread_verilog {netlist}\nlink_design controller\n"
                     "create_clock -name clk -period 25 [get_ports CLK]\n"
                     f"read_vcd -scope model_tb/dut/control {vcd}\nreport_power\nexit\n")
    report = os.path.join(folder, "power.log")
    run(["sta", "-no_init", "-no_splash", script], report, folder)
    with open(report) as handle:
        return 1000 * total_watts(handle.read())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("log", help="the power deck's output")
    parser.add_argument("--period-ns", type=float, required=True, help="carrier period of the deck")
    parser.add_argument("--frames", type=int, default=8)
    parser.add_argument("--params", required=True, help="model parameters for the comparator's decisions")
    arguments = parser.parse_args(argv)
    try:
        log = measure.located(arguments.log)
        with open(log) as handle:
            found = model_bench.figures(handle.read(), log)
        missing = [name for name in ("analog_mw", "boundary_mw") if name not in found]
        if missing:
            raise PowerError(f"no {', '.join(missing)} in {log}")
        folder = os.path.dirname(os.path.abspath(log))
        logic = controller_mw(folder, arguments.period_ns, arguments.frames,
                              os.path.join(ROOT, arguments.params))
    except (PowerError, model_bench.BenchError, measure.MeasureError, OSError) as error:
        print(f"logic_power: {error}", file=sys.stderr)
        return 1
    print(f"controller_mw = {logic:.6g}")
    print(f"active_mw = {found['analog_mw'] + found['boundary_mw'] + logic:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
