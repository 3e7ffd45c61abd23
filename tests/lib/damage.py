"""Damaged copies of a check's input, and the verdict of a check run on one.

A check that cannot run fails. So each gate of tests/suites and tests/verify has cases that remove or
garble its input and must fail. A case runs the suite's own check on a damaged copy written in the
suite's work folder (never on the real file: suites run side by side), with the check's PASS/FAIL lines
captured so that they do not reach the runner's totals, and prints one line:
  PASS input_<gate>_<how>: fails as it should (<the check's first FAIL line or error>)
  FAIL input_<gate>_<how>: <why the case did not fail as it should>
Each damage raises Unchanged when it leaves the text as it was, so a case cannot go stale silently.
"""
import contextlib
import io
import os
import re


class Unchanged(Exception):
    pass


def _changed(old, new, what):
    if new == old:
        raise Unchanged(f"{what}: the damage changed nothing")
    return new


def truncated(text):
    """The first half of the lines (a run cut short)."""
    lines = text.splitlines(keepends=True)
    return _changed(text, "".join(lines[:len(lines) // 2]), "truncated")


def section_deleted(text, start, end=None):
    """Without the lines from the first line matching regex start up to (not including) the next line
    matching regex end after it (to the end of the text when end is None or never matches)."""
    lines = text.splitlines(keepends=True)
    i = next((k for k, ln in enumerate(lines) if re.search(start, ln)), None)
    if i is None:
        raise Unchanged(f"section_deleted: no line matches {start!r}")
    j = next((k for k in range(i + 1, len(lines)) if end and re.search(end, lines[k])), len(lines))
    return _changed(text, "".join(lines[:i] + lines[j:]), "section_deleted")


def lines_deleted(text, pattern):
    """Without every line matching regex pattern."""
    return _changed(text, "".join(ln for ln in text.splitlines(keepends=True) if not re.search(pattern, ln)),
                    f"lines_deleted {pattern!r}")


def word_changed(text, line_re, old, new):
    """The first line matching regex line_re with its first whole word old replaced by new."""
    lines = text.splitlines(keepends=True)
    for k, ln in enumerate(lines):
        if re.search(line_re, ln):
            lines[k] = re.sub(r"(?<![\w.])" + re.escape(old) + r"(?![\w.])", new, ln, count=1)
            return _changed(text, "".join(lines), f"word_changed {old!r} in {line_re!r}")
    raise Unchanged(f"word_changed: no line matches {line_re!r}")


def write(work, name, text):
    """text written to work/name (folders made); returns the path."""
    path = os.path.join(work, name)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write(text)
    return path


def older(work, name, text):
    """text written to work/name and dated 1970: a report older than every input (a stale run)."""
    path = write(work, name, text)
    os.utime(path, (0, 0))
    return path


def missing(work, name):
    """A path in work that does not exist (the removed input)."""
    path = os.path.join(work, "removed", name)
    if os.path.lexists(path):
        os.remove(path)
    return path


def verdict(fn, *args, **kw):
    """Runs fn(*args, **kw) with its output captured. Returns (failed, first FAIL line or error, output):
    failed when fn raised (SystemExit with a non-zero code included), returned False, or printed a line
    starting with FAIL."""
    buf = io.StringIO()
    failed, why = False, ""
    try:
        with contextlib.redirect_stdout(buf), contextlib.redirect_stderr(buf):
            ret = fn(*args, **kw)
        failed = ret is False
        why = "returned False" if failed else ""
    except SystemExit as e:
        failed, why = e.code not in (0, None), f"exit {e.code}"
    except Exception as e:  # noqa: BLE001 - any error of the check on a damaged input is its failure
        failed, why = True, f"{type(e).__name__}: {e}"
    out = buf.getvalue()
    fails = [ln for ln in out.splitlines() if ln.startswith("FAIL")]
    if fails:
        failed, why = True, fails[0]
    return failed, why, out


def expect_fail(name, fn, *args, expect=None, **kw):
    """Prints PASS name when fn fails on its damaged input (and, with expect, the failure's text matches
    regex expect, so it failed for the damage and not by accident); FAIL name otherwise. Returns the
    case's own verdict."""
    try:
        failed, why, _ = verdict(fn, *args, **kw)
    except Unchanged as e:
        failed, why = False, str(e)
    ok = failed and (expect is None or re.search(expect, why) is not None)
    short = why.replace("\n", " ")[:160]
    if ok:
        print(f"PASS {name}: fails as it should ({short})", flush=True)
    elif failed:
        print(f"FAIL {name}: failed, but not on the damage (wanted /{expect}/): {short}", flush=True)
    else:
        print(f"FAIL {name}: passed on a damaged input" + (f" ({short})" if short else ""), flush=True)
    return ok
