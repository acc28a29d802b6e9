import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
GENERATOR = ("kelpair/__init__.py", "kelpair/grid.py", "kelpair/prim", "kelpair/tech")


def generator_commit(script):
    """The commit whose generator draws the cases; refused while the generator has uncommitted changes."""
    def git(*args):
        return subprocess.run(["git", "-C", str(ROOT)] + list(args), capture_output=True, text=True,
                              check=True).stdout.strip()

    if git("status", "--porcelain", "--", *GENERATOR):
        sys.exit("%s: the generator has uncommitted changes; commit them first" % script)
    return git("log", "-1", "--format=%H", "--", *GENERATOR)
