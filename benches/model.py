#!/usr/bin/env python3
"""kohl_rail model bench"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import kohl_rail_fit as fit  # noqa: E402
import numpy as np  # noqa: E402
import step_response  # noqa: E402

KIT_CELLS = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__dfxtp_1")
STEPS = 2            # the model bench's steps, up at 5 us and down at 10 us
TESTBENCH = "benches/model/kohl_rail_model_tb.sv"


def environment(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"model: {name} is not set")
    return value


def kit_cells(work):
    """The kit cells that the decks use and the netlist does not hold, copied for this run."""
    netlist = Path(environment("SIGNOFF_NETLIST")).read_text()
    library = Path(environment("PDK_ROOT")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    wanted = [cell for cell in KIT_CELLS if f".subckt {cell} " not in netlist]
    text, keep = [], False
    for line in library.read_text().splitlines():
        fields = line.split()
        if fields[:1] == [".subckt"] and fields[1] in wanted:
            keep = True
        if keep:
            text.append(line)
        if keep and fields[:1] == [".ends"]:
            keep = False
    found = [cell for cell in wanted if f".subckt {cell} " in "\n".join(text)]
    if found != wanted:
        sys.exit(f"model: kit cells missing from {library}")
    path = work / "kit_cells.spice"
    path.write_text("\n".join(text) + "\n")
    return path


def simulate(work, name, deck, params, extra):
    """One block bench under the run's models and netlist; its figures or a failure."""
    wrapper = work / f"{name}.cir"
    lines = [f"* {name} for the model fit",
             f".include {environment('SIGNOFF_HEADER')}",
             f".include {environment('SIGNOFF_NETLIST')}",
             f".include {extra}"]
    lines += [f".param {key}={value:.9e}" for key, value in params.items()]
    lines += [f".include {ROOT / deck}", ".end"]
    wrapper.write_text("\n".join(lines) + "\n")
    print(f"model: simulating {deck}", flush=True)
    run = subprocess.run(["ngspice", "-b", str(wrapper)], cwd=work, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (work / f"{name}.log").write_text(log)
    if run.returncode != 0:
        sys.exit(f"model: ngspice failed on {deck} (see {work / name}.log)")
    return log


def swept(work, name, deck, params, extra, names):
    """A block bench that also writes a sweep to NAME_sweep.dat: its figures and the sweep."""
    path = work / f"{name}_sweep.dat"
    path.unlink(missing_ok=True)
    found = figures(simulate(work, name, deck, params, extra), f"{name}_")
    if not path.exists():
        sys.exit(f"model: {deck} wrote no {path.name}")
    return found, fit.read_sweep(path.read_text(), names)


def figures(log, prefix):
    names = sorted(set(re.findall(rf"^({prefix}\w+) = ", log, re.M)))
    if not names:
        raise fit.FitError(f"no {prefix} figures printed")
    return fit.read_figures(log, names)


def main():
    work = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    extra = kit_cells(work)

    # the amplifier's operating point, then each block at it
    op = figures(simulate(work, "operating_point", "benches/model/operating_point.sp", {}, extra), "op_")
    pairs, pair_sweep = swept(work, "pairs", "benches/model/input_pairs.sp", op, extra, ["pairs_in", "pairs_ip"])
    units = figures(simulate(work, "dac_units", "benches/model/dac_units.sp", op, extra), "units_")

    # the summing stage with the pairs and the DACs on its folding nodes, fed with the pairs' signal
    feed = dict(op, pairs_gmn=pairs["pairs_gmn"], pairs_gmp=pairs["pairs_gmp"])
    summing = figures(simulate(work, "summing_stage", "benches/model/summing_stage.sp", feed, extra), "sum_")
    print(f"model: summing stage FA {summing['sum_fa']:.4f} V, NA {summing['sum_na']:.4f} V "
          f"(amplifier {op['op_fa']:.4f}, {op['op_na']:.4f})")
    output = figures(simulate(work, "output_stage", "benches/model/output_stage.sp", op, extra), "out_")

    # fit the model, then the full-range trim
    params = fit.fit(op, pairs, summing, output, vdd)
    full, misses = fit.fit_full_range(pairs, pair_sweep, units, params["GM1"], vdd)
    params.update(full)
    for name, label in (("N", "NMOS pair"), ("P", "PMOS pair")):
        print(f"model: {label} follows its logistic within {misses[name]:.3f} of its current at VDD/2")

    # check the time step against the fastest pole
    tau = fit.fastest_time_constant(params)
    dt = model_time_step()
    print(f"model: fastest time constant {tau * 1e9:.2f} ns, time step {dt:.3f} ns")
    if dt > tau * 1e9 / 10:
        sys.exit("model: the model's time step is more than a tenth of its fastest time constant")
    for name, value in params.items():
        print(f"fit_{name.lower()} = {value:.6e}")

    # build the model's bench with the fitted parameters that it takes
    binary = work / "kohl_rail_model_tb.vvp"
    taken = bench_parameters()
    left = [name for name in params if name not in taken]
    if left:
        print("model: the model's bench takes no " + ", ".join(left) + " (printed only)")
    command = ["iverilog", "-g2012", "-s", "kohl_rail_model_tb", "-o", str(binary)]
    command += [f"-Pkohl_rail_model_tb.{name}={value:.9e}" for name, value in params.items() if name in taken]
    command += [str(ROOT / TESTBENCH), str(ROOT / "model/kohl_rail_model.sv")]
    print("model: compiling the model's bench", flush=True)
    subprocess.run(command, check=True)

    # settle a 0.5 V follower step, up and down
    trace = work / "step.txt"
    subprocess.run(["vvp", "-n", str(binary), "+mode=step", f"+out={trace}"], check=True,
                   capture_output=True, text=True)
    times, inputs, outputs = (np.array(column) for column in fit.read_trace(trace.read_text()))
    settle = fit.slowest_settle_ns(step_response.settling(times * 1e-9, inputs, outputs), STEPS)

    # model's unity-gain frequency
    def gain_at(frequency):
        run = subprocess.run(["vvp", "-n", str(binary), "+mode=gain", f"+freq={frequency:.6e}"],
                             check=True, capture_output=True, text=True)
        return fit.read_figures(run.stdout, ["gain"])["gain"]

    print("model: searching the model's unity-gain frequency", flush=True)
    model_ugf = fit.unity_crossing(gain_at, 1e6, 100e6)

    # the transistors' unity-gain frequency, never used by the fit
    amplifier = fit.read_figures(simulate(work, "openloop", "benches/openloop.sp", {}, extra), ["ugf_mhz"])
    transistor_ugf = amplifier["ugf_mhz"] * 1e6

    print(f"model_ugf_mhz = {model_ugf / 1e6:.4f}")
    print(f"transistor_ugf_mhz = {transistor_ugf / 1e6:.4f}")
    print(f"settle_ns = {settle:.2f}")
    print(f"ugf_error_pct = {abs(model_ugf / transistor_ugf - 1) * 100:.3f}")


def bench_parameters():
    names = re.findall(r"^\s*parameter\s+real\s+(\w+)\s*=", (ROOT / TESTBENCH).read_text(), re.M)
    if not names:
        sys.exit(f"model: no parameters declared in {TESTBENCH}")
    return set(names)


def model_time_step():
    text = (ROOT / "model/kohl_rail_model.sv").read_text()
    match = re.search(r"parameter real DT\s*=\s*([0-9.eE+-]+)", text)
    if not match:
        sys.exit("model: no DT parameter in model/kohl_rail_model.sv")
    return float(match.group(1))


if __name__ == "__main__":
    try:
        main()
    except (fit.FitError, step_response.StepError, subprocess.CalledProcessError) as error:
        sys.exit(f"model: {error}")
