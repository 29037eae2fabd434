"""Stick diagram: diffusion ordering with networkx.

Each diffusion row (NMOS, PMOS) is a multigraph: nets are nodes, transistors are edges. A trail
through it is a run of shared diffusion; the fewest trails covering every edge means the fewest
diffusion breaks. CMOS rows are then aligned into columns so that N and P gates on the same net
share one poly line where the two orders agree.
"""
from __future__ import annotations

from collections import Counter
from dataclasses import dataclass
import networkx as nx

from ..spec import Device


def row_graph(devices: list[Device]) -> nx.MultiGraph:
    g = nx.MultiGraph()
    for d in devices:
        g.add_edge(d.s, d.d, key=d.name, dev=d)
    return g


def trails(devices: list[Device], limit: int = 400, extra: int = 0) -> list[list]:
    """Covers of the row graph by trails, fewest trails first (extra: that many more breaks).

    A cover is a list of trails; a trail is [net, dev, net, dev, ..., net]."""
    if not devices:
        return [[]]
    g = row_graph(devices)
    odd = sum(1 for n in g.nodes if g.degree(n) % 2)
    fewest = max(nx.number_connected_components(g), odd // 2)
    by_name = {d.name: d for d in devices}
    found: list[list] = []

    edges = [(d.s, d.d, d.name) for d in devices]

    def reachable(cover, used, k) -> bool:
        """Can the unused edges still be covered: the current trail goes on from its end, and at
        most k trails in all? The least count of trails that cover a graph is, per connected part
        with edges, half its odd nodes or 1; the current trail's end counts as the start of one
        (an edge to it from a node of degree 1). A branch refused here finds no cover, so the
        covers found and their order stay as without it; it spares the search the orderings of
        parallel fingers (the bias cell's replica tails) where no cover is left."""
        parent: dict = {}

        def root(x):
            while parent.setdefault(x, x) != x:
                x = parent[x]
            return x
        deg = Counter()
        for a, b, key in edges + [(None, cover[-1][-1], None)]:
            if key is not None and key in used:
                continue
            deg[a] += 1
            deg[b] += 1
            parent[root(a)] = root(b)
        odd = Counter(root(n) for n, v in deg.items() if v % 2)
        need = sum(max(1, odd[r] // 2) for r in {root(n) for n in deg})
        return need <= k - len(cover) + 1

    def search(cover, used, k):
        if len(found) >= limit:
            return
        if len(used) == len(devices):
            found.append([list(t) for t in cover])
            return
        if not reachable(cover, used, k):
            return
        trail = cover[-1]
        for _, other, key in list(g.edges(trail[-1], keys=True)):
            if key not in used:
                used.add(key)
                trail.extend([by_name[key], other])
                search(cover, used, k)
                del trail[-2:]
                used.discard(key)
        if len(cover) < k:  # end this trail (a diffusion break) and start another
            for n in g.nodes:
                if any(key not in used for _, _, key in g.edges(n, keys=True)):
                    cover.append([n])
                    search(cover, used, k)
                    cover.pop()

    for k in range(fewest + extra, len(devices) + 1):
        for start in g.nodes:
            search([[start]], set(), k)
        if found:
            break
    seen, out = set(), []
    for cover in found:  # a trail and its reverse are the same diffusion
        key = tuple(sorted(_sig(t) for t in cover))
        if key not in seen:
            seen.add(key)
            out.append(cover)
    return out


def _sig(trail):
    fwd = tuple(x if isinstance(x, str) else x.name for x in trail)
    return min(fwd, fwd[::-1])


@dataclass
class Slot:
    """One column of the stick diagram: a contact (nets per row) or a gate (devices per row)."""
    kind: str                 # contact | gate
    n: object = None          # net name (contact) or Device (gate) in the NMOS row; None if empty
    p: object = None

    def row(self, r: str):
        return self.n if r == "n" else self.p


def _flat(cover):
    """Trails of one row joined with breaks: a list of ('c', net) / ('g', dev) / ('break',)."""
    seq = []
    for i, t in enumerate(cover):
        if i:
            seq.append(("break",))
        for j, x in enumerate(t):
            seq.append(("c", x) if j % 2 == 0 else ("g", x))
    return seq


def columns(n_cover, p_cover) -> list[list[Slot]] | None:
    """Align an NMOS cover with a PMOS cover. Where both rows show the same gate net in the same
    order the gates share a column; otherwise the rows are staggered. Returns candidate slot lists."""
    n_seq, p_seq = _flat(n_cover), _flat(p_cover)
    out = []
    if [x[1].g for x in n_seq if x[0] == "g"] == [x[1].g for x in p_seq if x[0] == "g"] \
            and [x[0] for x in n_seq] == [x[0] for x in p_seq]:
        slots = []
        for a, b in zip(n_seq, p_seq):
            if a[0] == "break":
                slots.append(Slot("break"))
            else:
                slots.append(Slot("contact" if a[0] == "c" else "gate", a[1], b[1]))
        out.append(slots)
    # staggered: the N row then the P row, sharing the last N contact column with the first P one
    for first, second in ((n_seq, p_seq), (p_seq, n_seq)):
        if not first or not second:
            continue
        slots = []
        fr, sr = ("n", "p") if first is n_seq else ("p", "n")
        for x in first[:-1]:
            slots.append(_mk(x, fr))
        last, head = first[-1], second[0]
        shared = Slot("contact")
        setattr(shared, fr, last[1])
        setattr(shared, sr, head[1])
        slots.append(shared)
        for x in second[1:]:
            slots.append(_mk(x, sr))
        out.append(slots)
    return out


def _mk(x, r):
    if x[0] == "break":
        return Slot("break")
    s = Slot("contact" if x[0] == "c" else "gate")
    setattr(s, r, x[1])
    return s


def candidates(devices: list[Device], max_candidates: int = 64):
    """Slot lists for a complementary cell, best (fewest breaks, most shared gates) first."""
    n_devs = [d for d in devices if d.is_n]
    p_devs = [d for d in devices if not d.is_n]
    res = []
    for nc in trails(n_devs):
        for pc in trails(p_devs):
            for slots in columns(nc, pc) or []:
                breaks = sum(1 for s in slots if s.kind == "break")
                res.append((breaks, len(slots), slots))
            if len(res) > max_candidates * 4:
                break
    res.sort(key=lambda t: (t[0], t[1]))
    return [r[2] for r in res[:max_candidates]]

