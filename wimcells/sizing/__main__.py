"""Sizing solver"""

import argparse
import os
import sys
import time
from pathlib import Path

# Keep numpy to one thread in every solver process
os.environ.setdefault("OMP_NUM_THREADS", "1")
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

from wimcells.sizing import corners as corner_table  # noqa: E402
from wimcells.sizing import fit, models, search, sweep, trim, write  # noqa: E402

UNIT = {"nfet_width_nm": 420, "pfet_width_nm": 420, "length_nm": 350}
GENERATOR = "python -m wimcells.sizing (make sizing)"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the finger models, search the counts and the trim codes.")
    parser.add_argument("--out", default="build/sizing", help="folder for fit.toml, fingers.toml and trim.toml")
    parser.add_argument("--limits", default="signoff/cells.limits.toml", help="limits file with the corners")
    parser.add_argument("--fit", default=None, help="use this fit table instead of sweeping")
    args = parser.parse_args(argv)
    started = time.monotonic()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    # Sweep and fit the unit fingers, then read the rounded fit back
    if args.fit is None:
        corners = corner_table.load(args.limits)
        rows = sweep.run(corners, UNIT, out / "sweeps")
        fits = {}
        for corner in corners:
            for kind in models.KINDS:
                fits[(corner.name, kind)] = fit.fit(rows[(corner.name, kind)], kind, corner.vdd,
                                                    corner.thermal_voltage, label=f"{kind} at {corner.name}")
                print(f"fit: {kind} at {corner.name}, rms error {fits[(corner.name, kind)]['rms_log_error']:.3f} "
                      f"in the logarithm of the current", flush=True)
        fit_path = out / "fit.toml"
        models.write(fit_path, corners, fits, UNIT, GENERATOR)
    else:
        fit_path = Path(args.fit)
    corners, fits, unit = models.load(fit_path)
    models.require(corners, corner_table.load(args.limits), fit_path)

    # Search the counts
    results = search.evaluate_all(search.candidates(), corners, fits)
    results = search.finalists(results)
    search.add_switching_points(results, corners, fits)
    chosen = search.pick(results)
    print(f"search: picked {chosen.candidate}", flush=True)

    # Search st_nand2 in a chain with the picked st_not
    nand_results = search.evaluate_nand2_all(search.nand2_candidates(), chosen, corners, fits)
    nand_finalists = search.nand2_finalists(nand_results)
    search.add_nand2_switching_points(nand_finalists, corners, fits)
    nand = search.pick_nand2(nand_finalists)
    print(f"search: picked {nand.candidate}, which holds with the margin at {int(nand.margin_corners().sum())} "
          f"of {len(corners)} corners", flush=True)

    # Find the trim codes around the chosen counts
    base = chosen.candidate
    parallel_choices = trim.parallel_choices(base)
    ratios, points = trim.combination_table(base, corners, fits, parallel_choices)
    codes, covered = trim.choose(base, corners, ratios, points)

    # Solve st_nand2 at every code, for the report
    nand_codes = trim.nand2_codes(nand.candidate, base, codes, corners, fits)

    # Write the tables
    write.fingers(out / "fingers.toml", chosen, nand, codes, unit, GENERATOR)
    write.trim(out / "trim.toml", chosen, nand, codes, points, corners, GENERATOR)
    elapsed = time.monotonic() - started
    write.report(out / "report.txt", chosen, results, nand, nand_finalists, nand_codes, codes, points, corners)
    print(f"sizing: wrote {out}/fit.toml, fingers.toml, trim.toml and report.txt "
          f"in {elapsed:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
