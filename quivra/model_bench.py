"""Model bench: block parameters at the corner in both modes, then the model's peak SNDR."""

import os
import sys
import time

from quivra import model_params, ngspice_run, wrdata

NOTE = ("thermal noise is a .noise estimate (kT/C of Cs1 and the first OTA's noise held on Ci1 at the end of ph2),"
        " because ngspice's devices are silent in transient and it has no periodic noise analysis")


def main():
    environment = os.environ
    folder = environment.get("SIGNOFF_DIR")
    if not folder:
        print("model: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    start = time.monotonic()
    failures = (OSError, ValueError, KeyError, RuntimeError, ngspice_run.NgspiceError, wrdata.WrdataError)
    try:
        common, paths = model_params.block_parameters((0, 1), folder, environment)
    except failures as error:
        print(f"model: block simulations failed: {error}", file=sys.stderr)
        return 1
    blocks_seconds = time.monotonic() - start

    params = {mode: model_params.check_params(path) for mode, path in paths.items()}
    for mode in (0, 1):
        for key, value in params[mode].items():
            print(f"{key}_{'wide' if mode else 'narrow'} = {value:.8g}")
    print(f"model: {NOTE}")
    print(f"model: {model_params.hysteresis_note(common)}")
    print(f"model: block simulations took {blocks_seconds:.0f} s")

    try:
        from quivra import model_run
        results = {mode: model_run.peak_sndr(params[mode], os.path.join(folder, f"model_{'wide' if mode else 'narrow'}"))
                   for mode in (0, 1)}
    except (ImportError, *failures) as error:
        print(f"model: model run failed: {error}", file=sys.stderr)
        return 1

    for mode in (0, 1):
        print(model_run.report_sndr(results[mode]))
    print(f"model: {time.monotonic() - start:.0f} s in all")
    return 0


if __name__ == "__main__":
    sys.exit(main())
