# Dual-rail words, arcs and side states

import itertools
import re
from dataclasses import dataclass

WORD = re.compile(r"[A-Za-z_]\w*")
TOKEN = re.compile(r"\s*([A-Za-z_]\w*|[()&|!])")

# pair levels as (true rail, false rail)
SPACER, ZERO, ONE = (0, 0), (0, 1), (1, 0)


class LogicError(Exception):
    pass


def tokens(expression):
    found, at = [], 0
    while at < len(expression):
        match = TOKEN.match(expression, at)
        if not match:
            if expression[at:].strip():
                raise LogicError(f"{expression!r} holds a character other than & | ! and parentheses")
            break
        found.append(match[1])
        at = match.end()
    return found


def evaluate(expression, levels):
    """The value of an expression in & | ! and parentheses over pin names, with & before |."""
    stream, at = tokens(expression), 0

    def fail(what):
        raise LogicError(f"{expression!r} is not a well-formed expression: {what}")

    def peek():
        return stream[at] if at < len(stream) else None

    def take():
        nonlocal at
        at += 1
        return stream[at - 1]

    def either():
        value = both()
        while peek() == "|":
            take()
            value = both() or value
        return value

    def both():
        value = single()
        while peek() == "&":
            take()
            value = single() and value
        return value

    def single():
        word = take() if peek() is not None else fail("it ends too soon")
        if word == "!":
            return not single()
        if word == "(":
            value = either()
            if peek() != ")":
                fail("a parenthesis is not closed")
            take()
            return value
        if not WORD.fullmatch(word):
            fail(f"{word!r} stands where a name belongs")
        if word not in levels:
            raise LogicError(f"{expression!r} names {word}, which has no level")
        return bool(levels[word])

    value = either()
    if peek() is not None:
        fail(f"{peek()!r} follows a whole expression")
    return value


def liberty_function(expression):
    return "(" + re.sub(r"\s+", "", expression) + ")"


@dataclass(frozen=True)
class Arc:
    output: str
    related: str
    states: tuple  # each a tuple of (pin, level) for every data rail


def data_rails(cell):
    """The rails of every pair, then any single-rail input (the precharge driver's A)."""
    return [rail for pair in cell.PAIRS for rail in pair] + list(getattr(cell, "INPUTS", ()))


def words(cell):
    """Every legal assignment of the data rails, spacer first, in a fixed order."""
    found = []
    for codes in itertools.product((SPACER, ZERO, ONE), repeat=len(cell.PAIRS)):
        levels = {}
        for (true, false), (true_level, false_level) in zip(cell.PAIRS, codes):
            levels[true], levels[false] = true_level, false_level
        found.append(levels)
    return found


def full_words(cell):
    """Every legal word with no pair at the spacer, in the order of words()."""
    return [word for word in words(cell) if all(word[true] != word[false] for true, false in cell.PAIRS)]


def states(cell):
    """Every assignment of the data rails, illegal codes included, in a fixed order."""
    rails = data_rails(cell)
    return [dict(zip(rails, levels)) for levels in itertools.product((0, 1), repeat=len(rails))]


def output_level(cell, output, levels, clock=1):
    if cell.CLOCK is None:
        return evaluate(cell.FUNCTION[output], levels)
    return evaluate(cell.FUNCTION[output], {**levels, cell.CLOCK: clock})


def clock_arcs(cell):
    """For each output, the words that raise it when the clock rises."""
    return [Arc(output, cell.CLOCK, tuple(tuple(sorted(w.items())) for w in words(cell) if output_level(cell, output, w)))
            for output in cell.FUNCTION]


def data_arcs(cell):
    """For each output and rail, the words with that rail low in which its rise raises the output."""
    found = []
    for output in cell.FUNCTION:
        for rail in data_rails(cell):
            states = []
            for word in words(cell):
                if word[rail] or output_level(cell, output, word):
                    continue
                after = {**word, rail: 1}
                if is_legal(cell, after) and output_level(cell, output, after):
                    states.append(tuple(sorted(word.items())))
            if states:
                found.append(Arc(output, rail, tuple(states)))
    return found


def static_arcs(cell):
    """For each output and rail of a static cell, the states with that rail low in which the output follows it."""
    found = []
    for output in cell.FUNCTION:
        for rail in data_rails(cell):
            follows = [tuple(sorted(state.items())) for state in states(cell)
                       if not state[rail] and not output_level(cell, output, state)
                       and output_level(cell, output, {**state, rail: 1})]
            if follows:
                found.append(Arc(output, rail, tuple(follows)))
    return found


def is_legal(cell, levels):
    return all(not (levels[true] and levels[false]) for true, false in cell.PAIRS)


def check(cell):
    """Every output's function reads only the clock and the data rails, and a clock low gives the spacer."""
    if cell.CLOCK is None:
        return check_static(cell)
    pins = {cell.CLOCK, *data_rails(cell)}
    for output, expression in cell.FUNCTION.items():
        if unknown := set(WORD.findall(expression)) - pins:
            raise LogicError(f"{cell.NAME}: {output} reads {', '.join(sorted(unknown))}, which is no data rail or clock")
        for word in words(cell):
            if output_level(cell, output, word, clock=0):
                raise LogicError(f"{cell.NAME}: {output} is high with {cell.CLOCK} low")


def check_static(cell):
    """Every output of a static cell reads only the data rails and never falls when a rail rises."""
    rails = data_rails(cell)
    for output, expression in cell.FUNCTION.items():
        if unknown := set(WORD.findall(expression)) - set(rails):
            raise LogicError(f"{cell.NAME}: {output} reads {', '.join(sorted(unknown))}, which is no data rail")

        # refuse a negative unate output, since the Liberty writer states every arc positive unate
        for state in states(cell):
            for rail in rails:
                if not state[rail] and output_level(cell, output, state) \
                        and not output_level(cell, output, {**state, rail: 1}):
                    raise LogicError(f"{cell.NAME}: {output} falls when {rail} rises, and only positive unate "
                                     "outputs are written")
