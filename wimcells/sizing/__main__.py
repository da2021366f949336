"""Sizing solver"""

import argparse
import os
import sys
import time
from pathlib import Path

# Keep numpy to one thread in every solver process
os.environ.setdefault("OMP_NUM_THREADS", "1")
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

from wimcells import ngspice  # noqa: E402
from wimcells.sizing import corners as corner_table  # noqa: E402
from wimcells.sizing import fit, models, search, sweep, trim, write  # noqa: E402

UNIT = {"nfet_width_nm": 420, "pfet_width_nm": 420, "length_nm": 350}
GENERATOR = "python -m wimcells.sizing (make sizing)"

# Corner whose two sweeps make sizing re-simulates against the committed ones
# tt, 25 C is the typical corner, where the leakage and mismatch rows run.
CHECK_CORNER = "tt_25"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the finger models, search the counts and the trim codes.")
    parser.add_argument("--out", default="build/sizing", help="folder for fit.toml, fingers.toml and trim.toml")
    parser.add_argument("--limits", default="signoff/cells.limits.toml", help="limits file with the corners")
    source = parser.add_mutually_exclusive_group()
    source.add_argument("--sweeps", default=str(sweep.FOLDER),
                        help="folder of committed sweeps to fit (default %(default)s)")
    source.add_argument("--full", action="store_true",
                        help="run every sweep in ngspice and write them into OUT/sweeps instead")
    source.add_argument("--fit", default=None, help="use this fit table instead of sweeping")
    parser.add_argument("--check-corner", default=CHECK_CORNER,
                        help="corner to re-simulate against the committed sweeps (default %(default)s)")
    args = parser.parse_args(argv)
    started = time.monotonic()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    # Read or run the unit-finger sweeps
    if args.fit is None:
        corners = corner_table.load(args.limits)
        if args.full:
            rows = full_sweeps(corners, out)
        else:
            rows = committed_sweeps(corners, Path(args.sweeps), args.check_corner, out)

        # Fit the unit fingers, then read the rounded fit back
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


def full_sweeps(corners, out):
    """Run all sweeps, write them into OUT/sweeps and return them as read back."""
    rows = sweep.run(corners, UNIT, out / "runs")
    folder = out / "sweeps"
    folder.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        for kind in models.KINDS:
            sweep.write(folder / sweep.file_name(corner.name, kind), rows[(corner.name, kind)], corner, kind, UNIT)
    print(f"sweeps: wrote {2 * len(corners)} sweeps into {folder}; copy them into {sweep.FOLDER} after a change",
          flush=True)

    # Fit the rounded currents, as make sizing does from the committed files
    return sweep.load(corners, folder)


def committed_sweeps(corners, folder, check_name, out):
    """Read the committed sweeps and re-simulate one corner's two sweeps against them."""
    rows = sweep.load(corners, folder)
    print(f"sweeps: read {len(rows)} sweeps from {folder}", flush=True)
    check = [corner for corner in corners if corner.name == check_name]
    if not check:
        raise sweep.SweepError(f"no corner {check_name} in the limits file to re-simulate")
    fresh = sweep.run(check, UNIT, out / "runs")
    for kind in models.KINDS:
        label = f"{kind} sweep at {check_name} against {folder / sweep.file_name(check_name, kind)}"
        share = sweep.agreement(rows[(check_name, kind)], fresh[(check_name, kind)], label)
        print(f"sweeps: re-simulated {kind} at {check_name} agrees, worst gap {share:.3g} of the allowed "
              f"(relative {sweep.AGREEMENT:g}, floor {sweep.AGREEMENT_FLOOR:g} A)", flush=True)
    return rows


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sweep.SweepError, ngspice.SpiceError, fit.FitError, models.ModelError, corner_table.CornerError) as error:
        print(f"sizing: error: {error}", file=sys.stderr)
        sys.exit(1)
