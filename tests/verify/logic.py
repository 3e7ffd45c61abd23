"""Boolean functions of Liberty `function` and `when` strings, evaluated by the bench's own parser.

Liberty operators: ! (prefix) and ' (postfix) invert, ^ xor, & * and juxtaposition and, | + or, constants
0 and 1, parentheses. Precedence, high to low: inversion, ^, &, | (the Liberty reference manual's order).
compile_fn(text, where) -> (evaluate(dict name -> 0/1) -> 0/1, sorted list of names used).
"""
import itertools
import re

_TOK = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|([!'^&*|+()]))")


class FnError(Exception):
    pass


def _lex(text, where):
    pos, out = 0, []
    text = text.strip()
    while pos < len(text):
        m = _TOK.match(text, pos)
        if not m or m.end() == pos:
            raise FnError(f"{where}: cannot read function '{text}' at '{text[pos:]}'")
        pos = m.end()
        if m.group(1):
            out.append(("name", m.group(1)))
        elif m.group(2):
            out.append(("const", int(m.group(2))))
        else:
            out.append(("op", m.group(3)))
    return out


def compile_fn(text, where):
    toks = _lex(text, where)
    k = 0
    names = set()

    def peek():
        return toks[k] if k < len(toks) else ("end", None)

    def take():
        nonlocal k
        k += 1
        return toks[k - 1]

    def p_or():
        a = p_and()
        while peek() in (("op", "|"), ("op", "+")):
            take()
            b = p_and()
            a = (lambda x, y: lambda v: x(v) | y(v))(a, b)
        return a

    def starts_operand(t):
        return t[0] in ("name", "const") or t in (("op", "!"), ("op", "("))

    def p_and():
        a = p_xor()
        while peek() in (("op", "&"), ("op", "*")) or starts_operand(peek()):
            if peek()[0] == "op" and peek()[1] in "&*":
                take()
            b = p_xor()
            a = (lambda x, y: lambda v: x(v) & y(v))(a, b)
        return a

    def p_xor():
        a = p_not()
        while peek() == ("op", "^"):
            take()
            b = p_not()
            a = (lambda x, y: lambda v: x(v) ^ y(v))(a, b)
        return a

    def p_not():
        if peek() == ("op", "!"):
            take()
            a = p_not()
            return lambda v: 1 - a(v)
        a = p_atom()
        while peek() == ("op", "'"):
            take()
            a = (lambda x: lambda v: 1 - x(v))(a)
        return a

    def p_atom():
        if k >= len(toks):
            raise FnError(f"{where}: '{text}' ends early")
        t = take()
        if t[0] == "name":
            names.add(t[1])
            return lambda v, n=t[1]: v[n]
        if t[0] == "const":
            return lambda v, c=t[1]: c
        if t == ("op", "("):
            a = p_or()
            if k >= len(toks) or take() != ("op", ")"):
                raise FnError(f"{where}: unbalanced '(' in '{text}'")
            return a
        raise FnError(f"{where}: unexpected {t[1]!r} in '{text}'")

    if not toks:
        raise FnError(f"{where}: empty function")
    f = p_or()
    if k != len(toks):
        raise FnError(f"{where}: unexpected {toks[k][1]!r} in '{text}'")
    return f, sorted(names)


def states(names):
    """Every assignment of names (0/1), in counting order (first name most significant)."""
    for bits in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, bits))


def sensitising(f, inputs, pin):
    """States of the other inputs (all of them) under which pin toggles f: list of (state, +1|-1),
    +1 when the output follows the pin (rises with it), -1 when it inverts."""
    others = [x for x in inputs if x != pin]
    out = []
    for s in states(others):
        lo, hi = f({**s, pin: 0}), f({**s, pin: 1})
        if lo != hi:
            out.append((s, 1 if hi else -1))
    return out


def sense_of(sens):
    pol = {p for _, p in sens}
    return {frozenset([1]): "positive_unate", frozenset([-1]): "negative_unate"}.get(frozenset(pol), "non_unate")
