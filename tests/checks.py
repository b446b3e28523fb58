# ==============================================================================
# checks.py  pass and fail counting for the Python tests
# ==============================================================================

import sys

failures = 0
checks   = 0


def check(name, ok, detail=""):
    global failures, checks
    checks += 1
    print(("pass  " if ok else "FAIL  ") + name + (f"  ({detail})" if detail and not ok else ""))
    if not ok:
        failures += 1


def finish(suite):
    print(f"{suite}: {checks - failures} checks passed, {failures} failed")
    sys.exit(1 if failures else 0)
