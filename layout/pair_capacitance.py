import sys
from collections import defaultdict

# Twin nets of the two halves, then the booster and prop_fc inner nets that pair by instance name
PAIRS = [("vip", "vin"), ("vop", "von"), ("fp", "fn"), ("xnp", "xnn"), ("ngp", "ngn"), ("pgp", "pgn"),
         ("xfc_svp", "xfc_svn"), ("xfc_snp", "xfc_snn"), ("xfc_stp", "xfc_stn"), ("xfc_sfp", "xfc_sfn")]
PAIRED_PREFIXES = [("xbn_xap_", "xbn_xan_"), ("xbp_xap_", "xbp_xan_")]

# Nets whose coupling into each twin is listed: the switching lines, vcm and the supplies
SHARED = ["en", "enb", "hold", "holdb", "rst", "rstb", "vcm", "vdd", "vss", "vddr"]


class TableError(Exception):
    pass


def read_capacitors(lines):
    """{(a, b): farad} in both orders and {net: total farad} from the C elements of a netlist."""
    coupling, total = defaultdict(float), defaultdict(float)
    for number, line in enumerate(lines, start=1):
        if not line[:1] in ("C", "c"):
            continue
        fields = line.split()
        if len(fields) != 4:
            raise TableError(f"line {number}: {len(fields)} fields in a capacitor, expected 4")
        _, a, b, text = fields
        try:
            value = float(text)
        except ValueError as error:
            raise TableError(f"line {number}: capacitance {text} is no number") from error
        if value < 0:
            raise TableError(f"line {number}: negative capacitance {text}")
        coupling[a, b] += value
        coupling[b, a] += value
        total[a] += value
        total[b] += value
    if not total:
        raise TableError("the netlist holds no capacitor")
    return coupling, total


def pairs_of(total):
    pairs = [pair for pair in PAIRS if pair[0] in total or pair[1] in total]
    for left, right in PAIRED_PREFIXES:
        pairs += [(net, right + net[len(left):]) for net in sorted(total) if net.startswith(left)]
    for a, b in pairs:
        if a not in total or b not in total:
            raise TableError(f"{a if a not in total else b} has no capacitance, its twin has")
    return pairs


def rows(coupling, total):
    """Per pair: (a, b, totals, couplings to each shared net, largest difference, where), in fF."""
    out = []
    for a, b in pairs_of(total):
        totals = (total[a] * 1e15, total[b] * 1e15)
        shared = [(coupling[a, net] * 1e15, coupling[b, net] * 1e15) for net in SHARED]
        differences = [(abs(x - y), net) for (x, y), net in zip([totals] + shared, ["total"] + SHARED)]
        largest, where = max(differences)
        out.append((a, b, totals, shared, largest, where))
    return out


def table(found):
    """An RST list-table in fF: each pair's totals and its largest difference, total or to a shared net."""
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - pair", "     - total (fF)", "     - largest difference (fF)", "     - in"]
    for a, b, totals, _, largest, where in found:
        lines.append(f"   * - {a.replace('_', '.')} / {b.replace('_', '.')}")
        lines.append(f"     - {totals[0]:.1f} / {totals[1]:.1f}")
        lines.append(f"     - {largest:.2f}")
        lines.append(f"     - {where}")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        raise TableError("usage: pair_capacitance.py EXTRACTED.spice")
    try:
        with open(argv[1]) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise TableError(f"cannot read {argv[1]}: {error}") from error
    print(table(rows(*read_capacitors(lines))))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except TableError as error:
        print(f"pair_capacitance: {error}", file=sys.stderr)
        sys.exit(1)
