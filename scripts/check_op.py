"""Fails when an ngspice operating point in a sign-off run fell back to a transient."""
import sys
from pathlib import Path

FALLBACK = "Transient op started"


def fallbacks(folder):
    logs = sorted(Path(folder).glob("**/run.log"))
    if not logs:
        raise FileNotFoundError(f"no run.log under {folder}")
    return [log for log in logs if FALLBACK in log.read_text(errors="replace")]


def main(folders):
    if not folders:
        print("check_op: no run folder given", file=sys.stderr)
        return 1
    try:
        found = [log for folder in folders for log in fallbacks(folder)]
    except FileNotFoundError as error:
        print(f"check_op: {error}", file=sys.stderr)
        return 1
    for log in found:
        print(f"check_op: the operating point fell back to a transient in {log}")
    print(f"check_op: {'fail' if found else 'pass'}, {len(found)} runs with a transient operating point")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
