# Sign-off summary line

import re
import sys
from pathlib import Path

VERDICT = re.compile(r"^SIGNOFF (PASS|OPEN|PARTIAL|FAIL|ERROR)\b")


class SummaryError(ValueError):
    """A sign-off output or pending list that cannot be summed up."""


def verdict(output):
    """Return the verdict word of signoff's last non-empty line."""
    lines = [line for line in output.splitlines() if line.strip()]
    if not lines:
        raise SummaryError("signoff printed nothing")
    match = VERDICT.match(lines[-1])
    if match is None:
        raise SummaryError(f"signoff's last line is not a verdict: {lines[-1]!r}")
    return match[1]


def pending_rows(pending, name):
    """Return the pending rows whose key belongs to a configuration, and the count of all rows."""
    rows = [line.split()[0] for line in pending.splitlines() if line.strip() and not line.lstrip().startswith("#")]
    own = [key for key in rows if key.split(":")[0] == name]
    return own, len(rows)


def summary(name, output, pending):
    """Return one line that repeats a configuration's verdict and counts its pending rows."""
    word = verdict(output)
    own, total = pending_rows(pending, name)
    rows = f"{len(own)} of its rows pending" if len(own) != 1 else "1 of its rows pending"
    if word == "PASS":
        return f"{name}: SIGNOFF PASS, signed off; {rows}, {total} open items in signoff/pending in all"
    if word == "OPEN":
        return (f"{name}: SIGNOFF OPEN, not signed off yet; every failing item is one of its {len(own)} pending rows, "
                f"and nothing else failed")
    return f"{name}: SIGNOFF {word}, not signed off; items outside signoff/pending failed or were not run"


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 3:
        print("usage: python -m cistern.signoff_summary NAME SIGNOFF_OUTPUT PENDING", file=sys.stderr)
        return 2
    name, output_path, pending_path = arguments
    try:
        line = summary(name, Path(output_path).read_text(), Path(pending_path).read_text())
    except (OSError, SummaryError) as error:
        print(f"{name}: no summary ({error})")
        return 1
    print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
