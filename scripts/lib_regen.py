#!/usr/bin/env python3
"""Does a re-characterised Liberty reproduce the committed one? (`make recharacterise`)

  lib_regen.py OLD_DIR NEW_DIR [CORNER...]     (default: every corner of char/settings.py)

Compares OLD_DIR/yarq_<corner>.lib with NEW_DIR/yarq_<corner>.lib cell group by cell group, the key
comments left out: the text around the numbers must be the same and every number within the
regeneration tolerance (scripts/yarqkit.py REL_TOL, 0.5 % of the larger of the two). Prints one line a
corner (numbers compared, the largest deviation and where) and every line outside; exit 1 if any line is
outside, a group is missing on one side, a file cannot be read or holds no number.
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path[:0] = [HERE, os.path.join(ROOT, "char")]
import keys as K  # noqa: E402
import settings as S  # noqa: E402
import yarqkit as yk  # noqa: E402


def deviation(a, b):
    """Largest relative difference of the numbers of two lines of the same shape."""
    worst = 0.0
    for x, y in zip(yk.NUM.findall(a), yk.NUM.findall(b)):
        fx, fy = float(x), float(y)
        if x != y and max(abs(fx), abs(fy)) > 0:
            worst = max(worst, abs(fx - fy) / max(abs(fx), abs(fy)))
    return worst


def compare(old_text, new_text, where, rel=yk.REL_TOL):
    """(numbers compared, (worst deviation, place), [problems]) of two files' cell groups."""
    problems, count, worst = [], 0, (0.0, "")
    a, b = K.split_groups(old_text, where + " (old)"), K.split_groups(new_text, where + " (new)")
    for cell in sorted(set(a) | set(b)):
        if cell not in a or cell not in b:
            problems.append(f"{where}: {cell} only in the {'new' if cell in b else 'old'} file")
            continue
        la, lb = K.strip_comment(a[cell]).splitlines(), K.strip_comment(b[cell]).splitlines()
        if len(la) != len(lb):
            problems.append(f"{where}: {cell}: {len(la)} lines against {len(lb)}")
            continue
        for k, (x, y) in enumerate(zip(la, lb)):
            count += len(yk.NUM.findall(x))
            if x == y:
                continue
            if not yk.numbers_match(x, y, rel):
                problems.append(f"{where}: {cell} line {k + 1}: '{x.strip()}' against '{y.strip()}'")
                continue
            d = deviation(x, y)
            if d > worst[0]:
                worst = (d, f"{cell} '{y.strip()[:60]}'")
    return count, worst, problems


def main(argv):
    if len(argv) < 2:
        sys.exit(__doc__)
    old_dir, new_dir, corners = argv[0], argv[1], argv[2:] or list(S.CORNERS)
    bad = 0
    for corner in corners:
        paths = [os.path.join(d, f"yarq_{corner}.lib") for d in (old_dir, new_dir)]
        try:
            texts = [open(p).read() for p in paths]
            count, (d, where), problems = compare(texts[0], texts[1], corner)
        except (OSError, K.KeyError_) as e:
            print(f"{corner}: cannot compare ({e})")
            bad += 1
            continue
        if not count:
            print(f"{corner}: cannot compare (no number in either file's cell groups)")
            bad += 1
            continue
        print(f"{corner}: {count} numbers, largest deviation {d * 100:.3f} %" + (f" ({where})" if d else "")
              + f", {len(problems)} lines outside {yk.REL_TOL:.1%}")
        for p in problems[:20]:
            print("  " + p)
        bad += len(problems)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
