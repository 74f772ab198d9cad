#!/usr/bin/env python3
"""The macro's power at one corner as the sum of two transistor runs side by side, and its codes.

The macro deck simulates the analog core and the macro's input cells as
transistors with the controller through d_cosim; the controller deck
simulates the routed controller as kit-cell transistors with its wire.
"""

import re
import sys
import threading
from pathlib import Path

TB = Path(__file__).resolve().parent
ROOT = TB.parent
sys.path.insert(0, str(TB))
import codes  # noqa: E402
import model_params  # noqa: E402

MACRO = TB / "system.sp"
CONTROLLER = TB / "controller_power.sp"
CONVERSIONS = 3
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)
STOP = re.compile(r"timestep too small; time = (\S+), timestep = \S+: trouble with node \"([^\"]+)\"", re.IGNORECASE)


class RunError(Exception):
    pass


def assembled(deck, paths):
    """The deck after the run's models and cells, with its own includes copied in and $ROOT made absolute."""
    title, *body = deck.read_text().splitlines()
    lines = [title, f".include {paths['header']}", f".include {paths['netlist']}", f".include {paths['stdcells']}"]
    for line in body:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            included = (deck.parent / match.group(1)).resolve()
            if not included.is_file():
                raise RunError(f"{deck.name} includes {match.group(1)}, which is not built")
            lines.append(f"* from {match.group(1)}")
            lines += included.read_text().replace("$ROOT", str(ROOT)).splitlines()
            continue
        lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines) + "\n"


def printed(log, names, deck):
    """The named figures that a deck echoed, as numbers."""
    found = {}
    for name, value in FIGURE.findall(log):
        try:
            found[name] = float(value)
        except ValueError:
            raise RunError(f"{deck} printed {name} = {value!r}, not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"{deck} printed no {', '.join(missing)}")
    return {name: found[name] for name in names}


def run(deck, folder, paths, results, reruns):
    """Batch runs of a deck in a folder of its own.

    The macro deck, about six minutes on a core, is made again with a tighter
    step ceiling if ngspice stops it with "timestep too small", as the
    converter decks are. The controller deck takes a core for about 14
    minutes, so it runs once.
    """
    try:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(model_params.SPICEINIT.format(osdi=paths["osdi"]))
        target = folder / deck.name
        target.write_text(assembled(deck, paths))
        ceilings = model_params.CEILINGS if reruns else (1.0,)
        ran, result, _ = model_params.run_with_ceilings(target, folder, ceilings=ceilings)
        last = result.stdout
        stop = STOP.search(last)
        if stop:
            raise RunError(f"ngspice stopped {ran.name} at {float(stop.group(1)) * 1e6:.3f} us "
                           f"on node {stop.group(2)}, see {folder.name}/{target.stem}.log")
        if (result.returncode != 0 or "timestep too small" in last.lower()
                or re.search(r"^\s*(Error|error):", last, re.MULTILINE) or "simulation(s) aborted" in last):
            raise RunError(f"ngspice failed on {ran.name}, see {folder.name}/{target.stem}.log")
        results[deck.name] = last
    except (RunError, OSError, model_params.BlockRunError) as error:
        results[deck.name] = error


def shares(macro, controller):
    """Power figures in uW: the analog and reference share of the macro run, the routed controller's share and the sum."""
    for name, value in (*macro.items(), *controller.items()):
        if not value > 0:
            raise RunError(f"{name} is {value:g}, so a supply delivered no power")
    figures = {
        "power_analog_uw": macro["power_vdd_uw"],
        "power_vref_uw": macro["power_vref_uw"],
        "power_logic_uw": controller["power_uw"],
    }
    figures["power_uw"] = macro["power_vdd_uw"] + macro["power_vref_uw"] + controller["power_uw"]
    return figures


def function_figures(report):
    """The macro deck's code figures, named for the d_cosim controller they were made with.

    The specification's conversion row asks for the logic as transistors in
    the same run, which this deck does not have, so its code error is printed
    as cosim_code_error_lsb and never under that row's name.
    """
    figures = dict(report)
    if "code_error_lsb" not in figures:
        raise RunError("the code report has no code error")
    figures["cosim_code_error_lsb"] = figures.pop("code_error_lsb")
    return figures


def main():
    paths, workdir, vdd, vref = model_params.environment()
    results = {}
    threads = [threading.Thread(target=run, args=(deck, workdir / deck.stem, paths, results, deck == MACRO))
               for deck in (MACRO, CONTROLLER)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    try:
        for deck in (MACRO, CONTROLLER):
            if isinstance(results.get(deck.name), Exception) or deck.name not in results:
                raise RunError(f"{deck.name}: {results.get(deck.name, 'no result')}")
        macro_log = results[MACRO.name]
        controller_log = results[CONTROLLER.name]
        macro = printed(macro_log, ("power_vdd_uw", "power_vref_uw"), MACRO.name)
        controller = printed(controller_log, ("power_uw",), CONTROLLER.name)
        figures = shares(macro, controller)
        found = codes.conversions(codes.read_table(workdir / MACRO.stem / "codes.txt"), vdd)
        figures |= function_figures(codes.report("system", found, None, vref, CONVERSIONS))
    except (RunError, codes.BadRun) as error:
        print(f"system: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
