"""Finger, trim and report files"""

import numpy as np

from wimcells import codes as code_rules
from wimcells.sizing import evaluate, models, search, trim as trim_rules

ST_GROUPS = ("N0", "N1", "N2", "P0", "P1", "P2")
CELLS = ("st_not", "keeper", "write_driver", "st_nand2")


def inline(entry):
    return "{" + ", ".join(f"{key} = {value}" for key, value in entry.items()) + "}"


def drawn_groups(candidate, codes):
    """Return the st_not groups as drawn: every code's fingers, the default code's active."""
    largest_series = max(code.series for code in codes)
    largest_parallel = max(code.parallel for code in codes)
    spare = max(1, largest_parallel - candidate.drive_parallel)
    bypassed = largest_series - candidate.drive_series
    drive_p = {"parallel": 1, "series": largest_series, "spare": 1}
    if bypassed:
        drive_p["bypassed"] = bypassed
    return {
        "N0": {"parallel": candidate.drive_parallel, "series": 1, "spare": spare},
        "N1": {"parallel": candidate.drive_parallel, "series": 1, "spare": spare},
        "N2": {"parallel": candidate.feedback_parallel, "series": 1, "spare": 1},
        "P0": dict(drive_p),
        "P1": dict(drive_p),
        "P2": {"parallel": 1, "series": candidate.feedback_series, "spare": 1},
    }


def largest_strap(candidate, codes):
    """Return the most spares that any code straps into st_not's N0."""
    return max(code.parallel for code in codes) - candidate.drive_parallel


def default_bypass(candidate, codes):
    """Return the series fingers that the default code bypasses in every pull-up drive group."""
    return max(code.series for code in codes) - candidate.drive_series


def pull_down(parallel, candidate, codes):
    """Return a pull-down drive group of `parallel` fingers with the spares of every code."""
    spare = code_rules.strapped(parallel, candidate.drive_parallel, largest_strap(candidate, codes))
    return {"parallel": parallel, "series": 1, "spare": max(1, spare)}


def pull_up(series, drawn, candidate, codes):
    """Return a pull-up drive group of `drawn` series fingers with `series` active at the default code."""
    group = {"parallel": 1, "series": drawn, "spare": 1}
    bypassed = drawn - series
    if bypassed != code_rules.bypassed(drawn, default_bypass(candidate, codes)):
        raise ValueError(f"a group of {drawn} series fingers cannot keep {series} active at the default code")
    if bypassed:
        group["bypassed"] = bypassed
    return group


def single(parallel=1, series=1):
    return {"parallel": parallel, "series": series, "spare": 1}


def clocked_groups(candidate, codes, counts):
    """Return the keeper or the write driver as drawn, from its modelled `counts`.

    P0 is drawn with two series fingers fewer than st_not's, because the
    shielded pair PC1 and PC2 stands in for them, and the default code
    bypasses as many of them as of st_not's. The nfet cuts carry the spares
    of st_not's N0. The shunts PS and NS are single branches of series fingers.
    """
    largest_series = max(code.series for code in codes)
    groups = {
        "N0": pull_down(counts["N0"], candidate, codes),
        "N1": pull_down(counts["N1"], candidate, codes),
        "N2": single(counts["N2"]),
        "P0": pull_up(counts["P0"], largest_series - search.CUT_SERIES, candidate, codes),
        "P1": pull_up(counts["P1"], largest_series, candidate, codes),
        "P2": single(series=counts["P2"]),
    }
    for name in ("NC", "NC1", "NC2"):
        if name in counts:
            groups[name] = pull_down(counts[name], candidate, codes)
    if "NS" in counts:
        groups["NS"] = single(series=counts["NS"])
    groups["PC1"] = single(counts["PC1"])
    groups["PC2"] = single(counts["PC2"])
    groups["PS"] = single(series=counts["PS"])
    return groups


def nand2_groups(nand, candidate, codes):
    """Return st_nand2 as drawn: each drive group with the default code's bypass and every code's spares."""
    counts = nand.counts()
    bypass = default_bypass(candidate, codes)
    groups = {}
    for name in ("N0A", "N0B", "N1A", "N1B"):
        groups[name] = pull_down(counts[name], candidate, codes)
    groups["N2"] = single(counts["N2"])
    for name in ("P0A", "P0B", "P1A", "P1B"):
        groups[name] = pull_up(counts[name], counts[name] + bypass, candidate, codes)
    groups["P2"] = single(series=counts["P2"])
    return groups


def cell_tables(candidate, nand, codes):
    """Return every cell's groups as drawn at the default code, in the order of the finger file."""
    return {"st_not": drawn_groups(candidate, codes),
            "keeper": clocked_groups(candidate, codes, candidate.keeper()),
            "write_driver": clocked_groups(candidate, codes, candidate.writer()),
            "st_nand2": nand2_groups(nand, candidate, codes)}


def code_changes(tables, candidate, code, codes):
    """Return the bypassed and strapped fingers of every group of every cell at one code."""
    bypass = max(c.series for c in codes) - code.series
    strap = code.parallel - candidate.drive_parallel
    bypassed, strapped = {}, {}
    for cell, groups in tables.items():
        bypassed[cell] = {name: code_rules.bypassed(group["series"], bypass)
                          if name in code_rules.PULL_UP[cell] else 0 for name, group in groups.items()}
        strapped[cell] = {name: code_rules.strapped(group["parallel"], candidate.drive_parallel, strap)
                          if name in code_rules.PULL_DOWN[cell] else 0 for name, group in groups.items()}
    return bypassed, strapped


def active_counts(groups):
    """Return the solver's count of each drawn group at its drawn code.

    A group of single fingers gives its parallel count, and a single branch
    its active series fingers; the solver models no other shape.
    """
    counts = {}
    for name, group in groups.items():
        series = group.get("series", 1) - group.get("bypassed", 0)
        parallel = group.get("parallel", 1)
        if series > 1 and parallel > 1:
            raise ValueError(f"group {name} has {parallel} branches of {series} fingers; the solver models one")
        counts[name] = parallel if series == 1 else series
    return counts


def check_model(tables, candidate, nand):
    """Stop unless the drawn cells have the counts that the solver modelled."""
    modelled = {"st_not": candidate.st_not(), "keeper": candidate.keeper(),
                "write_driver": candidate.writer(), "st_nand2": nand.counts()}
    for cell, counts in modelled.items():
        drawn = active_counts(tables[cell])
        if drawn != counts:
            raise ValueError(f"{cell} is drawn with {drawn} but the solver modelled {counts}")


def default_code(candidate, codes):
    for code in codes:
        if code.series == candidate.drive_series and code.parallel == candidate.drive_parallel:
            return code.number
    raise ValueError("the chosen counts are not a code of the trim table")


def fingers(path, candidate, nand, codes, unit, generator):
    """Write sizing/fingers.toml: the counts of every cell at the default code."""
    lines = [f"# Generated by {generator}; do not edit",
             "#",
             "# Each group is `parallel` branches of `series` unit fingers, with `spare`",
             "# parallel spares left out and `bypassed` series fingers strapped over.",
             f"# The counts are those of trim code {default_code(candidate, codes)} of sizing/trim.toml, which",
             "# gives the fingers of every code. The build draws each cell at the codes",
             "# of sizing/codes.toml, changing only metal from these counts.",
             "# keeper and write_driver are the clocked gates of the latch. PC1 and PC2",
             "# are the shielded pfet cut pair and PS its shunt chain. The keeper's nfet",
             "# cut is NC, and the write driver's the mirror pair NC1 and NC2 with the",
             "# shunt chain NS.",
             "# doc/sizing.rst explains the search.",
             "",
             "[unit]"]
    lines += [f"{key} = {value}" for key, value in unit.items()]
    tables = cell_tables(candidate, nand, codes)
    check_model(tables, candidate, nand)
    for cell, groups in tables.items():
        lines += ["", f"[{cell}]"]
        lines += [f"{name} = {inline(entry)}" for name, entry in groups.items()]
    path.write_text("\n".join(lines) + "\n")


def trim(path, candidate, nand, codes, points, corners, searched, generator):
    """Write sizing/trim.toml: the fingers of every code and where the solver puts st_not's switching points.

    `searched` maps each process to the code of its own finger search.
    """
    tables = cell_tables(candidate, nand, codes)
    names = [corner.name for corner in corners]
    picks = calibration_picks(codes, points, corners)
    lines = [f"# Generated by {generator}; do not edit",
             "#",
             "# Trim codes, in falling strength. Each code bypasses the same series fingers of every pull-up",
             "# drive group (P0 and P1; P0A, P0B, P1A and P1B of st_nand2) but never the",
             "# last one, and straps spares into every pull-down drive group (N0 and N1;",
             "# NC of the clocked gates; N0A, N0B, N1A and N1B of st_nand2) in the share",
             "# of st_not's N0, rounded up. No other group changes. [code.bypassed] and",
             "# [code.strapped] give the fingers of every group of every cell.",
             f"# Strength is the on-current of st_not's P0 and P1 over that of N0 and N1 at {trim_rules.STRENGTH_CORNER}.",
             "# rise and fall are the solver's switching points of st_not as shares of VDD.",
             "# searched gives the code of each process's own finger search; the code",
             "# that each process's dies carry is in sizing/codes.toml.",
             "",
             f"default = {default_code(candidate, codes)}",
             f"calibration_{trim_rules.STRENGTH_CORNER} = {picks[trim_rules.STRENGTH_CORNER]}",
             f"searched = {inline(searched)}"]
    for code in codes:
        rise, fall = points[(code.series, code.parallel)]
        inside = [name for name, hit in zip(names, trim_rules.inside(rise, fall)) if hit]
        bypassed, strapped = code_changes(tables, candidate, code, codes)
        lines += ["", "[[code]]",
                  f"number = {code.number}",
                  f"strength_ratio = {models.real(code.ratio)}",
                  "inside = [" + ", ".join(f'"{name}"' for name in inside) + "]",
                  f"rise = {inline({name: f'{value:.3f}' for name, value in zip(names, rise)})}",
                  f"fall = {inline({name: f'{value:.3f}' for name, value in zip(names, fall)})}",
                  "", "[code.bypassed]"]
        lines += [f"{cell} = {inline(groups)}" for cell, groups in bypassed.items()]
        lines += ["", "[code.strapped]"]
        lines += [f"{cell} = {inline(groups)}" for cell, groups in strapped.items()]
    path.write_text("\n".join(lines) + "\n")


def calibration_picks(codes, points, corners):
    """Return, per corner, the code whose switching points lie in the window nearest VDD/2, or -1."""
    picks = {}
    for column, corner in enumerate(corners):
        best = None
        for code in codes:
            rise, fall = (values[column] for values in points[(code.series, code.parallel)])
            if not trim_rules.inside(np.array([rise]), np.array([fall]))[0]:
                continue
            key = (max(abs(rise - 0.5), abs(fall - 0.5)), code.number)
            if best is None or key < best[0]:
                best = (key, code.number)
        picks[corner.name] = -1 if best is None else best[1]
    return picks


def report(path, candidate, picks, feedback_results, nand, nand_codes, codes, points, corners, searched):
    """Write a plain report: each process's pick, every code at every corner, st_nand2 at every code, the ladder."""
    names = [corner.name for corner in corners]
    columns = search.process_columns(corners)
    lines = [f"drawn at the default code: {candidate}",
             f"shared feedback: N2 {candidate.feedback_parallel} parallel, P2 {candidate.feedback_series} series, "
             f"keeper's shunt PS {search.SHUNT_SERIES} series, write driver's PS {search.WRITER_SHUNT_SERIES} "
             f"and NS {search.NFET_SHUNT_SERIES} series",
             "",
             "each process's own pick; margin is the worst level's distance inside its band with each type",
             "weakened, latch corners count hold and write of both values",
             f"{'process':8} {'code':>4} {'N0':>3} {'P0':>3} {'margin':>7} {'latch':>5} {'centring':>8} {'leak nA':>7}"]
    for process, result in picks.items():
        cols = columns[process]
        lines.append(f"{process:8} {searched[process]:4} {result.candidate.drive_parallel:3} "
                     f"{result.candidate.drive_series:3} {result.margin(cols):7.3f} "
                     f"{int(result.latch_corners()[cols].sum()):2}/{len(cols)} {result.centring_at(cols):8.3f} "
                     f"{result.leakage * 1e9:7.3f}")

    # Report every code at every corner
    lines += ["", "every code at every corner: chain levels held with the margin (c) and the latch held (l)",
              "code " + " ".join(f"{name:>6}" for name in names)]
    for code in codes:
        result = feedback_results.get((code.series, code.parallel))
        marks = []
        for column in range(len(names)):
            if result is None:
                marks.append("     -")
                continue
            chain = evaluate.levels_hold(result.not_high[[column]], result.not_low[[column]])
            latch = bool(result.latch_corners()[column])
            marks.append(f"{('c' if chain else '.') + ('l' if latch else '.'):>6}")
        lines.append(f"{code.number:4} " + " ".join(marks))

    # Report st_nand2 at every code
    lines += ["",
              f"st_nand2 at the default code: {nand.candidate}",
              "st_nand2 at every code: active P0x, P1x series and N0x, N1x parallel; corners where the chain holds",
              "with the fitted models and with the margin, and where both inputs switch inside the window"]
    for code in codes:
        figures = nand_codes[code.number]
        counts = figures["counts"]
        fitted = holding(*figures["fitted"])
        margin = fitted & holding(*figures["nfet"]) & holding(*figures["pfet"])
        inside = (trim_rules.inside(figures["rise"]["A"], figures["fall"]["A"])
                  & trim_rules.inside(figures["rise"]["B"], figures["fall"]["B"]))
        lines.append(f"code {code.number}: P {counts['P0A']:2} {counts['P1A']:2} N {counts['N0A']:2} {counts['N1A']:2}  "
                     f"fitted {' '.join(n for n, hit in zip(names, fitted) if hit) or '-'}; "
                     f"margin {' '.join(n for n, hit in zip(names, margin) if hit) or '-'}; "
                     f"window {' '.join(n for n, hit in zip(names, inside) if hit) or '-'}")

    lines += ["", "code series parallel strength inside"]
    for code in codes:
        rise, fall = points[(code.series, code.parallel)]
        inside = [name for name, hit in zip(names, trim_rules.inside(rise, fall)) if hit]
        lines.append(f"{code.number:4} {code.series:6} {code.parallel:8} {code.ratio:8.4g} {' '.join(inside) or '-'}")
    calibration = calibration_picks(codes, points, corners)
    lines += ["", "calibration pick: " + " ".join(f"{name}={code}" for name, code in calibration.items())]
    path.write_text("\n".join(lines) + "\n")


def holding(high, low):
    """Return per corner whether the chain's levels hold."""
    return (high >= evaluate.BAND[1]) & (low <= evaluate.BAND[0])
