"""Minimal Liberty reader for Yarq's checks: groups, simple and complex attributes.

parse(text) -> Group(kind, args, attrs{name: value or [values]}, groups[])
"""
import re

_TOK = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|(\\\n)|([{}();:,])|([^\s{}();:,"]+))', re.S)


class Group:
    def __init__(self, kind, args):
        self.kind, self.args, self.attrs, self.groups = kind, args, {}, []

    def sub(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or (g.args and g.args[0] == name))]

    def __repr__(self):
        return f"Group({self.kind}, {self.args})"


def tokens(text):
    pos = 0
    out = []
    while pos < len(text):
        m = _TOK.match(text, pos)
        if not m:
            if text[pos:].strip() == "":
                break
            raise ValueError(f"unexpected text at offset {pos}: {text[pos:pos + 30]!r}")
        pos = m.end()
        if m.group(1) or m.group(3):
            continue
        t = m.group(2) or m.group(4) or m.group(5)
        out.append(t)
    return out


def unq(t):
    return t[1:-1] if t.startswith('"') else t


def parse(text):
    toks = tokens(text)
    i = 0

    def group_body(g):
        nonlocal i
        while toks[i] != "}":
            name = toks[i]
            i += 1
            if toks[i] == ":":
                val = toks[i + 1]
                i += 2
                if i < len(toks) and toks[i] == ";":
                    i += 1
                g.attrs[name] = unq(val)
            elif toks[i] == "(":
                i += 1
                args = []
                while toks[i] != ")":
                    if toks[i] != ",":
                        args.append(unq(toks[i]))
                    i += 1
                i += 1
                if toks[i] == "{":
                    i += 1
                    sub = Group(name, args)
                    group_body(sub)
                    g.groups.append(sub)
                else:
                    if toks[i] == ";":
                        i += 1
                    g.attrs[name] = args
            else:
                raise ValueError(f"bad token after {name}: {toks[i]}")
        i += 1

    if toks[0] != "library":
        raise ValueError("not a Liberty library")
    root = Group("root", [])
    group_body_wrapper = ["library"]  # noqa: F841
    toks.append("}")
    group_body(root)
    return root.groups[0]


def table(g):
    """values of a table group as a list of rows of floats; ValueError naming the group when it has no
    values, an empty row or a word that is not a number"""
    rows = g.attrs.get("values")
    if not rows:
        raise ValueError(f"{g.kind} ({', '.join(g.args)}): no values")
    if isinstance(rows, str):
        rows = [rows]
    try:
        out = [[float(x) for x in row.split(",")] for row in rows]
    except ValueError as e:
        raise ValueError(f"{g.kind} ({', '.join(g.args)}): values unreadable ({e})")
    return out
