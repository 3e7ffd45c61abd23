"""Planted bugs as patches: a copy of the repository with one patch of tests/patches applied.

A planted bug never lives in the product as a switch. It is a unified diff against product files
(paths a/... b/... from the repository root) in tests/patches/; its first line starts with
"Deliberate test bug" and its next lines say what it breaks. patched_tree() builds a shadow of the
repository in the test's own run folder: the files the patch names are copied there and patched,
every other entry is a symlink into the real repository (build/ included, so the copy reads make's
outputs; a test points the copy's outputs into its run folder). The real tree is never written.
"""
import os
import re
import shutil
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
PATCHES = os.path.join(ROOT, "tests", "patches")


class PatchError(Exception):
    pass


def patched_files(patch_text):
    """Repository-relative paths the patch changes (its '+++ b/...' lines)."""
    return sorted({m.group(1) for m in re.finditer(r"^\+\+\+ b/(\S+)", patch_text, re.M)})


def _shadow(real, shadow, wanted):
    """shadow mirrors real: entries on the way to a wanted path are real folders or copied files, the
    rest symlinks."""
    os.makedirs(shadow)
    heads = {w.split("/", 1)[0]: (w.split("/", 1)[1] if "/" in w else None) for w in wanted}
    for name in sorted(os.listdir(real)):
        src, dst = os.path.join(real, name), os.path.join(shadow, name)
        if name not in heads:
            os.symlink(src, dst)
        elif heads[name] is None:
            shutil.copy2(src, dst)
        else:
            _shadow(src, dst, [w.split("/", 1)[1] for w in wanted if w.split("/", 1)[0] == name and "/" in w])


def patched_tree(patch_name, work):
    """work/tree: the repository with tests/patches/<patch_name> applied (fuzz 0: a stale patch fails).
    Returns the tree's path. Raises PatchError on a missing header, a file outside the repository or a
    patch that does not apply."""
    path = os.path.join(PATCHES, patch_name)
    text = open(path).read()
    if not text.startswith("Deliberate test bug"):
        raise PatchError(f"{path}: first line must start with 'Deliberate test bug'")
    files = patched_files(text)
    if not files:
        raise PatchError(f"{path}: names no file (+++ b/PATH)")
    for f in files:
        if f.startswith("/") or ".." in f.split("/") or not os.path.isfile(os.path.join(ROOT, f)):
            raise PatchError(f"{path}: {f} is not a file of the repository")
    tree = os.path.join(work, "tree")
    if os.path.lexists(tree):
        shutil.rmtree(tree)
    _shadow(ROOT, tree, files)
    r = subprocess.run(["patch", "-p1", "-F0", "--no-backup-if-mismatch", "-s", "-d", tree, "-i", path],
                       capture_output=True, text=True)
    if r.returncode != 0:
        raise PatchError(f"{path}: does not apply: {(r.stdout + r.stderr).strip()[:300]}")
    return tree
