"""Transistor networks and their finger order"""

import itertools
from dataclasses import dataclass, replace

from wimcells.kit import check_kind, off_rail


class NetworkError(ValueError):
    """A network that the finger row cannot draw."""


@dataclass(frozen=True)
class Group:
    """One device group of a cell, as the cell description gives it.

    A group is `parallel` branches of `series` unit fingers from net `drain`
    to net `source`. `spare` parallel spares are left out, and `bypassed`
    series fingers of each branch are shorted by a metal strap.
    """

    name: str
    kind: str
    gate: str
    drain: str
    source: str
    parallel: int = 1
    series: int = 1
    spare: int = 0
    bypassed: int = 0


@dataclass(frozen=True)
class Finger:
    """One unit finger: a gate between two diffusion nodes."""

    name: str
    group: str
    kind: str
    gate: str
    left: str
    right: str
    role: str = "active"

    @property
    def shorted(self):
        return self.left == self.right

    def flipped(self):
        return replace(self, left=self.right, right=self.left)


def check_group(group):
    """Stop on a group whose counts cannot be drawn."""
    check_kind(group.kind, where=f"group {group.name}")
    for field in ("parallel", "series"):
        value = getattr(group, field)
        if not isinstance(value, int) or isinstance(value, bool) or value < 1:
            raise NetworkError(f"group {group.name}: {field} must be a whole number of 1 or more, got {value!r}")
    for field in ("spare", "bypassed"):
        value = getattr(group, field)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise NetworkError(f"group {group.name}: {field} must be a whole number of 0 or more, got {value!r}")
    if group.bypassed >= group.series:
        raise NetworkError(f"group {group.name}: {group.bypassed} bypassed of {group.series} series fingers leaves none")


def expand(group, supply="VDD", ground="VSS"):
    """Return the unit fingers of one group, spares last.

    Spares come out with both sides on the group's source. The row placement
    may move a spare's anchor to the drain, where the row ends on that net.
    """
    check_group(group)
    fingers = []

    # Chain the active series fingers of each branch
    active = group.series - group.bypassed
    for branch in range(group.parallel):
        node = group.drain
        for step in range(active):
            nxt = group.source if step == active - 1 else f"{group.name.lower()}_{branch}_{step}"
            fingers.append(Finger(f"{group.name}_{branch}_{step}", group.name, group.kind, group.gate, node, nxt))
            node = nxt

        # Short bypassed fingers onto the source, where their strap lands
        for step in range(active, group.series):
            fingers.append(Finger(f"{group.name}_{branch}_{step}", group.name, group.kind, group.gate,
                                  group.source, group.source, "bypassed"))

    # Add parallel spares, left out
    off = off_rail(group.kind, supply, ground)
    for index in range(group.spare):
        fingers.append(Finger(f"{group.name}_spare{index}", group.name, group.kind, off,
                              group.source, group.source, "spare"))
    return fingers


def check_series_parallel(fingers, terminals, sinks=()):
    """Stop unless the network reduces by series and parallel steps to a forest.

    Nets in `terminals` are never merged away. Shorted fingers carry no
    current and are ignored. Nets in `sinks` are the opposite rail of the
    row, on which only side devices end (ST feedback and cut shunts), and
    each finger reaches its own copy of them. Two side devices from one
    chain to that rail therefore form a ladder and not a loop.
    """
    edges = []
    for index, f in enumerate(fingers):
        if f.shorted:
            continue

        # Give each end on a sink its own copy
        ends = [f"{net}#{index}" if net in sinks else net for net in (f.left, f.right)]
        edges.append(tuple(ends))
    changed = True
    while changed:
        changed = False

        # Merge parallel edges
        seen = {}
        merged = []
        for a, b in edges:
            key = frozenset((a, b))
            if key in seen:
                changed = True
                continue
            seen[key] = True
            merged.append((a, b))
        edges = merged

        # Merge series edges at inner nets of degree two
        degree = {}
        for a, b in edges:
            degree[a] = degree.get(a, 0) + 1
            degree[b] = degree.get(b, 0) + 1
        for net, count in sorted(degree.items()):
            if count != 2 or net in terminals:
                continue
            pair = [e for e in edges if net in e]
            ends = [a if b == net else b for a, b in pair]
            if ends[0] == ends[1] and ends[0] == net:
                continue
            edges = [e for e in edges if net not in e] + [(ends[0], ends[1])]
            changed = True
            break

    # Look for a cycle that survived
    parent = {}

    def root(net):
        while parent.setdefault(net, net) != net:
            net = parent[net]
        return net

    for a, b in edges:
        ra, rb = root(a), root(b)
        if a == b or ra == rb:
            raise NetworkError(
                "network is not series-parallel: a loop through nets "
                f"{', '.join(sorted({a, b}))} remains after series and parallel reduction")
        parent[ra] = rb


def _trails(fingers):
    """Split fingers into the fewest trails that use each finger once."""
    adjacency = {}
    for index, f in enumerate(fingers):
        adjacency.setdefault(f.left, []).append(index)
        adjacency.setdefault(f.right, []).append(index)
    for net in adjacency:
        adjacency[net].sort()

    # Find connected components
    components = []
    unseen = set(adjacency)
    while unseen:
        start = min(unseen)
        stack, members = [start], set()
        while stack:
            net = stack.pop()
            if net in members:
                continue
            members.add(net)
            for index in adjacency[net]:
                f = fingers[index]
                stack.append(f.right if f.left == net else f.left)
        unseen -= members
        components.append(sorted(members))

    trails = []
    for members in components:
        trails.extend(_component_trails(fingers, adjacency, members))
    return trails


def _component_trails(fingers, adjacency, members):
    """Return the fewest trails of one connected component."""
    degree = {net: sum(2 if fingers[i].shorted else 1 for i in adjacency[net]) for net in members}
    odd = [net for net in members if degree[net] % 2]

    # Pair odd nets with virtual edges, then walk an Euler circuit
    virtual = [(odd[i], odd[i + 1]) for i in range(0, len(odd), 2)]
    edges = [(f.left, f.right, index) for index, f in enumerate(fingers)
             if f.left in members]
    edges += [(a, b, -1 - k) for k, (a, b) in enumerate(virtual)]
    incident = {net: [] for net in members}
    for slot, (a, b, _) in enumerate(edges):
        incident[a].append(slot)
        if a != b:
            incident[b].append(slot)
    used = [False] * len(edges)
    start = odd[0] if odd else members[0]
    stack = [(start, None)]
    circuit = []
    while stack:
        net, via = stack[-1]
        while incident[net] and used[incident[net][0]]:
            incident[net].pop(0)
        if incident[net]:
            slot = incident[net].pop(0)
            used[slot] = True
            a, b, _ = edges[slot]
            stack.append((b if a == net else a, slot))
        else:
            stack.pop()
            circuit.append((net, via))
    circuit.reverse()

    # Cut the circuit at virtual edges
    steps = [(circuit[k - 1][0], circuit[k][0], edges[circuit[k][1]][2]) for k in range(1, len(circuit))]
    if virtual:
        first = next(k for k, s in enumerate(steps) if s[2] < 0)
        steps = steps[first + 1:] + steps[:first + 1]
    trails, current = [], []
    for a, b, index in steps:
        if index < 0:
            if current:
                trails.append(current)
            current = []
            continue
        f = fingers[index]
        current.append(f if f.left == a else f.flipped())
    if current:
        trails.append(current)
    return trails


@dataclass
class Island:
    """One diffusion island: nets[k] and nets[k + 1] flank fingers[k]."""

    fingers: list

    @property
    def nets(self):
        return [self.fingers[0].left] + [f.right for f in self.fingers]


def _flip_trail(trail):
    return [f.flipped() for f in reversed(trail)]


def _group_nets(groups):
    return {g.name: (g.drain, g.source) for g in groups}


def place(groups, supply="VDD", ground="VSS", trimmed=frozenset()):
    """Return the merged-style islands of a network and its resolved fingers.

    Active and bypassed fingers follow the fewest trails. Parallel spares go
    to the row ends, each anchored to whichever net of its group the end
    carries, so that a later code changes only metal. A spare that fits no
    end gets an island of its own. `trimmed` names the groups whose spares
    a code straps in; each run of spares holds at most one of them.
    """
    fingers = []
    for group in groups:
        fingers.extend(expand(group, supply, ground))
    main = [f for f in fingers if f.role != "spare"]
    spares = [f for f in fingers if f.role == "spare"]
    nets = _group_nets(groups)
    trails = _trails(main) if main else []

    # Try every order and sense of the trails
    best = None
    for order in itertools.permutations(range(len(trails))):
        for senses in itertools.product((False, True), repeat=len(trails)):
            chain = [(_flip_trail(trails[k]) if s else trails[k]) for k, s in zip(order, senses)]
            islands = _join(chain)
            islands, placed = _attach_spares(islands, spares, nets, trimmed)
            key = (len(islands), [[f.name for f in i.fingers] for i in islands])
            if best is None or key < best[0]:
                best = (key, islands, placed)
    if best is None:
        islands, placed = _attach_spares([], spares, nets, trimmed)
        return islands, main + placed
    _, islands, placed = best
    return islands, main + placed


def _join(chain):
    """Join trails into islands where their end nets meet."""
    islands = []
    for trail in chain:
        if islands and islands[-1].nets[-1] == trail[0].left:
            islands[-1].fingers.extend(trail)
        else:
            islands.append(Island(list(trail)))
    return islands


def _attach_spares(islands, spares, nets, trimmed=frozenset()):
    """Anchor each spare to a row end that carries one of its group's nets.

    A run of spares at a row end holds the spares of at most one group in
    `trimmed`, the groups whose spares some trim code straps in, so that
    strapping any number of them in rewires only metal. No other spare
    joins a run after them, because an odd number of straps moves the net
    under the next spare to the trimmed group's other net. A spare that fits
    no end gets an island of its own, which later spares may join.
    """
    islands = [Island(list(i.fingers)) for i in islands]
    placed = []
    holder = {"left": None, "right": None}
    for spare in spares:
        drain, source = nets[spare.group]
        group = spare.group if spare.group in trimmed else None
        right = islands[-1].nets[-1] if islands else None
        left = islands[0].nets[0] if islands else None
        left_main = bool(islands) and any(f.role != "spare" for f in islands[0].fingers)
        if right in (drain, source) and holder["right"] in (None, group):
            anchored = replace(spare, left=right, right=right)
            islands[-1].fingers.append(anchored)
            holder["right"] = holder["right"] or group
        elif left_main and left in (drain, source) and holder["left"] in (None, group):
            anchored = replace(spare, left=left, right=left)
            islands[0].fingers.insert(0, anchored)
            holder["left"] = holder["left"] or group
        else:
            anchored = replace(spare, left=source, right=source)
            islands.append(Island([anchored]))
            holder["right"] = group
        placed.append(anchored)
    return islands, placed


def non_merged(fingers):
    """Return one island for every finger, in the merged order."""
    return [Island([f]) for f in fingers]


def at_code(islands, groups, bypassed, strapped, supply="VDD", ground="VSS"):
    """Return the islands of a row at a trim code, changing only nets and gates.

    `islands` come from `place` on `groups` drawn with no bypassed finger
    and every spare left out. A code bypasses the last `bypassed[name]`
    series fingers of every branch by joining their inner nets to the
    group's source, and straps the first `strapped[name]` spares of a group
    in, each between its anchor and the group's other net, with its gate on
    the group's input and its name changed from `_spareN` to `_strapN`.
    Every finger keeps its place, so the diffusion and poly of the row stay
    as drawn and only metal changes between codes.
    """
    by_name = {group.name: group for group in groups}
    for name in list(bypassed) + list(strapped):
        if name not in by_name:
            raise NetworkError(f"the code names group {name}, which the row does not have")

    # Join the inner nets of bypassed fingers to their group's source
    renamed = {}
    for name, count in bypassed.items():
        group = by_name[name]
        if group.bypassed:
            raise NetworkError(f"group {name}: the row must be placed with no bypassed finger")
        if count >= group.series:
            raise NetworkError(f"group {name}: a code bypasses {count} of {group.series} series fingers, "
                               f"which leaves none")
        active = group.series - count
        for branch in range(group.parallel):
            for step in range(active - 1, group.series - 1):
                renamed[f"{name.lower()}_{branch}_{step}"] = group.source

    # Choose the spares that the code straps in
    chosen = set()
    for name, count in strapped.items():
        group = by_name[name]
        if count > group.spare:
            raise NetworkError(f"group {name}: a code straps {count} spares in, and the group has {group.spare}")
        chosen.update(f"{name}_spare{index}" for index in range(count))

    def rewire(finger, near):
        """Return a spare set from its net `near` outward, and the net beyond it."""
        group = by_name[finger.group]
        if finger.name not in chosen:
            return replace(finger, gate=off_rail(group.kind, supply, ground), left=near, right=near,
                           role="spare"), near
        if near not in (group.drain, group.source):
            raise NetworkError(f"spare {finger.name} sits on net {near}, which is neither end of group "
                               f"{group.name}, so strapping it in would change the diffusion")
        far = group.source if near == group.drain else group.drain
        name = finger.name.replace("_spare", "_strap")
        return replace(finger, name=name, gate=group.gate, left=near, right=far, role="strapped"), far

    result = []
    for island in islands:
        fingers = [replace(f, left=renamed.get(f.left, f.left), right=renamed.get(f.right, f.right))
                   for f in island.fingers]
        spare = [f.role == "spare" for f in fingers]
        main = [k for k, is_spare in enumerate(spare) if not is_spare]

        # Walk an island of spares alone from its left end
        if not main:
            near = fingers[0].left
            for k, finger in enumerate(fingers):
                fingers[k], near = rewire(finger, near)
            result.append(Island(fingers))
            continue

        # Walk the spares at the right end outward
        near = fingers[main[-1]].right
        for k in range(main[-1] + 1, len(fingers)):
            fingers[k], near = rewire(fingers[k], near)

        # Walk the spares at the left end outward
        near = fingers[main[0]].left
        for k in range(main[0] - 1, -1, -1):
            finger, near = rewire(fingers[k], near)
            fingers[k] = finger.flipped()
        result.append(Island(fingers))

    # Check that every island still chains net to net
    for island in result:
        for left, right in zip(island.fingers, island.fingers[1:]):
            if left.right != right.left:
                raise NetworkError(f"fingers {left.name} and {right.name} no longer share a net at this code")
    return result
