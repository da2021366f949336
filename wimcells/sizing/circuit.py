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
PERTURBATION = 1e-6
SHORT_CONDUCTANCE = 1e-3


class SolveError(RuntimeError):
    """A network that did not settle within the iteration limit."""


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
    straps that a mask turns on per case, for bypassed series fingers.
    Every body sits at the node named `body`, VDD in the layout.
    """

    fixed: list
    free: list
    devices: list = field(default_factory=list)
    shorts: list = field(default_factory=list)
    body: str = "VDD"

    def __post_init__(self):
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
        copy.devices = [Device(device.kind, device.drain, device.gate, device.source, tile(device.count))
                        for device in self.devices]
        copy.shorts = [(first, second, tile(mask)) for first, second, mask in self.shorts]
        return copy

    def compiled(self):
        """Return the devices grouped by type as index arrays, made again when devices are added.

        Each type has the drain, gate and source index of every device and
        their counts as an array of cases x devices (one row where no count
        varies). `into` and `entries` give the node of every current and the
        matrix entry of every slope in the order in which they are summed,
        so that one bincount adds them in that order at every node and entry.
        """
        key = (len(self.devices), len(self.names))
        if getattr(self, "_compiled_key", None) == key:
            return self._compiled
        size = len(self.names)
        start = self.first_free
        free = size - start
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

        # Sum the straps last, each into its two nodes
        shorts = np.array([[self.index[first], self.index[second]] for first, second, _ in self.shorts],
                          dtype=int).reshape(-1, 2)
        into += [shorts.ravel()]
        first, second = shorts[:, 0], shorts[:, 1]
        entries += [(np.stack([first, first, second, second], axis=1).ravel(),
                     np.stack([first, second, second, first], axis=1).ravel())]
        masks = [np.asarray(mask, dtype=float) for _, _, mask in self.shorts]
        cases = max([mask.size for mask in masks], default=1)
        straps = {"first": first, "second": second,
                  "masks": np.column_stack([np.broadcast_to(mask, (cases,)) for mask in masks]) if masks else None}

        # Keep only the slopes between free nodes, which are the entries that the solver reads
        rows = np.concatenate([row for row, _ in entries])
        targets = np.concatenate([column for _, column in entries])
        wanted = (rows >= start) & (targets >= start)
        self._compiled = {"kinds": kinds, "straps": straps, "into": np.concatenate(into), "entry_mask": wanted,
                          "entries": (rows[wanted] - start) * free + (targets[wanted] - start),
                          "size": size, "free": free}
        self._compiled_key = key
        return self._compiled

    def evaluate(self, voltages, models, thermal_voltage, rows=None):
        """Return the currents into every node, the sum of magnitudes there, and each device's own currents.

        The own currents (channel and junctions, per unit finger) are what
        jacobian() needs at the same voltages, so that it need not repeat them.
        """
        compiled = self.compiled()
        cases, size = voltages.shape
        body = voltages[:, self.index[self.body]][:, None]
        thermal = np.asarray(thermal_voltage, dtype=float)[..., None]
        into, scale, own = [], [], {}
        for kind, group in compiled["kinds"].items():
            params = columns(models[kind])
            count = pick_rows(group["counts"], rows if len(group["counts"]) > 1 else None)
            vd, vg, vs = (voltages[:, group["terminals"][:, position]] for position in range(3))
            current = fit.channel(params, kind, vd, vg, vs, body, thermal)
            leaks = [fit.junction(params, kind, voltage, body, thermal) for voltage in (vd, vs)]
            channel = count * current
            diodes = [count * leak for leak in leaks]
            channel, diodes[0], diodes[1] = np.broadcast_arrays(channel, diodes[0], diodes[1])
            into += [-channel, channel, -diodes[0], -diodes[1]]
            magnitude = np.abs(channel)
            scale += [magnitude, magnitude, np.abs(diodes[0]), np.abs(diodes[1])]
            own[kind] = (current, leaks[0], leaks[1])
        straps = compiled["straps"]
        if straps["masks"] is not None:
            masks = pick_rows(straps["masks"], rows if len(straps["masks"]) > 1 else None)
            flow = SHORT_CONDUCTANCE * masks * (voltages[:, straps["first"]] - voltages[:, straps["second"]])
            into.append(np.stack([-flow, flow], axis=2).reshape(cases, -1))
            magnitude = np.abs(flow)
            scale.append(np.stack([magnitude, magnitude], axis=2).reshape(cases, -1))
        bins = (np.arange(cases)[:, None] * size + compiled["into"]).ravel()
        total = cases * size
        return (np.bincount(bins, np.concatenate(into, axis=1).ravel(), total).reshape(cases, size),
                np.bincount(bins, np.concatenate(scale, axis=1).ravel(), total).reshape(cases, size), own)

    def currents(self, voltages, models, thermal_voltage, rows=None):
        """Return the current into every node and the sum of magnitudes there.

        `rows` picks the cases of the batch that `voltages` holds, for counts
        and straps that vary over the batch.
        """
        into, scale, _ = self.evaluate(voltages, models, thermal_voltage, rows)
        return into, scale

    def jacobian(self, voltages, models, thermal_voltage, rows=None, own=None):
        """Return d(current into free node)/d(free node voltage), by device.

        `own` takes the devices' own currents at these voltages from evaluate(),
        which are then not computed again.
        """
        compiled = self.compiled()
        cases = voltages.shape[0]
        free = compiled["free"]
        body = voltages[:, self.index[self.body]][:, None]
        thermal = np.asarray(thermal_voltage, dtype=float)[..., None]
        slopes = []
        for kind, group in compiled["kinds"].items():
            params = columns(models[kind])
            count = pick_rows(group["counts"], rows if len(group["counts"]) > 1 else None)
            base = [voltages[:, group["terminals"][:, position]] for position in range(3)]
            if own is None:
                current = fit.channel(params, kind, *base, body, thermal)
                leaks = [fit.junction(params, kind, base[side], body, thermal) for side in (0, 2)]
            else:
                current, *leaks = own[kind]

            # Differentiate the channel by each terminal, all three steps in one call
            moved = [np.stack([base[position] + PERTURBATION if step == position else base[position]
                               for step in range(3)]) for position in range(3)]
            stepped = fit.channel(params, kind, *moved, body, thermal)
            for position in range(3):
                slope = np.broadcast_to(count * (stepped[position] - current) / PERTURBATION, base[0].shape)
                slopes += [-slope, slope]

            # Differentiate the junctions of drain and source
            stepped = fit.junction(params, kind, np.stack([base[0], base[2]]) + PERTURBATION, body, thermal)
            for side, leak in enumerate(leaks):
                slope = count * (stepped[side] - leak) / PERTURBATION
                slopes.append(-np.broadcast_to(slope, base[0].shape))
        straps = compiled["straps"]
        if straps["masks"] is not None:
            masks = pick_rows(straps["masks"], rows if len(straps["masks"]) > 1 else None)
            conductance = np.broadcast_to(SHORT_CONDUCTANCE * masks, (cases, len(straps["first"])))
            slopes.append(np.stack([-conductance, conductance, -conductance, conductance], axis=2).reshape(cases, -1))
        values = np.concatenate(slopes, axis=1)[:, compiled["entry_mask"]]
        bins = (np.arange(cases)[:, None] * (free * free) + compiled["entries"]).ravel()
        return np.bincount(bins, values.ravel(), cases * free * free).reshape(cases, free, free)

    def settle(self, voltages, models, thermal_voltage, supply, limit=ITERATION_LIMIT, clamp=(), strict=True,
               inertia=START_INERTIA):
        """Return the state that each case settles to from `voltages`.

        The free nodes move by pseudo-transient continuation with equal node
        capacitances, so a case that starts in the basin of one stable state
        ends in it, and a branch that vanishes falls to the next stable state
        as a real sweep would. A case that has not settled within `limit`
        iterations raises SolveError, or with `strict` false comes back as NaN.
        Nodes in `clamp` are first held at their start voltages while the
        rest settle, as an .ic would hold them. A sweep that starts each point
        from the last may pass a small `inertia`, since it starts near a state.
        """
        if clamp:
            held = [self.index[name] - self.first_free for name in clamp]
            voltages = self.settle_held(voltages, models, thermal_voltage, supply, limit, held, strict, inertia)
        return self.settle_held(voltages, models, thermal_voltage, supply, limit, [], strict, inertia)

    def settle_held(self, voltages, models, thermal_voltage, supply, limit, held, strict=True,
                    inertia=None):
        voltages = np.array(voltages, dtype=float)
        cases = voltages.shape[0]
        start = self.first_free
        supply = np.broadcast_to(np.asarray(supply, dtype=float), (cases,))
        thermal_voltage = np.broadcast_to(np.asarray(thermal_voltage, dtype=float), (cases,))
        free_mask = np.ones(len(self.names) - start)
        free_mask[held] = 0
        inertia = np.full(cases, START_INERTIA if inertia is None else inertia)
        active = np.arange(cases)
        kicked = np.zeros(cases, dtype=bool)
        carried = None
        taken = None

        for _ in range(limit):
            # Work on the cases that have not settled yet
            # Their currents carry over from the last step unless a kick moved them.
            # The set of cases only shrinks between kicks, so its size tells when to take their models again.
            rows = active
            part = voltages[rows]
            if taken != len(rows):
                part_models = {kind: {name: value[rows] for name, value in table.items()}
                               for kind, table in models.items()}
                part_thermal = thermal_voltage[rows]
                part_supply = supply[rows][:, None]
                taken = len(rows)
            if carried is None:
                into, scale, own = self.evaluate(part, part_models, part_thermal, rows)
            else:
                into, scale, own = carried
            residual = into[:, start:] * free_mask
            matrix = self.jacobian(part, part_models, part_thermal, rows, own)

            # Take one damped Newton step of the pseudo-transient
            # Each node's inertia follows its own conductance, because the
            # straps of bypassed fingers are a million times stiffer than a finger.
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

            # Judge the new state, and take back steps that raised the scaled residual
            new_into, new_scale, new_own = self.evaluate(trial, part_models, part_thermal, rows)
            new_residual = new_into[:, start:] * free_mask
            old_norm = np.linalg.norm(residual / diagonal, axis=1) + 1e-30
            new_norm = np.linalg.norm(new_residual / diagonal, axis=1) + 1e-30
            rejected = new_norm > REJECT_RATIO * old_norm
            trial[rejected] = part[rejected]
            new_into[rejected] = into[rejected]
            new_residual[rejected] = residual[rejected]
            new_scale[rejected] = scale[rejected]
            step[rejected] = np.inf
            if rejected.any():
                new_own = {kind: tuple(np.where(rejected[:, None], before, after)
                                       for before, after in zip(own[kind], new_own[kind])) for kind in own}
            voltages[rows] = trial
            relative = np.abs(new_residual) / (new_scale[:, start:] + 1e-30)
            largest_step = np.abs(step).max(axis=1)
            settled = (largest_step < CONVERGED_VOLTAGE) & (relative.max(axis=1) < CONVERGED_RESIDUAL)

            # Accept a Newton step below rounding where straps leave a residual of rounding
            settled |= (largest_step < ROUNDING_STEP) & (inertia[rows] < 1e-3)

            # Shrink the inertia where the scaled residual falls, and hold it back where Newton overshot
            shrink = 0.8 * np.clip(new_norm / old_norm, 0.1, 4.0)
            inertia[rows] = np.clip(inertia[rows] * np.where(clipped | rejected, 4.0, shrink), 1e-12, 1e6)
            active = rows[~settled]
            carried = (new_into[~settled], new_scale[~settled],
                       {kind: tuple(value[~settled] for value in values) for kind, values in new_own.items()})
            if len(active):
                continue

            # Kick cases that settled on an unstable state along its growing mode
            if held:
                return voltages
            # Only cases not kicked yet can be kicked, so only theirs are decomposed.
            unkicked = np.flatnonzero(~kicked)
            if not len(unkicked):
                return voltages
            matrix = self.jacobian(voltages[unkicked], {kind: {name: value[unkicked] for name, value in table.items()}
                                                        for kind, table in models.items()},
                                   thermal_voltage[unkicked], unkicked)

            # Rule out a growing mode where the symmetric part of the matrix is negative definite
            # Every eigenvalue's real part lies below the symmetric part's largest
            # eigenvalue, and a margin of 1e-12 of the largest entry covers the
            # rounding of both decompositions, so eig would find no growing mode there.
            bound = np.linalg.eigvalsh((matrix + np.swapaxes(matrix, 1, 2)) / 2).max(axis=1)
            unsure = np.flatnonzero(~(bound < -STABLE_MARGIN * np.abs(matrix).max(axis=(1, 2))))
            if not len(unsure):
                return voltages
            values, vectors = np.linalg.eig(matrix[unsure])
            grows = values.real.max(axis=1) > 0
            if not grows.any():
                return voltages
            growing = np.zeros(cases, dtype=bool)
            growing[unkicked[unsure[grows]]] = True
            kicked |= growing
            mode = vectors[np.flatnonzero(grows), :, values.real[grows].argmax(axis=1)].real
            mode /= np.abs(mode).max(axis=1, keepdims=True) + 1e-30
            voltages[growing, start:] += KICK_RATIO * supply[growing, None] * mode
            inertia[growing] = START_INERTIA
            active = np.flatnonzero(growing)
            carried = None
            taken = None

        if not strict:
            voltages[active] = np.nan
            return voltages
        worst = int(rows[np.argmax(relative.max(axis=1))])
        where = int(np.argmax(relative.max(axis=1)))
        node = self.names[start + int(np.argmax(relative[where]))]
        raise SolveError(f"{len(active)} of {cases} cases did not settle in {limit} iterations; "
                         f"case {worst} has a relative residual of {relative[where].max():.2e} at {node}, "
                         f"a last step of {np.abs(step[where]).max():.2e} V and voltages "
                         + " ".join(f"{name}={value:.4g}" for name, value in zip(self.names, voltages[worst])))


def pick_rows(value, rows):
    """Return a per-case value for the chosen cases, or a shared value as it is."""
    array = np.asarray(value, dtype=float)
    if rows is None or array.ndim == 0:
        return array
    return array[rows]


def columns(table):
    """Return model parameters shaped to broadcast over cases x devices."""
    return {name: np.asarray(value, dtype=float)[..., None] for name, value in table.items()}
