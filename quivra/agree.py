"""Triangular-weighted bitstream mean of the transistor modulator against the model."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

from quivra import bitstream, mod_dc_post, model_params, model_run, ngspice_run, wrdata

DECK = os.path.join(ngspice_run.ROOT, "benches", "mod_dc.sp")


class AgreeError(RuntimeError):
    pass


def dc_input(deck_text):
    """The differential dc input that the whole-modulator deck applies."""
    match = re.search(r"^\.param\s+vin\s*=\s*([-+0-9.eE]+)\s*$", deck_text, re.MULTILINE)
    if not match:
        raise AgreeError("the deck sets no .param vin")
    return float(match.group(1))


def error_pct(model_mean, transistor_mean):
    return abs(model_mean - transistor_mean) * 100.0


def transistor_mean(folder, mode, environment):
    with open(DECK) as handle:
        text = handle.read()
    # the compiled logic is found from the project's root, as signoff does for its own decks
    deck = os.path.join(folder, "mod_dc.sp")
    os.makedirs(folder, exist_ok=True)
    with open(deck, "w") as handle:
        handle.write(text.replace("$ROOT", ngspice_run.ROOT))
    ngspice_run.run(deck, folder, outputs=["mod_dc.txt"], mode=mode, environment=environment, name="run")

    vdd = float(environment["SIGNOFF_VDD"])
    _, bits = mod_dc_post.decisions(wrdata.read(os.path.join(folder, "mod_dc.txt")), vdd)
    return dc_input(text), bitstream.triangular_mean(bits)


def main():
    environment = os.environ
    try:
        folder = environment["SIGNOFF_DIR"]
        mode = int(float(environment["SIGNOFF_MODE"]))
        # the whole modulator runs beside the block simulations, each ngspice run on one thread
        with ThreadPoolExecutor(max_workers=1) as pool:
            whole = pool.submit(transistor_mean, os.path.join(folder, "transistors"), mode, environment)
            try:
                _, paths = model_params.block_parameters((mode,), os.path.join(folder, "blocks"), environment,
                                                         dc_input=True)
            finally:
                value, transistors = whole.result()
        params = model_run.read_params(paths[mode])
        model = model_run.triangular_mean(params, os.path.join(folder, "model"), value, clocks=mod_dc_post.CLOCKS)
    except (OSError, KeyError, ValueError, RuntimeError) as error:
        print(f"agree: {error}", file=sys.stderr)
        return 1

    print(f"transistor_triangular_mean = {transistors:.6g}")
    print(f"model_triangular_mean = {model:.6g}")
    print(f"mean_error_pct = {error_pct(model, transistors):.6g}")
    print(f"agree: {model_params.DC_INPUT_NOTE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
