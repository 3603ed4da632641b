import os
import re
import sys
from pathlib import Path

# ngspice quietly replaces a failed operating point by a transient one
FALLBACK = re.compile(r"transient op started|source stepping failed", re.I)


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    if not log.is_file():
        print(f"error: no run log at {log}")
        return 1
    found = [line.strip() for line in log.read_text(errors="replace").splitlines()
             if FALLBACK.search(line)]
    if found:
        print(f"error: an operating point fell back to a transient one ({found[0]}), "
              "so no figure of this run stands")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
