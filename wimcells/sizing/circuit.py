"""Batched DC solver for finger networks"""

from dataclasses import dataclass, field

import numpy as np

from wimcells.sizing import fit

STEP_LIMIT_RATIO = 0.05
VOLTAGE_MARGIN_RATIO = 0.2
CONVERGED_VOLTAGE = 1e-7
CONVERGED_RESIDUAL = 1e-6
ROUNDING_STEP = 1e-12
REJECT_RATIO = 2.0
START_INERTIA = 10.0
SWEEP_INERTIA = 0.01
ITERATION_LIMIT = 1000
KICK_RATIO = 0.004
STABLE_MARGIN = 1e-12

# Push a case off an unstable state at most this many times
PUSH_LIMIT = 8

# Inertia after a push, as a multiple of the growing mode's rate over the softest node's conductance
ESCAPE_RATIO = 4.0

# Rank of a node as the name of a merged node: fixed, named, inner node of a stack
FIXED_RANK, NAMED_RANK, INNER_RANK = 2, 1, 0


class SolveError(RuntimeError):
    """A network that did not settle within the iteration limit."""


# Cases that did not settle in this process, by reason, for the search to report
TALLY = {"iterations": 0, "growing": 0, "floating": 0}


@dataclass
class Device:
    """`count` parallel unit fingers; `count` may vary across the batch."""

    kind: str
    drain: str
    gate: str
    source: str
    count: object = 1


@dataclass
class Circuit:
    """Nodes and devices of one network, solved over a batch of cases.

    Fixed nodes get their voltages from the caller. `shorts` are metal
    straps that a mask turns on per case, for bypassed series fingers. A
    strap is an exact short: its two nodes are one node in that case, named
    after a fixed node if it holds one, else after a named node, so that a
    stack's inner node never stands for S, SB or an output. Every body sits
    at the node named `body`, VDD in the layout, which must be fixed.
    """

    fixed: list
    free: list
    devices: list = field(default_factory=list)
    shorts: list = field(default_factory=list)
    body: str = "VDD"

    def __post_init__(self):
        if self.body not in self.fixed:
            raise ValueError(f"the body node {self.body!r} must be a fixed node")
        self.inner = set()
        self.names = list(self.fixed) + list(self.free)
        self.index = {name: position for position, name in enumerate(self.names)}
        self.first_free = len(self.fixed)

    def add_node(self, name):
        """Add a free node unless the circuit has it; return its name."""
        if name not in self.index:
            self.free.append(name)
            self.index[name] = len(self.names)
            self.names.append(name)
        return name

    def add(self, kind, drain, gate, source, count=1):
        for node in (drain, gate, source):
            if node not in self.index:
                raise KeyError(f"unknown node {node!r}")
        self.devices.append(Device(kind, drain, gate, source, count))

    def add_stack(self, name, kind, drain, gate, source, series, parallel, slots=None):
        """Add `parallel` branches of `series` fingers, with room for `slots` fingers.

        Fingers past `series` are strapped over, so that one network serves
        a batch whose series counts differ.
        """
        series = np.asarray(series)
        slots = int(np.max(series)) if slots is None else slots
        if np.any(series > slots) or np.any(series < 1):
            raise ValueError(f"stack {name}: series counts outside 1 to {slots}")
        nodes = [drain] + [self.add_node(f"{name}.{step}") for step in range(1, slots)] + [source]
        self.inner.update(nodes[1:-1])
        for step in range(slots):
            self.devices.append(Device(kind, nodes[step], gate, nodes[step + 1], parallel))
            if step >= 1:
                # Strap fingers past the series count of each case
                self.shorts.append((nodes[step], nodes[step + 1], series <= step))
        return nodes

    def tiled(self, times):
        """Return the same network for a batch repeated `times` times, with every count and strap that varies tiled."""
        tile = lambda value: np.tile(value, times) if np.ndim(value) else value
        copy = Circuit(list(self.fixed), [], body=self.body)
        for name in self.free:
            copy.add_node(name)
        copy.inner = set(self.inner)
        copy.devices = [Device(device.kind, device.drain, device.gate, device.source, tile(device.count))
                        for device in self.devices]
        copy.shorts = [(first, second, tile(mask)) for first, second, mask in self.shorts]
        return copy

    def merged_nodes(self):
        """Return the node that stands for each node in each case, an array of cases x nodes.

        One row serves every case where no strap varies. A fixed node
        outranks a named one and a named one a stack's inner node; the lower
        index breaks a tie, so the same straps always give the same names.
        """
        size = len(self.names)
        rank = np.array([FIXED_RANK if position < self.first_free else INNER_RANK if name in self.inner
                         else NAMED_RANK for position, name in enumerate(self.names)])
        score = rank * (size + 1) + (size - np.arange(size))
        masks = [np.asarray(mask, dtype=bool) for _, _, mask in self.shorts]
        cases = max([mask.size for mask in masks], default=1)
        label = np.tile(np.arange(size), (cases, 1))
        pairs = [(self.index[first], self.index[second], np.broadcast_to(mask, (cases,)))
                 for (first, second, _), mask in zip(self.shorts, masks)]

        # Spread the best name over each strapped group until no label changes
        while True:
            before = label.copy()
            for first, second, mask in pairs:
                one, other = label[:, first], label[:, second]
                best = np.where(score[one] >= score[other], one, other)
                label[mask, first] = best[mask]
                label[mask, second] = best[mask]
            label = np.take_along_axis(label, label, axis=1)
            if np.array_equal(label, before):
                break
        moved = label[:, :self.first_free] != np.arange(self.first_free)
        if moved.any():
            node = self.names[int(np.flatnonzero(moved.any(axis=0))[0])]
            raise ValueError(f"a strap joins fixed node {node} to another fixed node")
        return label

    def compiled(self):
        """Return the devices grouped by type as index arrays, made again when devices or straps are added.

        Each type has the drain, gate and source index of every device and
        their counts as an array of cases x devices (one row where no count
        varies). `into` and the pairs of `rows` and `targets` give the node of
        every current and the matrix entry of every slope in the order in
        which they are summed, so that one bincount adds them in that order at
        every node and entry. `merge` gives the node that stands for each
        node in each case, and every current and slope is summed there.
        """
        key = (len(self.devices), len(self.names), len(self.shorts))
        if getattr(self, "_compiled_key", None) == key:
            return self._compiled
        size = len(self.names)
        kinds = {}
        into, entries = [], []
        for kind in ("nfet", "pfet"):
            devices = [device for device in self.devices if device.kind == kind]
            if not devices:
                continue
            terminals = np.array([[self.index[node] for node in (device.drain, device.gate, device.source)]
                                  for device in devices])
            counts = [np.asarray(device.count, dtype=float) for device in devices]
            cases = max(count.size for count in counts)
            kinds[kind] = {"terminals": terminals,
                           "counts": np.column_stack([np.broadcast_to(count, (cases,)) for count in counts])}

            # Sum each type's channels at drains and sources, then its junctions at drains and sources
            drain, source = terminals[:, 0], terminals[:, 2]
            into += [drain, source, drain, source]

            # Sum each type's slopes by terminal, drain rows before source rows, then its junctions
            for position in range(3):
                entries += [(drain, terminals[:, position]), (source, terminals[:, position])]
            entries += [(drain, drain), (source, source)]

        self._compiled = {"kinds": kinds, "into": np.concatenate(into),
                          "rows": np.concatenate([row for row, _ in entries]),
                          "targets": np.concatenate([column for _, column in entries]),
                          "merge": self.merged_nodes(), "size": size, "free": size - self.first_free}
        self._compiled_key = key
        return self._compiled

    def merge_of(self, rows, cases):
        """Return the merge map of the chosen cases, one row where it is shared."""
        merge = self.compiled()["merge"]
        if len(merge) == 1:
            return merge
        if rows is None:
            if len(merge) != cases:
                raise ValueError(f"straps vary over {len(merge)} cases, but {cases} were given")
            return merge
        return merge[rows]

    def currents(self, voltages, models, thermal_voltage, rows=None):
        """Return the current into every node and the sum of magnitudes there.

        `rows` picks the cases of the batch that `voltages` holds, for counts
        and straps that vary over the batch. A strapped node's current is
        summed at the node that stands for it.
        """
        compiled = self.compiled()
        cases, size = voltages.shape
        body = voltages[:, self.index[self.body]][:, None]
        thermal = np.asarray(thermal_voltage, dtype=float)[..., None]
        into, scale = [], []
        for kind, group in compiled["kinds"].items():
            params = columns(models[kind])
            count = pick_rows(group["counts"], rows if len(group["counts"]) > 1 else None)
            vd, vg, vs = (voltages[:, group["terminals"][:, position]] for position in range(3))
            channel = count * fit.channel(params, kind, vd, vg, vs, body, thermal)
            diodes = [count * fit.junction(params, kind, voltage, body, thermal) for voltage in (vd, vs)]
            channel, diodes[0], diodes[1] = np.broadcast_arrays(channel, diodes[0], diodes[1])
            into += [-channel, channel, -diodes[0], -diodes[1]]
            magnitude = np.abs(channel)
            scale += [magnitude, magnitude, np.abs(diodes[0]), np.abs(diodes[1])]
        targets = self.merge_of(rows, cases)[:, compiled["into"]]
        bins = (np.arange(cases)[:, None] * size + targets).ravel()
        total = cases * size
        return (np.bincount(bins, np.concatenate(into, axis=1).ravel(), total).reshape(cases, size),
                np.bincount(bins, np.concatenate(scale, axis=1).ravel(), total).reshape(cases, size))

    def jacobian(self, voltages, models, thermal_voltage, rows=None):
        """Return d(current into free node)/d(free node voltage), from the model's exact slopes.

        Rows and columns of strapped nodes are summed at the node that stands
        for them. A free node that a strap merges away keeps -1 on its
        diagonal and nothing else, so that its step is zero and it never
        reads as a growing mode.
        """
        compiled = self.compiled()
        cases, size = voltages.shape
        start = self.first_free
        free = compiled["free"]
        body = voltages[:, self.index[self.body]][:, None]
        thermal = np.asarray(thermal_voltage, dtype=float)[..., None]
        slopes = []
        for kind, group in compiled["kinds"].items():
            params = columns(models[kind])
            count = pick_rows(group["counts"], rows if len(group["counts"]) > 1 else None)
            base = [voltages[:, group["terminals"][:, position]] for position in range(3)]
            _, *by_terminal = fit.channel_slopes(params, kind, *base, body, thermal)

            # Take the channel's slopes by drain, gate and source
            for slope in by_terminal:
                slope = np.broadcast_to(count * slope, base[0].shape)
                slopes += [-slope, slope]

            # Take the junctions' slopes at drain and source
            for side in (0, 2):
                _, slope = fit.junction_slope(params, kind, base[side], body, thermal)
                slopes.append(-np.broadcast_to(count * slope, base[0].shape))
        values = np.concatenate(slopes, axis=1)

        # Sum every slope at the merged nodes of its row and column
        merge = self.merge_of(rows, cases)
        row = merge[:, compiled["rows"]] - start
        column = merge[:, compiled["targets"]] - start
        wanted = (row >= 0) & (column >= 0)
        entries = np.where(wanted, row * free + column, 0)
        values = np.where(wanted, values, 0.0)
        bins = (np.arange(cases)[:, None] * (free * free) + entries).ravel()
        matrix = np.bincount(bins, values.ravel(), cases * free * free).reshape(cases, free, free)

        # Give each merged-away node its own decaying row
        away = merge[:, start:] != np.arange(start, size)
        if away.any():
            diagonal = np.arange(free)
            matrix[:, diagonal, diagonal] = np.where(away, -1.0, matrix[:, diagonal, diagonal])
        return matrix

    def settle(self, voltages, models, thermal_voltage, supply, limit=None, clamp=(), strict=True,
               inertia=START_INERTIA):
        """Return the state that each case settles to from `voltages`.

        The free nodes move by pseudo-transient continuation with node
        capacitances that follow each node's conductance, so a case that
        starts in the basin of one stable state ends in it, and a branch that
        vanishes falls to the next stable state as a real sweep would. No
        case is started again from another guess. A case counts as settled
        only where its matrix has no growing mode; one that settled on an
        unstable state is pushed off along its growing mode and settles
        again, at most PUSH_LIMIT times. A case that has not settled within
        `limit` iterations in all (ITERATION_LIMIT if left out), still grows
        after its last push, or has a free node that nothing conducts to,
        raises SolveError, or with `strict` false comes back as NaN, counts
        in TALLY, and `self.unsettled` names such cases by reason. Nodes in `clamp` are
        first held at their start voltages while the rest settle, as an .ic
        would hold them. A sweep that starts each point from the last may
        pass a small `inertia`, since it starts near a state.
        """
        self.unsettled = {reason: np.array([], dtype=int) for reason in TALLY}
        limit = ITERATION_LIMIT if limit is None else limit
        if clamp:
            held = [self.index[name] - self.first_free for name in clamp]
            voltages = self.settle_held(voltages, models, thermal_voltage, supply, limit, held, strict, inertia)
            if not strict:
                clamped = dict(self.unsettled)
                voltages = self.settle_held(voltages, models, thermal_voltage, supply, limit, [], strict, inertia)
                self.unsettled = {reason: np.union1d(clamped[reason], self.unsettled[reason])
                                  for reason in clamped}
                return voltages
        return self.settle_held(voltages, models, thermal_voltage, supply, limit, [], strict, inertia)

    def settle_held(self, voltages, models, thermal_voltage, supply, limit, held, strict=True,
                    inertia=None):
        voltages = np.array(voltages, dtype=float)
        cases = voltages.shape[0]
        start = self.first_free
        supply = np.broadcast_to(np.asarray(supply, dtype=float), (cases,))
        thermal_voltage = np.broadcast_to(np.asarray(thermal_voltage, dtype=float), (cases,))
        merge = np.broadcast_to(self.merge_of(None, cases), voltages.shape)
        free_mask = np.ones(len(self.names) - start)
        free_mask[held] = 0
        inertia = np.full(cases, START_INERTIA if inertia is None else inertia)
        pushes = np.zeros(cases, dtype=int)
        growing_left = np.zeros(cases, dtype=bool)
        floating = np.zeros(cases, dtype=bool)
        stable = np.zeros(cases, dtype=bool)

        # Leave out cases that a clamped pass left unsettled
        lost = np.isnan(voltages).any(axis=1)
        stable[lost] = True
        active = np.flatnonzero(~lost)
        carried = None
        taken = None

        # Give every strapped node the voltage of the node that stands for it
        voltages = np.take_along_axis(voltages, merge, axis=1)

        for _ in range(limit):
            # Work on the cases that have not settled yet
            # Their currents carry over from the last step unless a push moved them.
            # The set of cases only shrinks between pushes, so its size tells when to take their models again.
            rows = active
            part = voltages[rows]
            if taken != len(rows):
                part_models = {kind: {name: value[rows] for name, value in table.items()}
                               for kind, table in models.items()}
                part_thermal = thermal_voltage[rows]
                part_supply = supply[rows][:, None]
                taken = len(rows)
            if carried is None:
                into, scale = self.currents(part, part_models, part_thermal, rows)
            else:
                into, scale = carried
            residual = into[:, start:] * free_mask
            matrix = self.jacobian(part, part_models, part_thermal, rows)

            # Drop a case with a free node that nothing conducts to, which has no state to settle to
            loose = ((np.diagonal(matrix, axis1=1, axis2=2) == 0) & (free_mask > 0)).any(axis=1)
            if loose.any():
                floating[rows[loose]] = True
                stable[rows[loose]] = True
                active = rows[~loose]
                carried = None
                taken = None
                if not len(active):
                    break
                continue

            # Take one damped Newton step of the pseudo-transient
            # Each node's inertia follows its own conductance, because a node
            # between two off stacks is far softer than one that a gate drives.
            diagonal = np.abs(np.diagonal(matrix, axis1=1, axis2=2)) + 1e-30
            system = matrix - inertia[rows, None, None] * (diagonal[:, :, None] * np.eye(diagonal.shape[1]))
            if held:
                system[:, held, :] = 0
                system[:, held, held] = 1
            step = -np.linalg.solve(system, residual[..., None])[..., 0]
            limit_volts = STEP_LIMIT_RATIO * part_supply
            clipped = (np.abs(step) > limit_volts).any(axis=1)
            step = np.clip(step, -limit_volts, limit_volts)
            moved = np.clip(part[:, start:] + step, -VOLTAGE_MARGIN_RATIO * part_supply,
                            (1 + VOLTAGE_MARGIN_RATIO) * part_supply)
            trial = part.copy()
            trial[:, start:] = moved
            trial = np.take_along_axis(trial, merge[rows], axis=1)

            # Judge the new state, and take back steps that raised the scaled residual
            new_into, new_scale = self.currents(trial, part_models, part_thermal, rows)
            new_residual = new_into[:, start:] * free_mask
            old_norm = np.linalg.norm(residual / diagonal, axis=1) + 1e-30
            new_norm = np.linalg.norm(new_residual / diagonal, axis=1) + 1e-30
            rejected = new_norm > REJECT_RATIO * old_norm
            trial[rejected] = part[rejected]
            new_into[rejected] = into[rejected]
            new_residual[rejected] = residual[rejected]
            new_scale[rejected] = scale[rejected]
            step[rejected] = np.inf
            voltages[rows] = trial
            relative = np.abs(new_residual) / (new_scale[:, start:] + 1e-30)
            largest_step = np.abs(step).max(axis=1)
            settled = (largest_step < CONVERGED_VOLTAGE) & (relative.max(axis=1) < CONVERGED_RESIDUAL)

            # Accept a full Newton step below rounding
            # A node between fingers with almost no drain-source voltage sums
            # currents that are all near rounding, so its relative residual can
            # stay above the limit while Newton no longer moves it.
            settled |= (largest_step < ROUNDING_STEP) & (inertia[rows] < 1e-3)

            # Shrink the inertia where the scaled residual falls, and hold it back where Newton overshot
            shrink = 0.8 * np.clip(new_norm / old_norm, 0.1, 4.0)
            inertia[rows] = np.clip(inertia[rows] * np.where(clipped | rejected, 4.0, shrink), 1e-12, 1e6)
            active = rows[~settled]
            carried = (new_into[~settled], new_scale[~settled])
            if len(active):
                continue

            # Test every case whose state has not been tested for a growing mode
            if held:
                return voltages
            untested = np.flatnonzero(~stable & ~growing_left)
            if not len(untested):
                break
            matrix = self.jacobian(voltages[untested], {kind: {name: value[untested] for name, value in table.items()}
                                                        for kind, table in models.items()},
                                   thermal_voltage[untested], untested)

            # Rule out a growing mode where the symmetric part of the matrix is negative definite
            # Every eigenvalue's real part lies below the symmetric part's largest
            # eigenvalue, and a margin of 1e-12 of the largest entry covers the
            # rounding of both decompositions, so eig would find no growing mode there.
            bound = np.linalg.eigvalsh((matrix + np.swapaxes(matrix, 1, 2)) / 2).max(axis=1)
            unsure = np.flatnonzero(~(bound < -STABLE_MARGIN * np.abs(matrix).max(axis=(1, 2))))
            grows = np.zeros(len(untested), dtype=bool)
            if len(unsure):
                values, vectors = np.linalg.eig(matrix[unsure])
                grows[unsure] = values.real.max(axis=1) > 0
            stable[untested[~grows]] = True
            if not grows.any():
                break

            # Push each growing case off along its mode, unless it has run out of pushes
            found = untested[grows]
            spent = found[pushes[found] >= PUSH_LIMIT]
            growing_left[spent] = True
            pushed = found[pushes[found] < PUSH_LIMIT]
            if not len(pushed):
                break
            where = np.flatnonzero(grows)[pushes[found] < PUSH_LIMIT]
            position = np.searchsorted(unsure, where)
            chosen = values[position].real.argmax(axis=1)
            mode = vectors[position, :, chosen].real
            mode /= np.abs(mode).max(axis=1, keepdims=True) + 1e-30
            voltages[pushed, start:] += KICK_RATIO * supply[pushed, None] * mode
            voltages[pushed] = np.take_along_axis(voltages[pushed], merge[pushed], axis=1)
            pushes[pushed] += 1

            # Hold the inertia above the mode's growth rate
            # With less, the backward step along a growing mode points back to
            # the unstable state, which then settles again where it was.
            rate = values[position].real.max(axis=1)
            softest = np.abs(np.diagonal(matrix[where], axis1=1, axis2=2)).min(axis=1) + 1e-30
            inertia[pushed] = np.clip(np.maximum(START_INERTIA, ESCAPE_RATIO * rate / softest), None, 1e6)
            active = pushed
            carried = None
            taken = None

        # Report the cases that ran out of iterations or of pushes, or float
        unsettled = {"iterations": np.array(active, dtype=int), "growing": np.flatnonzero(growing_left),
                     "floating": np.flatnonzero(floating)}
        if held:
            unsettled["growing"] = np.array([], dtype=int)
        failed = np.union1d(np.union1d(unsettled["iterations"], unsettled["growing"]), unsettled["floating"])
        self.unsettled = unsettled
        if not len(failed):
            return voltages
        if not strict:
            for reason, found in unsettled.items():
                TALLY[reason] += len(found)
            voltages[failed] = np.nan
            return voltages
        def state(case):
            return " ".join(f"{name}={value:.4g}" for name, value in zip(self.names, voltages[case]))

        if len(unsettled["floating"]):
            worst = int(unsettled["floating"][0])
            raise SolveError(f"{len(unsettled['floating'])} of {cases} cases have a free node that nothing "
                             f"conducts to; case {worst} has voltages {state(worst)}")
        if len(active):
            worst = int(rows[np.argmax(relative.max(axis=1))])
            where = int(np.argmax(relative.max(axis=1)))
            node = self.names[start + int(np.argmax(relative[where]))]
            raise SolveError(f"{len(active)} of {cases} cases did not settle in {limit} iterations; "
                             f"case {worst} has a relative residual of {relative[where].max():.2e} at {node}, "
                             f"a last step of {np.abs(step[where]).max():.2e} V and voltages {state(worst)}")
        worst = int(failed[0])
        raise SolveError(f"{len(failed)} of {cases} cases still had a growing mode after {PUSH_LIMIT} pushes; "
                         f"case {worst} has voltages {state(worst)}")


def pick_rows(value, rows):
    """Return a per-case value for the chosen cases, or a shared value as it is."""
    array = np.asarray(value, dtype=float)
    if rows is None or array.ndim == 0:
        return array
    return array[rows]


def columns(table):
    """Return model parameters shaped to broadcast over cases x devices."""
    return {name: np.asarray(value, dtype=float)[..., None] for name, value in table.items()}
