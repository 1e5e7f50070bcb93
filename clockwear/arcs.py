import itertools
import json

from .kitverilog import specify_senses, truth_table


class ArcError(Exception):
    pass


def _combine(first, second):
    difference = [index for index, (a, b) in enumerate(zip(first, second)) if a != b]
    if len(difference) == 1 and "-" not in (first[difference[0]], second[difference[0]]):
        merged = list(first)
        merged[difference[0]] = "-"
        return "".join(merged)
    return None


def _covers(implicant, minterm):
    return all(bit == "-" or bit == other for bit, other in zip(implicant, minterm))


def sum_of_products(inputs, minterms):
    """A minimal sum of products in Liberty syntax, by Quine-McCluskey and a greedy cover."""
    width = len(inputs)
    if not minterms:
        return "0"
    if len(minterms) == 2 ** width:
        return "1"
    terms = {format(term, f"0{width}b") for term in minterms}
    primes = set()
    while terms:
        used, merged = set(), set()
        for first, second in itertools.combinations(sorted(terms), 2):
            combined = _combine(first, second)
            if combined:
                merged.add(combined)
                used.update((first, second))
        primes |= terms - used
        terms = merged
    wanted = {format(term, f"0{width}b") for term in minterms}
    chosen = []
    while wanted:
        best = max(sorted(primes), key=lambda prime: (sum(_covers(prime, term) for term in wanted), prime.count("-")))
        chosen.append(best)
        wanted = {term for term in wanted if not _covers(best, term)}
    products = []
    for prime in sorted(chosen):
        literals = [pin if bit == "1" else f"!{pin}" for pin, bit in zip(inputs, prime) if bit != "-"]
        products.append("(" + "&".join(literals) + ")")
    return " | ".join(products)


def find_arcs(inputs, outputs, table):
    """Timing groups with their side states, and the quiet states in which an input leaves the output alone.

    table maps a vector index (first input most significant) to {output: bit}.
    """
    width = len(inputs)
    result = {}
    for output in outputs:
        minterms = [index for index in range(2 ** width) if table[index][output]]
        groups = {}
        quiet = {pin: [] for pin in inputs}
        for position, pin in enumerate(inputs):
            bit = 1 << (width - 1 - position)
            for index in range(2 ** width):
                if index & bit:
                    continue
                low, high = table[index][output], table[index | bit][output]
                side = {other: (index >> (width - 1 - where)) & 1
                        for where, other in enumerate(inputs) if other != pin}
                if low == high:
                    quiet[pin].append({"side": side, "level": low})
                    continue
                sense = "positive_unate" if high > low else "negative_unate"
                groups.setdefault((pin, sense), []).append(side)
        result[output] = {
            "function": sum_of_products(inputs, minterms),
            "groups": [{"related_pin": pin, "timing_sense": sense, "side_states": sides}
                       for (pin, sense), sides in sorted(groups.items(), key=lambda item: (inputs.index(item[0][0]), item[0][1]))],
            "quiet": quiet,
        }
    return result


def states_table(states):
    inputs = states["inputs"]
    table = {}
    for row in states["vectors"]:
        index = int("".join(str(row["inputs"][pin]) for pin in inputs), 2)
        table[index] = row["outputs"]
    return table


def check_against_verilog(cell, inputs, outputs, table, arcs, verilog):
    problems = []
    reference = truth_table(verilog, cell, inputs, outputs)
    for index in sorted(table):
        if table[index] != reference[index]:
            vector = dict(zip(inputs, format(index, f"0{len(inputs)}b")))
            problems.append(f"inputs {vector}: ngspice gives {table[index]}, the Verilog model {reference[index]}")
    ours = {(group["related_pin"], output, group["timing_sense"])
            for output, entry in arcs.items() for group in entry["groups"]}
    theirs = specify_senses(verilog, cell)
    if ours != theirs:
        problems.append(f"senses {sorted(ours)} against the Verilog model's {sorted(theirs)}")
    if problems:
        raise ArcError(f"{cell}: " + "; ".join(problems))


def run_arcs(config, corner_name, cells):
    for cell in cells:
        states = config.read_states(corner_name, cell)
        table = states_table(states)
        arcs = find_arcs(states["inputs"], states["outputs"], table)
        check_against_verilog(cell, states["inputs"], states["outputs"], table, arcs, [config.kit_path("primitives"), config.kit_path("verilog")])
        path = config.arcs(cell)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps({"cell": cell, "inputs": states["inputs"], "outputs": arcs}, indent=1))
