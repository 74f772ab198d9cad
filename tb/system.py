#!/usr/bin/env python3
"""The whole macro at one corner as two transistor runs side by side, and its power as their sum."""

import re
import subprocess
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
    """The deck after the run's models and cells, with its own includes copied in."""
    title, *body = deck.read_text().splitlines()
    lines = [title, f".include {paths['header']}", f".include {paths['netlist']}", f".include {paths['stdcells']}"]
    for line in body:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            included = (deck.parent / match.group(1)).resolve()
            if not included.is_file():
                raise RunError(f"{deck.name} includes {match.group(1)}, which is not built")
            lines.append(f"* from {match.group(1)}")
            lines += included.read_text().splitlines()
            continue
        lines.append(line)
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


def run(deck, folder, paths, results):
    """One batch run of a deck in a folder of its own.

    A run that stops is not made again at another step ceiling, because each
    deck takes a core for 15 to 20 minutes and both power figures must come
    from one solver setting.
    """
    try:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(model_params.SPICEINIT.format(osdi=paths["osdi"]))
        target = folder / deck.name
        target.write_text(assembled(deck, paths))
        result = subprocess.run(["ngspice", "-b", target.name], cwd=folder, text=True,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        log = result.stdout
        (folder / f"{target.stem}.log").write_text(log)
        stop = STOP.search(log)
        if stop:
            raise RunError(f"ngspice stopped {deck.name} at {float(stop.group(1)) * 1e6:.3f} us "
                           f"on node {stop.group(2)}, see {folder.name}/{target.stem}.log")
        if (result.returncode != 0 or "timestep too small" in log.lower()
                or re.search(r"^\s*(Error|error):", log, re.MULTILINE) or "simulation(s) aborted" in log):
            raise RunError(f"ngspice failed on {deck.name}, see {folder.name}/{target.stem}.log")
        results[deck.name] = log
    except (RunError, OSError) as error:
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
        "power_logic_mapped_uw": macro["power_mapped_uw"],
    }
    figures["power_uw"] = macro["power_vdd_uw"] + macro["power_vref_uw"] + controller["power_uw"]
    return figures


def main():
    paths, workdir, vdd, vref = model_params.environment()
    results = {}
    threads = [threading.Thread(target=run, args=(deck, workdir / deck.stem, paths, results))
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
        macro = printed(macro_log, ("power_vdd_uw", "power_mapped_uw", "power_vref_uw"), MACRO.name)
        controller = printed(controller_log, ("power_uw",), CONTROLLER.name)
        figures = shares(macro, controller)
        found = codes.conversions(codes.read_table(workdir / MACRO.stem / "codes.txt"), vdd)
        figures |= codes.report("system", found, None, vref, CONVERSIONS)
    except (RunError, codes.BadRun) as error:
        print(f"system: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
