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
from wimcells.sizing.circuit import SolveError  # noqa: E402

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

    # Search the counts of every process
    results = search.evaluate_all(search.candidates(), corners, fits)
    feedback, picks = search.choose_feedback(results, corners, fits)
    for process, result in picks.items():
        print(f"search: {process} picks {result.candidate}", flush=True)

    # Build the trim ladder through every process's counts
    shared = next(iter(picks.values())).candidate
    ratios, points = trim.combination_table(shared, corners, fits, trim.ladder_parallel())
    required = [(result.candidate.drive_series, result.candidate.drive_parallel) for result in picks.values()]
    codes, covered = trim.ladder(required, ratios, points, ends=True)
    number = {(code.series, code.parallel): code.number for code in codes}
    searched = {process: number[combo] for process, combo in zip(picks, required)}
    default = trim.default_code(codes)
    base = trim.at_combination(shared, default.series, default.parallel)
    print(f"trim: {len(codes)} codes, {int(covered.sum())} of {len(corners)} corners inside the window, "
          f"drawn at code {default.number}", flush=True)

    # Search st_nand2 at every process's code, in a chain with st_not at that code
    nand_candidates = search.nand2_candidates(base.drive_parallel)
    at_code, bases = {}, {}
    for process, code_number in searched.items():
        code = codes[code_number]
        bases[process] = trim.at_combination(shared, code.series, code.parallel)
        at_code[process] = {nand: trim.nand2_at(nand, base, code, codes) for nand in nand_candidates}
    nand_results = search.evaluate_nand2_processes(nand_candidates, at_code, bases, corners, fits=fits)
    nand = search.pick_nand2_processes(nand_results)
    print(f"search: picked {nand.candidate}, which holds with the margin at "
          f"{sum(nand.holds(process) for process in searched)} of {len(searched)} processes", flush=True)

    # Solve st_nand2 at every code, for the report
    nand_codes = trim.nand2_codes(nand.candidate, base, codes, corners, fits)

    # Stop before writing if any case did not settle
    search.require_settled(results, corners)

    # Write the tables
    write.fingers(out / "fingers.toml", base, nand.candidate, codes, unit, GENERATOR)
    write.trim(out / "trim.toml", base, nand.candidate, codes, points, corners, searched, GENERATOR)
    by_combination = {(result.candidate.drive_series, result.candidate.drive_parallel): result
                      for result in results if result.candidate.feedback() == feedback}
    write.report(out / "report.txt", base, picks, by_combination, nand, nand_codes, codes, points, corners, searched)
    elapsed = time.monotonic() - started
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
    except (sweep.SweepError, ngspice.SpiceError, fit.FitError, models.ModelError, corner_table.CornerError,
            search.SettleError, SolveError) as error:
        print(f"sizing: error: {error}", file=sys.stderr)
        sys.exit(1)
