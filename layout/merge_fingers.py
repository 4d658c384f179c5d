"""Merged-finger netlist from Magic's extraction.

Magic writes every finger of a drawn MOS device as its own instance. Equal fingers in
parallel (same model, the same drain, gate, source and body in that order, the same L,
W and nf, the same ad as pd ps) become one instance of m copies. Summing them into one
device of nf fingers is not the same circuit on the kit's models: each instance has one
body network of fixed resistors (rbodymod = 1), and the charge model is not symmetric
in drain and source. Capacitors between the same two nets are summed into one. Every
other line is written as read.

With --pool, fingers of one device join whatever their junctions and orientation (the
same model, gate, body, L, W and nf between the same two nets): the copies' junction
areas and perimeters are summed on each net and shared equally, so every net keeps its
junction capacitance at any voltage. Only the body networks' and the charge model's
finger-to-finger detail is lost, which matters in an RF switch's off-state loss (the
project pools the pairs and the bias network, not the coarse bank's switches).

With --couple-min C, a coupling capacitor under C between two nets that are not rails
(--rails, VDD and VSS unless given) is written as a capacitor of the same value from each
of its nets to the ground net (--ground, VSS unless given): each net keeps its load, and the
circuit matrix loses its many small off-diagonal terms (the bias network's 800 wiring
capacitors, most under 1 fF, cost a fifth of a whole-circuit transient).

Run: python3 layout/merge_fingers.py [--pool] [--couple-min 1f] build/extracted/CELL.spice
     build/merged/CELL.spice
"""
import argparse
import os
import re
import sys

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpfa])?$",
                    re.IGNORECASE)
MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_", re.IGNORECASE)
JUNCTION = ("ad", "as", "pd", "ps")
MOS_PARAMS = {"w", "l", "nf", "m"} | set(JUNCTION)


class NetlistError(ValueError):
    """A line that the merge cannot read."""


def number(text, where):
    """SPICE number with an optional scale suffix."""
    m = NUMBER.match(text.strip())
    if not m:
        raise NetlistError("%s: not a number: %r" % (where, text))
    return float(m.group(1)) * SUFFIX.get((m.group(2) or "").lower(), 1.0)


def fmt(value):
    return "%.10g" % value


def logical_lines(text):
    """Join '+' continuations; yield (line number, line)."""
    out = []
    for k, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip()
        if line.startswith("+"):
            if not out:
                raise NetlistError("line %d: continuation with nothing before it" % k)
            out[-1] = (out[-1][0], out[-1][1] + " " + line[1:].strip())
        else:
            out.append((k, line))
    return out


def split_params(fields, where):
    """Positional fields, then key=value parameters (keys in lower case)."""
    pos, par = [], {}
    for f in fields:
        if "=" in f:
            key, _, val = f.partition("=")
            if not key or not val:
                raise NetlistError("%s: bad parameter %r" % (where, f))
            par[key.lower()] = number(val, where)
        elif par:
            raise NetlistError("%s: positional field %r after parameters" % (where, f))
        else:
            pos.append(f)
    return pos, par


class Mos:
    """One finger as read, or equal fingers in parallel as m copies of one."""

    def __init__(self, name, d, g, s, b, model, par, where):
        self.name, self.d, self.g, self.s, self.b, self.model = name, d, g, s, b, model
        other = sorted(set(par) - MOS_PARAMS)
        if other:
            raise NetlistError("%s: MOS parameter the merge does not carry: %s"
                               % (where, ", ".join(other)))
        self.m = par.get("m", 1.0)
        if self.m < 1 or self.m != round(self.m):
            raise NetlistError("%s: m must be a whole number: %r" % (where, self.m))
        self.w, self.l, self.nf = par["w"], par["l"], par.get("nf", 1.0)
        self.j = {k: par.get(k, 0.0) for k in JUNCTION}

    def key(self):
        # Equal: the same nets in the same order, size and junctions. Each copy keeps
        # its own body network, and BSIM4's charge model is not symmetric in drain and
        # source, so neither unequal junctions nor a swapped finger may join.
        return (self.model.lower(), self.d, self.g, self.s, self.b, fmt(self.l),
                fmt(self.w), fmt(self.nf)) + tuple(fmt(self.j[k]) for k in JUNCTION)

    def pool_key(self):
        # the same device between the same two nets, either way round
        return (self.model.lower(), self.g, self.b, fmt(self.l), fmt(self.w), fmt(self.nf),
                tuple(sorted((self.d, self.s))))

    def add(self, other):
        self.m += other.m

    def pool(self, other):
        """Join another finger of either orientation: junctions summed on each net."""
        if other.d == self.d and other.s == self.s:
            jd, js = (other.j["ad"], other.j["pd"]), (other.j["as"], other.j["ps"])
        elif other.d == self.s and other.s == self.d:
            jd, js = (other.j["as"], other.j["ps"]), (other.j["ad"], other.j["pd"])
        else:
            raise NetlistError("%s and %s: not between the same two nets" % (self.name, other.name))
        total = self.m + other.m
        for key, mine, theirs in (("ad", self.j["ad"], jd[0]), ("pd", self.j["pd"], jd[1]),
                                  ("as", self.j["as"], js[0]), ("ps", self.j["ps"], js[1])):
            self.j[key] = (self.m * mine + other.m * theirs) / total
        self.m = total

    def line(self):
        # m copies each with its own 50 ohm body network (rbdb, rbsb, rbpb), as Magic's
        # fingers. The copies share one mismatch draw, so mult = m tells the kit's model to
        # scale it as for m fingers drawn apart (sigma / sqrt(l w mult)): without it the
        # merged device had sqrt(m) times the mismatch of the fingers it stands for
        return "%s %s %s %s %s %s L=%s W=%s nf=%d ad=%s as=%s pd=%s ps=%s m=%d mult=%d" % (
            self.name, self.d, self.g, self.s, self.b, self.model, fmt(self.l), fmt(self.w),
            round(self.nf), fmt(self.j["ad"]), fmt(self.j["as"]), fmt(self.j["pd"]),
            fmt(self.j["ps"]), round(self.m), round(self.m))


def merge(text, pool=False, couple_min=0.0, ground="VSS", rails=("VDD", "VSS")):
    """Return (merged netlist text, counts) for one Magic netlist."""
    if couple_min and ground not in rails:
        raise NetlistError("the ground net %r must be one of the rails" % ground)
    out = []
    mos, caps = {}, {}
    counts = {"mos_in": 0, "mos_out": 0, "cap_in": 0, "cap_out": 0, "cap_sum": 0.0,
              "cap_grounded": 0, "other": 0}
    depth = 0
    seen_subckt = False
    for k, line in logical_lines(text):
        where = "line %d" % k
        f = line.split()
        if not f or f[0].startswith("*"):
            out.append(line)
            continue
        head = f[0].lower()
        if head == ".subckt":
            if depth:
                raise NetlistError("%s: nested .subckt" % where)
            depth, seen_subckt = 1, True
            out.append(line)
            continue
        if head == ".ends":
            if not depth:
                raise NetlistError("%s: .ends without .subckt" % where)
            out.extend(m.line() for m in mos.values())
            for i, ((a, b), c) in enumerate(caps.items()):
                out.append("Cm%d %s %s %s" % (i, a, b, fmt(c)))
            counts["mos_out"] += len(mos)
            counts["cap_out"] += len(caps)
            mos, caps = {}, {}
            depth = 0
            out.append(line)
            continue
        if head.startswith("."):
            out.append(line)
            continue
        if not depth:
            raise NetlistError("%s: element outside a .subckt: %r" % (where, line))
        if head[0] == "c":
            pos, par = split_params(f[1:], where)
            if len(pos) != 3 or par:
                raise NetlistError("%s: capacitor needs two nets and a value: %r" % (where, line))
            value = number(pos[2], where)
            counts["cap_in"] += 1
            counts["cap_sum"] += value
            if value < couple_min and not set(pos[:2]) & set(rails) and pos[0] != pos[1]:
                # a small coupling: grounded at each end
                counts["cap_grounded"] += 1
                for net in pos[:2]:
                    nets = tuple(sorted((net, ground)))
                    caps[nets] = caps.get(nets, 0.0) + value
                continue
            nets = tuple(sorted(pos[:2]))
            caps[nets] = caps.get(nets, 0.0) + value
            continue
        if head[0] == "x":
            pos, par = split_params(f[1:], where)
            if not pos:
                raise NetlistError("%s: instance with no nets: %r" % (where, line))
            if MOS_MODEL.match(pos[-1]):
                if len(pos) != 5 or "w" not in par or "l" not in par:
                    raise NetlistError("%s: MOS needs d g s b, a model, w and l: %r"
                                       % (where, line))
                m = Mos(f[0], *pos, par, where)
                counts["mos_in"] += 1
                key = m.pool_key() if pool else m.key()
                if key not in mos:
                    mos[key] = m
                elif pool:
                    mos[key].pool(m)
                else:
                    mos[key].add(m)
                continue
            counts["other"] += 1
            out.append(line)
            continue
        if head[0] in "rdlv":
            counts["other"] += 1
            out.append(line)
            continue
        raise NetlistError("%s: unknown element %r" % (where, f[0]))
    if depth:
        raise NetlistError("no .ends for the last .subckt")
    if not seen_subckt:
        raise NetlistError("no .subckt in the netlist")
    if counts["mos_in"] == 0:
        raise NetlistError("no MOS device in the netlist")
    return "\n".join(out) + "\n", counts


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("source", help="Magic's netlist (signoff extract writes build/extracted/CELL.spice)")
    ap.add_argument("target", help="merged netlist to write")
    ap.add_argument("--pool", action="store_true",
                    help="join fingers of either orientation, junctions summed on each net")
    ap.add_argument("--couple-min", default="0",
                    help="ground coupling capacitors under this value (SPICE number, e.g. 1f)")
    ap.add_argument("--ground", default="VSS", help="net that small couplings go to")
    ap.add_argument("--rails", default="VDD,VSS",
                    help="comma list of nets whose capacitors are kept as read")
    args = ap.parse_args(argv)
    with open(args.source) as fh:
        text = fh.read()
    try:
        merged, c = merge(text, pool=args.pool, couple_min=number(args.couple_min, "--couple-min"),
                          ground=args.ground,
                          rails=tuple(r for r in args.rails.split(",") if r))
    except NetlistError as e:
        print("merge_fingers: %s: %s" % (args.source, e), file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(os.path.abspath(args.target)), exist_ok=True)
    with open(args.target, "w") as fh:
        fh.write(merged)
    print("merge_fingers: %s -> %s: MOS %d -> %d, capacitors %d -> %d (%.1f fF; %d couplings "
          "grounded), other instances %d" % (args.source, args.target, c["mos_in"], c["mos_out"],
                                             c["cap_in"], c["cap_out"], c["cap_sum"] * 1e15,
                                             c["cap_grounded"], c["other"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
