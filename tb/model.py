#!/usr/bin/env python3
"""The real-number model at one corner and sample: block runs, trim task and a coherent tone."""

import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

TB = Path(__file__).resolve().parent
ROOT = TB.parent
sys.path.insert(0, str(TB))
import model_params  # noqa: E402
import spectrum  # noqa: E402
from trim_search import SearchError  # noqa: E402

SOURCES = [ROOT / "rtl/kotsar_ctrl.sv", ROOT / "model/kotsar.sv", ROOT / "model/model_bench.sv"]
# the kit's cell models, for the controller's clock gates
KIT_MODELS = ("sg13g2_stdcell.v", "sg13g2_udp.v")


def kit_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise ModelError("PDK_ROOT is not set, so the kit's cell models cannot be found")
    folder = Path(pdk) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    models = [folder / name for name in KIT_MODELS]
    for path in models:
        if not path.is_file():
            raise ModelError(f"the kit's cell model {path} is missing")
    return models
BITS = 9

# coherent tone: bin 509 of 1024 at 250 kS/s is 124.27 kHz
RECORD = 1024
TONE_BIN = 509
RATE = 250e3
BACKOFF_DB = 0.5


class ModelError(Exception):
    pass


def gain(params, side):
    """G = Ctot / (Ctot + Cp) of one side."""
    try:
        array = sum(params[f"c_{side}_{k}_ff"] for k in range(BITS)) + params[f"c_{side}_dummy_ff"]
        parasitic = params[f"cp_{side}_ff"]
    except KeyError as error:
        raise ModelError(f"the parameters lack {error}") from None
    if array <= 0 or parasitic < 0:
        raise ModelError(f"side {side} has {array} fF of array and {parasitic} fF of parasitic")
    return array / (array + parasitic)


def full_scale(params, vref):
    """Differential peak that the DAC can take out, G x vref, from the mean of both sides."""
    return vref * 0.5 * (gain(params, "p") + gain(params, "n"))


def compile_model(workdir):
    target = Path(workdir) / "model.vvp"
    command = ["iverilog", "-g2012", "-I", str(ROOT / "model"), "-o", str(target)]
    command += [f"-l{path}" for path in kit_models()] + [str(s) for s in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not target.exists():
        raise ModelError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return target


def run_model(vvp, params_path, codes_path, conversions, seed, *plusargs, timeout=600):
    """Runs the model bench; returns what it printed as name = value and the codes it wrote."""
    command = ["vvp", "-n", str(vvp), f"+kotsar_params={params_path}", f"+kotsar_seed={seed}",
               f"+codes={codes_path}", f"+conversions={conversions}", *plusargs]
    result = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in output or "ERROR" in output:
        raise ModelError(f"the model run failed:\n{output}")
    printed = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            printed[words[0]] = int(words[2])
    return printed, read_codes(codes_path, conversions)


def read_codes(path, expected):
    """(sampling instant in s, differential input in V, code) of each conversion the model wrote."""
    found = []
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from None
    for number, line in enumerate(lines, 1):
        try:
            taken_ns, difference, code = line.split()
            found.append((float(taken_ns) * 1e-9, float(difference), int(code)))
        except ValueError:
            raise ModelError(f"{path}:{number}: {line!r} is not 'time difference code'") from None
    if len(found) != expected:
        raise ModelError(f"{path} holds {len(found)} codes, {expected} expected")
    return found


def tone(vvp, workdir, params_path, params, vref, seed):
    """Trim task, then the tone at -0.5 dBFS of the measured range; the figures to print."""
    amplitude = full_scale(params, vref) * 10 ** (-BACKOFF_DB / 20)
    frequency = TONE_BIN / RECORD * RATE
    codes_path = Path(workdir) / "tone_codes.txt"
    printed, found = run_model(vvp, params_path, codes_path, RECORD, seed, "+trim_task",
                               f"+tone_amplitude={amplitude:.9f}", f"+tone_frequency={frequency:.6f}")
    for name in ("trim_word", "trim_code"):
        if name not in printed:
            raise ModelError(f"the model printed no {name}")
    try:
        figures = spectrum.spectrum([code for _, _, code in found], TONE_BIN)
    except spectrum.BadRecord as error:
        raise ModelError(str(error)) from None
    figures |= printed
    figures["tone_amplitude_v"] = amplitude
    return figures


def block_runs(workdir):
    """Every model parameter from the block runs of this corner and sample, and its file."""
    paths, _, vdd, vref = model_params.environment()
    values = model_params.measure_all(paths, Path(workdir) / "blocks", vdd, vref)
    path = Path(workdir) / "params.txt"
    path.write_text(model_params.format_params(values, model_params.header(values, vdd, vref)))
    return values, path, vref


def noise_seed():
    """The sample's seed; a run without mismatch samples is given no seed and takes 1."""
    seed = os.environ.get("SIGNOFF_SEED", "")
    if not seed:
        return 1
    try:
        return int(seed)
    except ValueError:
        raise ModelError(f"SIGNOFF_SEED {seed!r} is not a number") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", help="a parameter file to use in place of the block runs")
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR"), help="default $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    if not args.workdir:
        parser.error("no run folder: give --workdir or set SIGNOFF_DIR")
    workdir = Path(args.workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        if args.params:
            params_path = Path(args.params).resolve()
            params = model_params.read_params(params_path)
            vref = float(os.environ.get("SIGNOFF_VREF", "1.0"))
        else:
            params, params_path, vref = block_runs(workdir)
        vvp = compile_model(workdir)
        figures = tone(vvp, workdir, params_path, params, vref, noise_seed())
    except (ModelError, model_params.BlockRunError, SearchError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    figures["noise_estimate_uv_rms"] = params["noise_uv_rms"]
    figures["gain"] = full_scale(params, vref) / vref
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) and math.isfinite(value) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
