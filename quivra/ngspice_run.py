"""One ngspice deck run inside a command bench's folder."""

import os
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

SPICEINIT = """set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
set norefvalue
set numdgt=10
setcs sourcepath = ( $sourcepath '{root}' )
"""


class NgspiceError(RuntimeError):
    pass


def run(deck, folder, outputs=(), mode=None, environment=None, name="run", params=None):
    """Run the deck (a path) in folder with the corner's header and netlist; return the log text.

    The deck's title line is dropped, since the header comes first. params override the deck's
    own .param values, placed after them at the end of the deck. Every file in outputs must
    exist in folder afterwards. A non-zero exit, an error line in the log or a missing output
    raises NgspiceError.
    """
    environment = os.environ if environment is None else environment
    try:
        header = environment["SIGNOFF_HEADER"]
        netlist = environment["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise NgspiceError(f"{error.args[0]} is not set") from error

    with open(deck) as handle:
        body = handle.read().split("\n", 1)[1]
    if params:
        lines = body.rstrip().split("\n")
        if lines[-1].strip().lower() != ".end":
            raise NgspiceError(f"{deck}: no .end line to place the parameters before")
        body = "\n".join(lines[:-1] + [f".param {key} = {value}" for key, value in params.items()] + [".end"]) + "\n"

    os.makedirs(folder, exist_ok=True)
    lines = [f"* {os.path.basename(deck)}", f".include {header}"]
    if mode is not None:
        lines.append(f".param mode = {mode}")
    lines.append(f".include {netlist}")
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write("\n".join(lines) + "\n" + body)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT.format(root=ROOT))

    for output in outputs:
        stale = os.path.join(folder, output)
        if os.path.exists(stale):
            os.remove(stale)

    log_path = os.path.join(folder, f"{name}.log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                env=dict(os.environ, SPICE_USERINIT_DIR=os.path.abspath(folder)))
    with open(log_path, errors="replace") as handle:
        text = handle.read()

    if result.returncode != 0:
        raise NgspiceError(f"{deck}: ngspice exited with {result.returncode}, see {log_path}")
    errors = [line for line in text.splitlines() if "error" in line.lower()]
    if errors:
        raise NgspiceError(f"{deck}: {errors[0].strip()} (see {log_path})")
    missing = [output for output in outputs if not os.path.isfile(os.path.join(folder, output))]
    if missing:
        raise NgspiceError(f"{deck}: {', '.join(missing)} not written, see {log_path}")
    return text
