#!/usr/bin/env python3
"""LU.b and wide-metal spacing violations of the drawn blocks, from build/gds/NAME.gds."""
import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import rules  # noqa: E402

GDS_DIR = Path("build/gds")


def count(names):
    """{block: (LU.b violations, wide-spacing violations)}, with each violation on stderr."""
    if not names:
        raise rules.RuleError("no block named")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise rules.RuleError(f"block {', '.join(repeated)} named twice")

    counts = {}
    for name in names:
        if not re.fullmatch(r"[A-Za-z0-9_]+", name):
            raise rules.RuleError(f"'{name}' is not a block name")
        layout, cell = rules.load(GDS_DIR / f"{name}.gds")
        found = rules.lu_b(layout, cell), rules.wide_spacing(layout, cell)
        for violation in found[0] + found[1]:
            print(f"{name}: {violation}", file=sys.stderr)
        counts[name] = tuple(len(group) for group in found)
    return counts


def main(argv):
    try:
        counts = count(argv)
    except rules.RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1

    for name, (lub, wide) in counts.items():
        print(f"lub_violations_{name} = {lub}")
        print(f"wide_spacing_violations_{name} = {wide}")
    print(f"lub_violations = {sum(lub for lub, _ in counts.values())}")
    print(f"wide_spacing_violations = {sum(wide for _, wide in counts.values())}")
    usage = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
