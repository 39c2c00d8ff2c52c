"""Damaged copies of a Liberty text for the audit's tests: find a group by its path (cell, pin,
timing or internal_power group picked by its attributes, table) by brace matching, and change
one value, a whole table, an attribute, or exchange two groups' bodies. Text in, text out:
nothing here writes into lib/."""
import re


def _close(text, i):
    """Index just past the '}' that closes the '{' at text[i]."""
    depth = 0
    for k in range(i, len(text)):
        if text[k] == "{":
            depth += 1
        elif text[k] == "}":
            depth -= 1
            if depth == 0:
                return k + 1
    raise ValueError("unbalanced braces")


def groups(text, start, end, head):
    """[(start, end)] of the groups directly or indirectly inside text[start:end] whose header
    matches the regex `head` (e.g. r'timing \\(\\)')."""
    out = []
    for m in re.finditer(head + r"\s*\{", text[start:end]):
        s = start + m.start()
        out.append((s, _close(text, start + m.end() - 1)))
    return out


def _attr(body, name):
    m = re.search(rf"\b{name}\s*:\s*\"?([^\";\n]*)\"?\s*;", body)
    return m.group(1).strip() if m else None


def cell(text, name):
    (s, e), = groups(text, 0, len(text), rf"\bcell \({re.escape(name)}\)")
    return s, e


def pin(text, cname, pname):
    """The cell's own pin group (not the one of a scan flop's test_cell)."""
    s, e = cell(text, cname)
    inner = groups(text, s, e, r"\btest_cell \(\)")
    (ps, pe), = [g for g in groups(text, s, e, rf"\bpin \({re.escape(pname)}\)")
                 if not any(a <= g[0] < b for a, b in inner)]
    return ps, pe


def arc(text, cname, pname, group="timing", **attrs):
    """The one `group ()` of the pin whose attributes equal `attrs` (a value None: absent), e.g.
    related_pin='A', when=None, timing_type='setup_rising'."""
    s, e = pin(text, cname, pname)
    found = []
    for gs, ge in groups(text, s, e, rf"\b{group} \(\)"):
        body = text[gs:ge]
        if all(_attr(body, k) == (None if v is None else str(v)) for k, v in attrs.items()):
            found.append((gs, ge))
    if len(found) != 1:
        raise ValueError(f"{cname} {pname} {group} {attrs}: {len(found)} groups match")
    return found[0]


def table(text, span, name):
    s, e = span
    (ts, te), = groups(text, s, e, rf"\b{name} \(\w*\)")
    return ts, te


def values(text, tspan):
    body = text[tspan[0]:tspan[1]]
    m = re.search(r"values\s*\((.*?)\)\s*;", body, re.S)
    rows = [[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]*)"', m.group(1))]
    return rows


def set_values(text, tspan, rows):
    s, e = tspan
    body = text[s:e]
    m = re.search(r"values\s*\((.*?)\)\s*;", body, re.S)
    new = "values ( \\\n" + ", \\\n".join('          "' + ", ".join(f"{v:.7g}" for v in r) + '"' for r in rows) + ");"
    return text[:s] + body[:m.start()] + new + body[m.end():] + text[e:]


def scale_entry(text, tspan, i, j, factor=None, value=None):
    """One table entry times `factor` (or set to `value`); a 1-D table uses i only."""
    rows = values(text, tspan)
    if len(rows) == 1 and j is None:
        rows[0][i] = value if value is not None else rows[0][i] * factor
    else:
        rows[i][j] = value if value is not None else rows[i][j] * factor
    return set_values(text, tspan, rows)


def swap(text, a, b):
    """Exchange the text of two non-overlapping spans (a before b)."""
    (a0, a1), (b0, b1) = sorted([a, b])
    return text[:a0] + text[b0:b1] + text[a1:b0] + text[a0:a1] + text[b1:]


def set_attr(text, span, name, value, quoted=False):
    """Replace attribute `name : ...;` in text[span] (the first one)."""
    s, e = span
    body = text[s:e]
    v = f'"{value}"' if quoted else str(value)
    new, n = re.subn(rf"\b{name}\s*:\s*[^;]*;", f"{name} : {v};", body, count=1)
    if n != 1:
        raise ValueError(f"no attribute {name}")
    return text[:s] + new + text[e:]


def get_attr(text, span, name):
    return _attr(text[span[0]:span[1]], name)
