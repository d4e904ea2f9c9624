# Cell logic and arcs

from dataclasses import dataclass
from itertools import combinations, product


class LogicError(Exception):
    pass


SENSES = ("positive_unate", "negative_unate")


@dataclass(frozen=True)
class Arc:
    cell: str
    pin: str
    output: str
    side: tuple
    sense: str
    # Every output's level with the pin low and with it high: ((output, low, high), ...)
    starts: tuple = ()

    @property
    def when(self):
        if not self.side:
            return None
        return " * ".join(name if value else "!" + name for name, value in self.side)

    @property
    def label(self):
        state = ",".join(f"{name}={value}" for name, value in self.side)
        return f"{self.pin}->{self.output}" + (f"[{state}]" if state else "")

    @property
    def levels(self):
        return dict(self.side)

    def start_levels(self, input_edge):
        """Each output's level where an input edge of the pin starts, as the truth table gives it.

        An arc made without its truth table knows its own output only, from its sense.
        """
        pin_high = input_edge == "fall"
        if self.starts:
            return {output: high if pin_high else low for output, low, high in self.starts}
        return {self.output: int(pin_high == (self.sense == "positive_unate"))}

    def start_vector(self, input_edge):
        state = ", ".join(f"{name}={value}" for name, value in self.side)
        return f"{self.pin}={int(input_edge == 'fall')}" + (f", {state}" if state else "")


@dataclass
class CellLogic:
    name: str
    inputs: list
    outputs: list
    table: dict
    functions: dict
    arcs: list


def vectors(inputs):
    """Every input vector, first input as the most significant bit."""
    return [dict(zip(inputs, bits)) for bits in product((0, 1), repeat=len(inputs))]


def read_levels(cell, inputs, outputs, rows, vsupply):
    """Turn output voltages per vector into logic levels; a level near mid-rail is an error."""
    table = {output: [] for output in outputs}
    expected = len(vectors(inputs))
    if len(rows) != expected:
        raise LogicError(f"{cell}: truth table has {len(rows)} rows, expected {expected}")
    for index, row in enumerate(rows):
        if len(row) != len(outputs):
            raise LogicError(f"{cell}: vector {index} has {len(row)} outputs, expected {len(outputs)}")
        for output, volts in zip(outputs, row):
            if volts > 0.9 * vsupply:
                table[output].append(1)
            elif volts < 0.1 * vsupply:
                table[output].append(0)
            else:
                raise LogicError(
                    f"{cell}: output {output} at {volts:.3f} V for vector {index}, "
                    f"not within 10% of a rail")
    return table


# Minimal sum of products

def _implicants(minterms, width):
    terms = {tuple((m >> (width - 1 - bit)) & 1 for bit in range(width)) for m in minterms}
    primes = set()
    while terms:
        merged = set()
        used = set()
        for first, second in combinations(sorted(terms, key=str), 2):
            diff = [i for i in range(width) if first[i] != second[i]]
            if len(diff) == 1 and None not in (first[diff[0]], second[diff[0]]):
                term = list(first)
                term[diff[0]] = None
                merged.add(tuple(term))
                used.update((first, second))
        primes.update(terms - used)
        terms = merged
    return primes


def _covers(term, minterm, width):
    bits = [(minterm >> (width - 1 - bit)) & 1 for bit in range(width)]
    return all(value is None or value == bit for value, bit in zip(term, bits))


def _literal_count(cover):
    return sum(sum(value is not None for value in term) for term in cover)


def minimal_cover(minterms, width):
    primes = sorted(_implicants(minterms, width), key=lambda t: (sum(v is not None for v in t), str(t)))
    best = None
    for size in range(1, len(primes) + 1):
        for cover in combinations(primes, size):
            if all(any(_covers(term, m, width) for term in cover) for m in minterms):
                if best is None or _literal_count(cover) < _literal_count(best):
                    best = cover
        if best is not None:
            return list(best)
    return []


def sum_of_products(inputs, column):
    width = len(inputs)
    minterms = [index for index, value in enumerate(column) if value]
    if not minterms:
        return "0"
    if len(minterms) == len(column):
        return "1"
    products = []
    for term in minimal_cover(minterms, width):
        literals = [name if value else "!" + name for name, value in zip(inputs, term) if value is not None]
        products.append("(" + " * ".join(literals) + ")")
    return " + ".join(products)


def parity_form(inputs, column):
    """An XOR string where the output is the parity of some inputs, else None."""
    width = len(inputs)
    for size in range(2, width + 1):
        for chosen in combinations(range(width), size):
            for invert in (0, 1):
                matches = True
                for index, value in enumerate(column):
                    bits = [(index >> (width - 1 - bit)) & 1 for bit in range(width)]
                    if (sum(bits[i] for i in chosen) + invert) % 2 != value:
                        matches = False
                        break
                if matches:
                    body = " ^ ".join(inputs[i] for i in chosen)
                    return f"!({body})" if invert else f"({body})"
    return None


def function_string(inputs, column):
    sop = sum_of_products(inputs, column)
    parity = parity_form(inputs, column)
    if parity is not None and len(parity) < len(sop):
        return parity
    return sop


# Arcs

def find_arcs(cell, inputs, outputs, table):
    arcs = []
    for output in outputs:
        column = table[output]
        for pin in inputs:
            others = [name for name in inputs if name != pin]
            for values in product((0, 1), repeat=len(others)):
                state = dict(zip(others, values))
                low = column[_index(inputs, {**state, pin: 0})]
                high = column[_index(inputs, {**state, pin: 1})]
                if low == high:
                    continue
                sense = "positive_unate" if high else "negative_unate"
                starts = tuple((name, table[name][_index(inputs, {**state, pin: 0})],
                                table[name][_index(inputs, {**state, pin: 1})]) for name in outputs)
                arcs.append(Arc(cell, pin, output, tuple(zip(others, values)), sense, starts))
    return arcs


def _index(inputs, levels):
    index = 0
    for name in inputs:
        index = index * 2 + levels[name]
    return index


def cell_logic(cell, inputs, outputs, table):
    functions = {output: function_string(inputs, table[output]) for output in outputs}
    arcs = find_arcs(cell, inputs, outputs, table)
    for output in outputs:
        if not any(arc.output == output for arc in arcs):
            raise LogicError(f"{cell}: output {output} depends on no input")
    return CellLogic(cell, list(inputs), list(outputs), table, functions, arcs)
