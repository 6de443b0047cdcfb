"""Command bench model: python3 -m leoquietpad.model_bench (run by signoff in the project's root)"""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from leoquietpad import model
from leoquietpad.measure import MeasureError

# run: (bench body, the record it writes, parameters the command sets); the longest first
# single, bare: the second slice's data low; together: it makes the measured pad's edges
BARE = f"{model.L_BARE * 1e9:g}n"
RUNS = {
    "pair": ("benches/model/pair.sp", "pair.txt", {}),
    "single": ("benches/model/single.sp", "single.txt", {"lstack": "10n", "companion": "0"}),
    "bare": ("benches/model/single.sp", "single.txt", {"lstack": BARE, "companion": "0"}),
    "together": ("benches/model/single.sp", "single.txt", {"lstack": BARE, "companion": "1"}),
}
WORKERS = 3                     # ngspice runs at a time, one thread each
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""


class RunError(Exception):
    """A simulation that did not finish cleanly."""


def write_deck(folder, root, name, header, netlist):
    """A plain ngspice deck in its own folder: the corner's header, the cells, then the bench body."""
    body, _, parameters = RUNS[name]
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT.format(root=root))
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(f"leoquietpad model: {name} run at {os.environ.get('SIGNOFF_CORNER', 'unknown')}\n")
        handle.write(f".include {header}\n")
        handle.write(f".include {netlist}\n")
        for key, value in parameters.items():
            handle.write(f".param {key}={value}\n")
        handle.write(f".include {os.path.join(root, body)}\n")
        handle.write(".end\n")
    return path


def simulate(folder, name, deck):
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    # ngspice -b can exit 0 after a failed step or an unknown node: read its log as well
    for marker in ("Error", "error:", "Timestep too small", "singular matrix", "simulation(s) aborted"):
        if marker in text:
            raise RunError(f"{name}: '{marker}' in {log}")
    if result.returncode != 0:
        raise RunError(f"{name}: ngspice exit {result.returncode}, see {log}")
    return os.path.join(folder, RUNS[name][1])


def main():
    try:
        root = os.getcwd()
        run_dir = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        vccd = float(os.environ["SIGNOFF_VCCD"])
    except (KeyError, ValueError) as error:
        print(f"model bench: environment: {error}", file=sys.stderr)
        return 1
    folders = {name: os.path.join(run_dir, name) for name in RUNS}

    # SINGLE-PAD AND TWO-PAD TRANSISTOR RUNS, side by side
    try:
        decks = {name: write_deck(folders[name], root, name, header, netlist) for name in RUNS}
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            futures = {name: pool.submit(simulate, folders[name], name, deck) for name, deck in decks.items()}
            records = {name: future.result() for name, future in futures.items()}
    except (OSError, RunError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    try:
        return model.bench(records["single"], records["bare"], records["together"], records["pair"], vdd, vccd)
    except MeasureError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
