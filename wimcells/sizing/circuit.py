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

    def compiled(self):
        """Return the devices grouped by type as index arrays, made again when devices are added.

        Each type has the drain, gate and source index of every device, their
        counts as an array of cases x devices (one row where no count varies),
        and scatter plans that add one value per device into a node or a
        matrix entry without two devices meeting in one step.
        """
        key = (len(self.devices), len(self.names))
        if getattr(self, "_compiled_key", None) == key:
            return self._compiled
        size = len(self.names)
        compiled = {}
        for kind in ("nfet", "pfet"):
            devices = [device for device in self.devices if device.kind == kind]
            if not devices:
                continue
            terminals = np.array([[self.index[node] for node in (device.drain, device.gate, device.source)]
                                  for device in devices])
            counts = [np.asarray(device.count, dtype=float) for device in devices]
            cases = max(count.size for count in counts)
            compiled[kind] = {
                "terminals": terminals,
                "counts": np.column_stack([np.broadcast_to(count, (cases,)) for count in counts]),
                "nodes": {side: scatter(terminals[:, side]) for side in (0, 2)},
                "entries": {(side, position): scatter(terminals[:, side] * size + terminals[:, position])
                            for side in (0, 2) for position in range(3)},
                "diagonal": {side: scatter(terminals[:, side] * (size + 1)) for side in (0, 2)},
            }
        self._compiled, self._compiled_key = compiled, key
        return compiled

    def currents(self, voltages, models, thermal_voltage, rows=None):
        """Return the current into every node and the sum of magnitudes there.

        `rows` picks the cases of the batch that `voltages` holds, for counts
        and straps that vary over the batch.
        """
        into = np.zeros_like(voltages)
        scale = np.zeros_like(voltages)
        body = voltages[:, self.index[self.body]][:, None]
        thermal = np.asarray(thermal_voltage, dtype=float)[..., None]
        for kind, group in self.compiled().items():
            params = columns(models[kind])
            count = pick_rows(group["counts"], rows if len(group["counts"]) > 1 else None)
            vd, vg, vs = (voltages[:, group["terminals"][:, position]] for position in range(3))
            channel = count * fit.channel(params, kind, vd, vg, vs, body, thermal)
            add(into, group["nodes"][0], -channel)
            add(into, group["nodes"][2], channel)
            add(scale, group["nodes"][0], np.abs(channel))
            add(scale, group["nodes"][2], np.abs(channel))
            for side, voltage in ((0, vd), (2, vs)):
                diode = count * fit.junction(params, kind, voltage, body, thermal)
                add(into, group["nodes"][side], -diode)
                add(scale, group["nodes"][side], np.abs(diode))
        for first, second, mask in self.shorts:
            a, b = self.index[first], self.index[second]
            flow = SHORT_CONDUCTANCE * pick_rows(mask, rows) * (voltages[:, a] - voltages[:, b])
            into[:, a] -= flow
            into[:, b] += flow
            scale[:, a] += np.abs(flow)
            scale[:, b] += np.abs(flow)
        return into, scale

    def jacobian(self, voltages, models, thermal_voltage, rows=None):
        """Return d(current into free node)/d(free node voltage), by device."""
        size = len(self.names)
        cases = voltages.shape[0]
        matrix = np.zeros((cases, size * size))
        body = voltages[:, self.index[self.body]][:, None]
        thermal = np.asarray(thermal_voltage, dtype=float)[..., None]
        for kind, group in self.compiled().items():
            params = columns(models[kind])
            count = pick_rows(group["counts"], rows if len(group["counts"]) > 1 else None)
            base = [voltages[:, group["terminals"][:, position]] for position in range(3)]
            current = fit.channel(params, kind, *base, body, thermal)

            # Differentiate the channel by each terminal
            # Fixed terminals get slopes too, in columns that are cut off at the end.
            for position in range(3):
                moved = list(base)
                moved[position] = base[position] + PERTURBATION
                slope = count * (fit.channel(params, kind, *moved, body, thermal) - current) / PERTURBATION
                add(matrix, group["entries"][(0, position)], -slope)
                add(matrix, group["entries"][(2, position)], slope)

            # Differentiate the junctions of drain and source
            for side in (0, 2):
                voltage = base[side]
                slope = count * (fit.junction(params, kind, voltage + PERTURBATION, body, thermal)
                                 - fit.junction(params, kind, voltage, body, thermal)) / PERTURBATION
                add(matrix, group["diagonal"][side], -slope)
        matrix = matrix.reshape(cases, size, size)
        for first, second, mask in self.shorts:
            a, b = self.index[first], self.index[second]
            conductance = SHORT_CONDUCTANCE * pick_rows(mask, rows)
            matrix[:, a, a] -= conductance
            matrix[:, a, b] += conductance
            matrix[:, b, b] -= conductance
            matrix[:, b, a] += conductance
        start = self.first_free
        return matrix[:, start:, start:]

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

        for _ in range(limit):
            # Work on the cases that have not settled yet
            # Their currents carry over from the last step unless a kick moved them.
            rows = active
            part = voltages[rows]
            part_models = {kind: {name: value[rows] for name, value in table.items()} for kind, table in models.items()}
            part_thermal = thermal_voltage[rows]
            part_supply = supply[rows][:, None]
            if carried is None:
                into, scale = self.currents(part, part_models, part_thermal, rows)
            else:
                into, scale = carried
            residual = into[:, start:] * free_mask
            matrix = self.jacobian(part, part_models, part_thermal, rows)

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

            # Accept a Newton step below rounding where straps leave a residual of rounding
            settled |= (largest_step < ROUNDING_STEP) & (inertia[rows] < 1e-3)

            # Shrink the inertia where the scaled residual falls, and hold it back where Newton overshot
            shrink = 0.8 * np.clip(new_norm / old_norm, 0.1, 4.0)
            inertia[rows] = np.clip(inertia[rows] * np.where(clipped | rejected, 4.0, shrink), 1e-12, 1e6)
            active = rows[~settled]
            carried = (new_into[~settled], new_scale[~settled])
            if len(active):
                continue

            # Kick cases that settled on an unstable state along its growing mode
            if held:
                return voltages
            matrix = self.jacobian(voltages, models, thermal_voltage)
            values, vectors = np.linalg.eig(matrix)
            growing = (values.real.max(axis=1) > 0) & ~kicked
            if not growing.any():
                return voltages
            kicked |= growing
            mode = vectors[np.arange(cases), :, values.real.argmax(axis=1)].real
            mode /= np.abs(mode).max(axis=1, keepdims=True) + 1e-30
            voltages[:, start:] += np.where(growing[:, None], KICK_RATIO * supply[:, None] * mode, 0.0)
            inertia[growing] = START_INERTIA
            active = np.flatnonzero(growing)
            carried = None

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


def scatter(targets):
    """Return a plan to add one value per device at `targets` in steps without repeated targets.

    Each step is (targets, devices): the devices whose value goes in, each
    at its own target, so that a fancy-indexed add counts every one.
    """
    steps = []
    remaining = np.arange(len(targets))
    while len(remaining):
        _, first = np.unique(targets[remaining], return_index=True)
        steps.append((targets[remaining[first]], remaining[first]))
        remaining = np.delete(remaining, first)
    return steps


def add(array, plan, values):
    """Add the columns of `values` (cases x devices) into the columns of `array` by a scatter plan."""
    for targets, devices in plan:
        array[:, targets] += values[:, devices]
