#!/usr/bin/env python3
# =============================================================================
# logic.py: controller benches on Icarus, counted for sign-off
# =============================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from azuq import logicbench  # noqa: E402


def main():
    cases = failures = 0
    unknowns = None
    for name, module, top, parameters in logicbench.BENCHES:
        result = logicbench.run(name, module, top, parameters)
        if result.cases == 0:
            sys.exit(f"logic: bench {name} ran no case")
        print(f"bench {name}: {result.cases} cases, {result.failures} failed")
        cases += result.cases
        failures += result.failures
        if name == "reset":
            unknowns = logicbench.reset_unknowns(result.build_dir)
    if unknowns is None:
        sys.exit("logic: the reset bench is not in the list")
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    main()
